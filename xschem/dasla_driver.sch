v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -340 210 350 210 {lab=inn}
N 350 0 190 0 {lab=inn}
N 350 210 350 0 {lab=inn}
N -340 0 -190 0 {lab=inp}
N -150 -180 -150 -150 {lab=outn}
N -150 -150 -150 -30 {lab=outn}
N 560 -150 960 -150 {lab=outn}
N 150 -180 150 -70 {lab=outp}
N 150 -70 150 -30 {lab=outp}
N 150 -70 680 -70 {lab=outp}
N -150 30 -150 70 {lab=s}
N -150 70 0 70 {lab=s}
N 0 70 0 120 {lab=s}
N 0 70 150 70 {lab=s}
N 150 70 150 30 {lab=s}
N 0 180 0 240 {lab=t}
N -60 270 -40 270 {lab=vtail}
N -340 150 -40 150 {lab=vcas}
N -1150 -300 -150 -300 {lab=vdd}
N -1150 380 0 380 {lab=vss}
N -340 330 -60 330 {lab=vtail}
N -60 330 -60 270 {lab=vtail}
N -150 -300 150 -300 {lab=vdd}
N -150 -240 -150 -300 {lab=vdd}
N 150 -240 150 -300 {lab=vdd}
N 560 380 680 380 {lab=vss}
N -150 0 -50 0 {lab=vss}
N 150 0 50 0 {lab=vss}
N 0 150 100 150 {lab=vss}
N 0 270 100 270 {lab=vss}
N 0 300 0 380 {lab=vss}
N 560 -90 560 380 {lab=vss}
N 680 -10 680 380 {lab=vss}
C {iopin.sym} -1150 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1150 380 0 1 {name=p2 lab=vss}
C {ipin.sym} -340 330 0 0 {name=p3 lab=vtail}
C {ipin.sym} -340 150 0 0 {name=p8 lab=vcas}
C {ipin.sym} -340 450 0 0 {name=p9 lab=vsw}
C {lab_pin.sym} -340 450 0 1 {name=l21 lab=vsw}
T {one cascode gate line from the swing cell, so the replica's tail sits at this tail's Vds} -360 110 0 1 0.2 0.2 {}
C {ipin.sym} -340 0 0 0 {name=p4 lab=inp}
C {ipin.sym} -340 210 0 0 {name=p5 lab=inn}
C {opin.sym} 960 -70 0 0 {name=p6 lab=outp}
C {opin.sym} 960 -150 0 0 {name=p7 lab=outn}
C {opin.sym} 1700 -150 0 0 {name=p10 lab=rp}
C {lab_pin.sym} 1700 -150 0 0 {name=l22 lab=rp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -170 0 0 0 {name=M1 L=0.15 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -50 0 0 1 {name=l1 lab=vss}
T {wider pair lifts the tail node at ss_hot} -160 35 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 170 0 0 1 {name=M2 L=0.15 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 50 0 0 0 {name=l2 lab=vss}
T {matched to M1} 160 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 150 0 0 {name=MC L=0.15 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 150 0 1 {name=l3 lab=vss}
T {cascode, keeps the tail's drain still at each crossing} -50 160 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 270 0 0 {name=MT L=0.5 W=384 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 270 0 1 {name=l4 lab=vss}
T {48 fingers of 8 um, four times the replica tail, low Vdsat for headroom; 2 um fingers cost four times the devices in every chain run} -50 280 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 150 -210 0 0 {name=RLP W=4 L=8 model=res_generic_po spiceprefix=X mult=1}
T {99 ohm at tt, the replica loop sets I R} 165 -178 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} -150 -210 0 1 {name=RLN W=4 L=8 model=res_generic_po spiceprefix=X mult=1}
T {99 ohm, no peaking} -165 -178 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -40 0 0 {name=CFP model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {matched to CFN} 695 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -120 0 1 {name=CFN model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {about 75 fF, filters the edge overshoot that counts against the 500 mVpp limit} 570 -195 0 0 0.2 0.2 {}
C {lab_wire.sym} -250 150 0 0 {name=l9 lab=vcas}
C {lab_wire.sym} -80 70 0 0 {name=l10 lab=s}
C {lab_wire.sym} 0 195 0 1 {name=l11 lab=t}
N -150 -150 560 -150 {lab=outn}
N 680 -70 960 -70 {lab=outp}
N 0 380 560 380 {lab=vss}
N 1400 -280 1400 -300 {lab=vdd}
N 1400 -220 1400 -200 {lab=r1}
N 1400 -170 1400 -190 {lab=r1}
N 1400 -110 1400 -90 {lab=r2}
N 1400 -60 1400 -80 {lab=r2}
N 1400 0 1400 20 {lab=r3}
N 1400 50 1400 30 {lab=r3}
N 1400 110 1400 130 {lab=rp}
N 1420 220 1420 200 {lab=rp}
N 1420 280 1420 300 {lab=sr}
N 1380 250 1360 250 {lab=vsw}
N 1420 250 1450 250 {lab=vss}
N 1420 420 1420 400 {lab=sr}
N 1420 480 1420 500 {lab=tr}
N 1380 450 1360 450 {lab=vcas}
N 1420 450 1450 450 {lab=vss}
N 1420 620 1420 600 {lab=tr}
N 1420 680 1420 700 {lab=vss}
N 1380 650 1360 650 {lab=vtail}
N 1420 650 1450 650 {lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 1400 -250 0 0 {name=RR1 W=4 L=8 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -300 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1400 -200 0 0 {name=l84 lab=r1}
T {four driver loads (W 4, L 8) in series, so I_t R_L = V_sw} 1415 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1400 -140 0 0 {name=RR2 W=4 L=8 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -190 0 0 {name=l85 lab=r1}
C {lab_pin.sym} 1400 -90 0 0 {name=l86 lab=r2}
C {sky130_fd_pr/res_generic_po.sym} 1400 -30 0 0 {name=RR3 W=4 L=8 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -80 0 0 {name=l87 lab=r2}
C {lab_pin.sym} 1400 20 0 0 {name=l88 lab=r3}
C {sky130_fd_pr/res_generic_po.sym} 1400 80 0 0 {name=RR4 W=4 L=8 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 30 0 0 {name=l89 lab=r3}
C {lab_pin.sym} 1400 130 0 0 {name=l90 lab=rp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 250 0 0 {name=MRP L=0.15 W=15 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 200 0 0 {name=l103 lab=rp}
C {lab_pin.sym} 1420 300 0 0 {name=l104 lab=sr}
C {lab_pin.sym} 1360 250 0 1 {name=l105 lab=vsw}
C {lab_pin.sym} 1450 250 0 0 {name=l106 lab=vss}
T {1/4 of the driver pair, gate on vsw, within 50 mV of the high level of x3} 1440 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 450 0 0 {name=MRC L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 400 0 0 {name=l107 lab=sr}
C {lab_pin.sym} 1420 500 0 0 {name=l108 lab=tr}
C {lab_pin.sym} 1360 450 0 1 {name=l109 lab=vcas}
C {lab_pin.sym} 1450 450 0 0 {name=l110 lab=vss}
T {1/4 of the driver cascode} 1440 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 650 0 0 {name=MRT L=0.5 W=96 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 600 0 0 {name=l111 lab=tr}
C {lab_pin.sym} 1420 700 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 1360 650 0 1 {name=l113 lab=vtail}
C {lab_pin.sym} 1450 650 0 0 {name=l114 lab=vss}
T {12 fingers of the driver tail's 8 um, 1/4 of it} 1440 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 150 0 0 {name=MDC L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 120 0 0 {name=l200 lab=t}
C {lab_pin.sym} 1980 150 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 2020 180 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 2020 150 0 0 {name=l203 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 150 0 0 {name=MDRC L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 120 0 0 {name=l204 lab=tr}
C {lab_pin.sym} 2180 150 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 2220 180 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 2220 150 0 0 {name=l207 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 150 0 0 {name=MDP L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 120 0 0 {name=l208 lab=s}
C {lab_pin.sym} 2380 150 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 2420 180 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 2420 150 0 0 {name=l211 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 150 0 0 {name=MDRP L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 120 0 0 {name=l212 lab=sr}
C {lab_pin.sym} 2580 150 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 2620 180 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 2620 150 0 0 {name=l215 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 150 0 0 {name=MDRQ L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 120 0 0 {name=l216 lab=rp}
C {lab_pin.sym} 2780 150 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 2820 180 0 0 {name=l218 lab=vss}
C {lab_pin.sym} 2820 150 0 0 {name=l219 lab=vss}
T {end dummies of the cascode and pair rows, held off: gate and outer diffusion on vss, inner diffusion on the row's own net} 2000 230 0 0 0.2 0.2 {}

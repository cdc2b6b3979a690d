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
N -150 -150 420 -150 {lab=outn}
N 420 -150 560 -150 {lab=outn}
N 560 -150 960 -150 {lab=outn}
N 150 -180 150 -70 {lab=outp}
N 150 -70 150 -30 {lab=outp}
N 150 -70 680 -70 {lab=outp}
N 680 -70 820 -70 {lab=outp}
N 820 -70 960 -70 {lab=outp}
N -150 30 -150 70 {lab=s}
N -150 70 0 70 {lab=s}
N 0 70 0 120 {lab=s}
N 0 70 150 70 {lab=s}
N 150 70 150 30 {lab=s}
N 150 70 250 70 {lab=s}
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
N 0 380 250 380 {lab=vss}
N 250 380 420 380 {lab=vss}
N 420 380 560 380 {lab=vss}
N 560 380 680 380 {lab=vss}
N 680 380 820 380 {lab=vss}
N -150 0 -50 0 {lab=vss}
N 150 0 50 0 {lab=vss}
N 0 150 100 150 {lab=vss}
N 0 270 100 270 {lab=vss}
N 0 300 0 380 {lab=vss}
N 250 130 250 380 {lab=vss}
N 420 -90 420 380 {lab=vss}
N 560 -90 560 380 {lab=vss}
N 680 -10 680 380 {lab=vss}
N 820 -10 820 380 {lab=vss}
C {iopin.sym} -1150 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1150 380 0 1 {name=p2 lab=vss}
C {ipin.sym} -340 330 0 0 {name=p3 lab=vtail}
C {ipin.sym} -340 150 0 0 {name=p8 lab=vcas}
T {one cascode gate line from the swing cell, so the replica's tail sits at this tail's Vds} -360 110 0 1 0.2 0.2 {}
C {ipin.sym} -340 0 0 0 {name=p4 lab=inp}
C {ipin.sym} -340 210 0 0 {name=p5 lab=inn}
C {opin.sym} 960 -70 0 0 {name=p6 lab=outp}
C {opin.sym} 960 -150 0 0 {name=p7 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -170 0 0 0 {name=M1 L=0.15 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -50 0 0 1 {name=l1 lab=vss}
T {wider pair lifts the tail node at ss_hot} -160 35 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 170 0 0 1 {name=M2 L=0.15 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 50 0 0 0 {name=l2 lab=vss}
T {matched to M1} 160 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 150 0 0 {name=MC L=0.15 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 150 0 1 {name=l3 lab=vss}
T {cascode, keeps the tail's drain still at each crossing} -50 160 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 270 0 0 {name=MT L=0.5 W=384 nf=192 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 270 0 1 {name=l4 lab=vss}
T {192 units, four times the replica tail, low Vdsat for headroom; vtail sets 1.5 to 2.3 mA} -50 280 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 150 -210 0 0 {name=RLP W=4 L=8 model=res_generic_po spiceprefix=X mult=1}
T {99 ohm at tt, the replica loop sets I R} 165 -178 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} -150 -210 0 1 {name=RLN W=4 L=8 model=res_generic_po spiceprefix=X mult=1}
T {99 ohm, no peaking} -165 -178 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -40 0 0 {name=CFP model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {matched to CFN} 695 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -120 0 1 {name=CFN model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {about 75 fF, filters the edge overshoot that counts against the 500 mVpp limit} 570 -195 0 0 0.2 0.2 {}
C {capa.sym} 820 -40 0 0 {name=COP m=1 value=10f}
T {wire estimate, route to the pad and latch} 835 5 0 0 0.2 0.2 {}
C {capa.sym} 420 -120 0 0 {name=CON m=1 value=10f}
T {wire estimate} 435 -50 0 0 0.2 0.2 {}
C {capa.sym} 250 100 0 0 {name=CS m=1 value=5f}
T {wire estimate} 265 118 0 0 0.2 0.2 {}
C {lab_wire.sym} -250 150 0 0 {name=l9 lab=vcas}
C {lab_wire.sym} -80 70 0 0 {name=l10 lab=s}
C {lab_wire.sym} 0 195 0 1 {name=l11 lab=t}
C {capa.sym} 280 -230 0 0 {name=CRP1 m=1 value=1.888f}
C {lab_pin.sym} 280 -260 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l14 lab=vss}
C {capa.sym} 360 -230 0 0 {name=CRP2 m=1 value=1.888f}
C {lab_pin.sym} 360 -260 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 360 -200 0 0 {name=l16 lab=vss}
T {half of the RLP body at each end, 0.106 fF/um2 and 0.016 fF/um over field} 270 -300 0 0 0.2 0.2 {}
C {capa.sym} -280 -230 0 1 {name=CRN1 m=1 value=1.888f}
C {lab_pin.sym} -280 -260 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -280 -200 0 1 {name=l18 lab=vss}
C {capa.sym} -360 -230 0 1 {name=CRN2 m=1 value=1.888f}
C {lab_pin.sym} -360 -260 0 1 {name=l19 lab=outn}
C {lab_pin.sym} -360 -200 0 1 {name=l20 lab=vss}
T {half of the RLN body at each end} -270 -300 0 1 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1540 -20 -1460 -20 {lab=cal_short}
N -1460 -80 -1460 -20 {lab=cal_short}
N -1460 -20 -1460 40 {lab=cal_short}
N -1460 40 -1440 40 {lab=cal_short}
N -1440 -80 -1460 -80 {lab=cal_short}
N -540 -190 -580 -190 {lab=cal_short}
N -540 190 -580 190 {lab=cal_short}
N -1400 -50 -1400 -20 {lab=cal_short_b}
N -1400 -20 -1400 10 {lab=cal_short_b}
N -1400 -20 -1300 -20 {lab=cal_short_b}
N -540 -70 -580 -70 {lab=cal_short_b}
N -540 70 -580 70 {lab=cal_short_b}
N -880 0 -760 0 {lab=cm}
N -760 -95 -760 0 {lab=cm}
N -760 0 -760 95 {lab=cm}
N -760 0 -500 0 {lab=cm}
N -500 -40 -500 0 {lab=cm}
N -500 0 -500 40 {lab=cm}
N -500 130 -500 100 {lab=gn}
N -500 130 -10 130 {lab=gn}
N -500 160 -500 130 {lab=gn}
N -10 130 560 130 {lab=gn}
N 560 -130 490 -130 {lab=gn}
N 560 130 560 -130 {lab=gn}
N -500 -160 -500 -130 {lab=gp}
N -500 -130 -500 -100 {lab=gp}
N -500 -130 -130 -130 {lab=gp}
N -130 -130 110 -130 {lab=gp}
N -1000 250 -760 250 {lab=inn}
N -760 250 -760 155 {lab=inn}
N -760 250 -500 250 {lab=inn}
N -500 250 -500 220 {lab=inn}
N -1000 -250 -760 -250 {lab=inp}
N -760 -250 -760 -155 {lab=inp}
N -760 -250 -500 -250 {lab=inp}
N -500 -250 -500 -220 {lab=inp}
N 150 -340 150 -310 {lab=outn}
N 150 -310 150 -160 {lab=outn}
N 150 -310 650 -310 {lab=outn}
N 650 -310 850 -310 {lab=outn}
N 450 -340 450 -220 {lab=outp}
N 450 -220 450 -160 {lab=outp}
N 450 -220 720 -220 {lab=outp}
N 720 -220 850 -220 {lab=outp}
N 150 -100 150 -60 {lab=src}
N 150 -60 300 -60 {lab=src}
N 300 -60 300 -20 {lab=src}
N 300 -60 450 -60 {lab=src}
N 450 -60 450 -100 {lab=src}
N 200 10 260 10 {lab=vbn}
N -1600 -450 -1400 -450 {lab=vdd}
N -1400 -450 150 -450 {lab=vdd}
N -1400 -110 -1400 -450 {lab=vdd}
N -1400 -80 -1300 -80 {lab=vdd}
N -500 -190 -400 -190 {lab=vdd}
N -500 -70 -400 -70 {lab=vdd}
N -500 70 -400 70 {lab=vdd}
N -500 190 -400 190 {lab=vdd}
N 150 -450 450 -450 {lab=vdd}
N 150 -400 150 -450 {lab=vdd}
N 450 -400 450 -450 {lab=vdd}
N -1600 400 -1400 400 {lab=vss}
N -1400 40 -1300 40 {lab=vss}
N -1400 70 -1400 400 {lab=vss}
N -1400 400 -880 400 {lab=vss}
N -880 60 -880 400 {lab=vss}
N -880 400 -130 400 {lab=vss}
N -130 -70 -130 400 {lab=vss}
N -130 400 -10 400 {lab=vss}
N -10 190 -10 400 {lab=vss}
N -10 400 300 400 {lab=vss}
N 150 -130 250 -130 {lab=vss}
N 300 10 400 10 {lab=vss}
N 300 40 300 400 {lab=vss}
N 300 400 650 400 {lab=vss}
N 450 -130 350 -130 {lab=vss}
N 650 -250 650 400 {lab=vss}
N 650 400 720 400 {lab=vss}
N 720 -160 720 400 {lab=vss}
N 450 -400 520 -400 {lab=vdd}
N 450 -340 520 -340 {lab=outp}
N 520 -400 590 -400 {lab=vdd}
N 520 -340 590 -340 {lab=outp}
N 590 -400 660 -400 {lab=vdd}
N 590 -340 660 -340 {lab=outp}
N 150 -400 80 -400 {lab=vdd}
N 150 -340 80 -340 {lab=outn}
N 80 -400 10 -400 {lab=vdd}
N 80 -340 10 -340 {lab=outn}
N 10 -400 -60 -400 {lab=vdd}
N 10 -340 -60 -340 {lab=outn}
C {iopin.sym} -1600 -450 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1600 400 0 1 {name=p2 lab=vss}
C {ipin.sym} -1000 -250 0 0 {name=p3 lab=inp}
C {ipin.sym} -1000 250 0 0 {name=p4 lab=inn}
C {ipin.sym} -1540 -20 0 0 {name=p5 lab=cal_short}
C {ipin.sym} 200 10 0 0 {name=p6 lab=vbn}
C {opin.sym} 850 -220 0 0 {name=p7 lab=outp}
C {opin.sym} 850 -310 0 0 {name=p8 lab=outn}
C {sky130_fd_pr/res_generic_po.sym} -760 -125 0 0 {name=RTP W=10 L=10 model=res_generic_po spiceprefix=X mult=1}
T {50 ohm termination, 10 um wide for matching} -775 -135 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} -760 125 2 0 {name=RTN W=10 L=10 model=res_generic_po spiceprefix=X mult=1}
T {50 ohm termination} -745 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -880 30 0 1 {name=CCM model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {about 0.8 pF holds the centre tap at AC ground} -895 70 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -520 -190 0 0 {name=MSP L=0.35 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -400 -190 0 1 {name=l1 lab=vdd}
T {series switch, 100 ohm at ss_cold vicm 1.1 V} -340 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -520 190 2 1 {name=MSN L=0.35 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -400 190 0 1 {name=l2 lab=vdd}
T {series switch, same as MSP} -340 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -520 -70 2 1 {name=MHP L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -400 -70 0 1 {name=l3 lab=vdd}
T {shunt to centre, only holds DC} -340 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -520 70 0 0 {name=MHN L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -400 70 0 1 {name=l4 lab=vdd}
T {shunt to centre} -340 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1420 40 0 0 {name=MIN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1300 40 0 1 {name=l5 lab=vss}
T {local inverter for the shunt gates} -1390 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1420 -80 0 0 {name=MIP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1300 -80 0 1 {name=l6 lab=vdd}
T {local inverter} -1390 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 130 -130 0 0 {name=M1 L=0.15 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 250 -130 0 1 {name=l7 lab=vss}
T {lvt: source stays above 0.3 V at ss_cold, drain area kept small for the x1 pole} 110 -160 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 470 -130 0 1 {name=M2 L=0.15 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 350 -130 0 0 {name=l8 lab=vss}
T {matched to M1} 460 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 10 0 0 {name=MT L=0.5 W=220 nf=110 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 10 0 1 {name=l9 lab=vss}
T {110 mirror units, about 3 mA} 310 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 450 -370 0 0 {name=RLP1 L=12.43 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 430 -370 0 1 {name=l900b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 -370 0 0 {name=RLP2 L=12.43 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -370 0 1 {name=l901b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 590 -370 0 0 {name=RLP3 L=12.43 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 570 -370 0 1 {name=l902b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 660 -370 0 0 {name=RLP4 L=12.43 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 640 -370 0 1 {name=l903b lab=vss}
T {200 ohm load, x1 pole above 3 GHz at ss_hot: four res_high_po
5.73 x 12.43 um in parallel, 0.23 % pair mismatch against
1.07 % for the 8 x 32 um res_generic_po before; the kit's
model carries the body capacitance} 690 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 150 -370 0 1 {name=RLN1 L=12.43 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 170 -370 0 0 {name=l910b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 80 -370 0 1 {name=RLN2 L=12.43 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -370 0 0 {name=l911b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 10 -370 0 1 {name=RLN3 L=12.43 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 30 -370 0 0 {name=l912b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} -60 -370 0 1 {name=RLN4 L=12.43 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -40 -370 0 0 {name=l913b lab=vss}
T {200 ohm load} 135 -335 0 1 0.2 0.2 {}
C {lab_pin.sym} -1300 -20 0 1 {name=l10 lab=cal_short_b}
C {lab_wire.sym} -680 0 0 0 {name=l11 lab=cm}
C {lab_pin.sym} -580 -190 0 0 {name=l12 lab=cal_short}
C {lab_pin.sym} -580 -70 0 0 {name=l13 lab=cal_short_b}
C {lab_pin.sym} -580 70 0 0 {name=l14 lab=cal_short_b}
C {lab_pin.sym} -580 190 0 0 {name=l15 lab=cal_short}
C {lab_wire.sym} -250 -130 0 0 {name=l16 lab=gp}
C {lab_wire.sym} -250 130 0 0 {name=l17 lab=gn}
C {lab_wire.sym} 220 -60 0 0 {name=l18 lab=src}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 150 0 0 {name=MDP L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 120 0 0 {name=l320 lab=src}
C {lab_pin.sym} 1080 150 0 1 {name=l321 lab=vss}
C {lab_pin.sym} 1120 180 0 0 {name=l322 lab=vss}
C {lab_pin.sym} 1120 150 0 0 {name=l323 lab=vss}
T {end dummies of the pair row, held off: gate and outer diffusion on vss, inner diffusion on src} 1080 230 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=inn}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=cal_short}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=vbn}
C {opin.sym} -600 -280 0 0 {name=p7 lab=outp}
C {opin.sym} -600 -260 0 0 {name=p8 lab=outn}
C {sky130_fd_pr/res_generic_po.sym} 0 0 0 0 {name=RTP W=10 L=10 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=cm}
T {50 ohm termination, 10 um wide for matching} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 360 0 0 0 {name=RTN W=10 L=10 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 -30 0 1 {name=l3 lab=inn}
C {lab_pin.sym} 360 30 0 1 {name=l4 lab=cm}
T {50 ohm termination} 420 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=CCM model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=cm}
C {lab_pin.sym} 720 30 0 1 {name=l6 lab=vss}
T {about 0.8 pF holds the centre tap at AC ground} 780 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 0 0 0 {name=MSP L=0.35 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l7 lab=inp}
C {lab_pin.sym} 1060 0 0 0 {name=l8 lab=cal_short}
C {lab_pin.sym} 1100 30 0 1 {name=l9 lab=gp}
C {lab_pin.sym} 1100 0 0 1 {name=l10 lab=vdd}
T {series switch, 100 ohm at ss_cold vicm 1.1 V} 1140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MSN L=0.35 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l11 lab=inn}
C {lab_pin.sym} -20 200 0 0 {name=l12 lab=cal_short}
C {lab_pin.sym} 20 230 0 1 {name=l13 lab=gn}
C {lab_pin.sym} 20 200 0 1 {name=l14 lab=vdd}
T {series switch, same as MSP} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 200 0 0 {name=MHP L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 170 0 1 {name=l15 lab=cm}
C {lab_pin.sym} 340 200 0 0 {name=l16 lab=cal_short_b}
C {lab_pin.sym} 380 230 0 1 {name=l17 lab=gp}
C {lab_pin.sym} 380 200 0 1 {name=l18 lab=vdd}
T {shunt to centre, only holds DC} 420 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 200 0 0 {name=MHN L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l19 lab=cm}
C {lab_pin.sym} 700 200 0 0 {name=l20 lab=cal_short_b}
C {lab_pin.sym} 740 230 0 1 {name=l21 lab=gn}
C {lab_pin.sym} 740 200 0 1 {name=l22 lab=vdd}
T {shunt to centre} 780 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 200 0 0 {name=MIN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 170 0 1 {name=l23 lab=cal_short_b}
C {lab_pin.sym} 1060 200 0 0 {name=l24 lab=cal_short}
C {lab_pin.sym} 1100 230 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1100 200 0 1 {name=l26 lab=vss}
T {local inverter for the shunt gates} 1140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MIP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l28 lab=cal_short}
C {lab_pin.sym} 20 430 0 1 {name=l29 lab=cal_short_b}
C {lab_pin.sym} 20 400 0 1 {name=l30 lab=vdd}
T {local inverter} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 400 0 0 {name=M1 L=0.15 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 370 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 340 400 0 0 {name=l32 lab=gp}
C {lab_pin.sym} 380 430 0 1 {name=l33 lab=src}
C {lab_pin.sym} 380 400 0 1 {name=l34 lab=vss}
T {lvt: source stays above 0.3 V at ss_cold, gm 15 mS} 420 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 400 0 0 {name=M2 L=0.15 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l35 lab=outp}
C {lab_pin.sym} 700 400 0 0 {name=l36 lab=gn}
C {lab_pin.sym} 740 430 0 1 {name=l37 lab=src}
C {lab_pin.sym} 740 400 0 1 {name=l38 lab=vss}
T {matched to M1} 780 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 400 0 0 {name=MT L=0.5 W=160 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 370 0 1 {name=l39 lab=src}
C {lab_pin.sym} 1060 400 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 1100 430 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1100 400 0 1 {name=l42 lab=vss}
T {80 mirror units, 2 mA} 1140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 600 0 0 {name=RLP W=8 L=40 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 0 630 0 1 {name=l44 lab=outp}
T {250 ohm load, area for under 1% sigma} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 360 600 0 0 {name=RLN W=8 L=40 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 570 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 360 630 0 1 {name=l46 lab=outn}
T {250 ohm load} 420 640 0 0 0.2 0.2 {}
C {capa.sym} 720 600 0 0 {name=CWP m=1 value=15f}
C {lab_pin.sym} 720 570 0 1 {name=l47 lab=outp}
C {lab_pin.sym} 720 630 0 1 {name=l48 lab=vss}
T {wire estimate, load resistor and DAC route} 780 640 0 0 0.2 0.2 {}
C {capa.sym} 1080 600 0 0 {name=CWN m=1 value=15f}
C {lab_pin.sym} 1080 570 0 1 {name=l49 lab=outn}
C {lab_pin.sym} 1080 630 0 1 {name=l50 lab=vss}
T {wire estimate} 1140 640 0 0 0.2 0.2 {}
C {capa.sym} 0 800 0 0 {name=CGP m=1 value=5f}
C {lab_pin.sym} 0 770 0 1 {name=l51 lab=gp}
C {lab_pin.sym} 0 830 0 1 {name=l52 lab=vss}
T {wire estimate, switch to gate} 60 840 0 0 0.2 0.2 {}
C {capa.sym} 360 800 0 0 {name=CGN m=1 value=5f}
C {lab_pin.sym} 360 770 0 1 {name=l53 lab=gn}
C {lab_pin.sym} 360 830 0 1 {name=l54 lab=vss}
T {wire estimate} 420 840 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -400 0 0 {name=p1 lab=vss}
C {ipin.sym} -800 -370 0 0 {name=p2 lab=vbn}
C {ipin.sym} -800 -340 0 0 {name=p3 lab=cal_short}
C {ipin.sym} -800 -310 0 0 {name=p4 lab=code5}
C {ipin.sym} -800 -280 0 0 {name=p5 lab=code4}
C {ipin.sym} -800 -250 0 0 {name=p6 lab=code3}
C {ipin.sym} -800 -220 0 0 {name=p7 lab=code2}
C {ipin.sym} -800 -190 0 0 {name=p8 lab=code1}
C {ipin.sym} -800 -160 0 0 {name=p9 lab=code0}
C {iopin.sym} -800 -130 0 0 {name=p10 lab=outp}
C {iopin.sym} -800 -100 0 0 {name=p11 lab=outn}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 500 0 0 {name=Mplus0 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l1 lab=outp}
C {lab_pin.sym} -20 500 0 0 {name=l2 lab=code0}
C {lab_pin.sym} 20 530 0 1 {name=l3 lab=bit0}
C {lab_pin.sym} 20 500 0 1 {name=l4 lab=vss}
T {1 x 0.42/0.5 native, minimum} -20 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=Mminus0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 280 500 0 0 {name=l6 lab=code0}
C {lab_pin.sym} 320 530 0 1 {name=l7 lab=bit0}
C {lab_pin.sym} 320 500 0 1 {name=l8 lab=outn}
T {1 x 0.42/0.15, minimum} 280 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 700 0 0 {name=Mcascode0 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l9 lab=bit0}
C {lab_pin.sym} 280 700 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 320 730 0 1 {name=l11 lab=sink0}
C {lab_pin.sym} 320 700 0 1 {name=l12 lab=vss}
T {1 x 0.42/0.5, a finger per unit for equal drops} 280 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=Msink0_0 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l13 lab=sink0}
C {lab_pin.sym} 680 700 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 720 730 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 720 700 0 1 {name=l16 lab=vss}
T {bit 0: 1 unit of 1.7/4.2} 680 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 1000 0 0 {name=Mplus1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l17 lab=outp}
C {lab_pin.sym} -20 1000 0 0 {name=l18 lab=code1}
C {lab_pin.sym} 20 1030 0 1 {name=l19 lab=bit1}
C {lab_pin.sym} 20 1000 0 1 {name=l20 lab=vss}
T {1 x 0.42/0.5 native, minimum} -20 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=Mminus1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 280 1000 0 0 {name=l22 lab=code1}
C {lab_pin.sym} 320 1030 0 1 {name=l23 lab=bit1}
C {lab_pin.sym} 320 1000 0 1 {name=l24 lab=outn}
T {1 x 0.42/0.15, a finger per 2 units} 280 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 1200 0 0 {name=Mcascode1 L=0.5 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l25 lab=bit1}
C {lab_pin.sym} 280 1200 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 320 1230 0 1 {name=l27 lab=sink1}
C {lab_pin.sym} 320 1200 0 1 {name=l28 lab=vss}
T {2 x 0.42/0.5, a finger per unit for equal drops} 280 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1200 0 0 {name=Msink1_0 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l29 lab=sink1}
C {lab_pin.sym} 680 1200 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 720 1230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 720 1200 0 1 {name=l32 lab=vss}
T {bit 1: 2 units of 1.7/4.2, each with its own mismatch draw} 680 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 1200 0 0 {name=Msink1_1 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1170 0 1 {name=l33 lab=sink1}
C {lab_pin.sym} 840 1200 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 880 1230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 880 1200 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 1500 0 0 {name=Mplus2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l37 lab=outp}
C {lab_pin.sym} -20 1500 0 0 {name=l38 lab=code2}
C {lab_pin.sym} 20 1530 0 1 {name=l39 lab=bit2}
C {lab_pin.sym} 20 1500 0 1 {name=l40 lab=vss}
T {1 x 0.42/0.5 native, a finger per 4 units} -20 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=Mminus2 L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l41 lab=outn}
C {lab_pin.sym} 280 1500 0 0 {name=l42 lab=code2}
C {lab_pin.sym} 320 1530 0 1 {name=l43 lab=bit2}
C {lab_pin.sym} 320 1500 0 1 {name=l44 lab=outn}
T {2 x 0.42/0.15, a finger per 2 units} 280 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 1700 0 0 {name=Mcascode2 L=0.5 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 320 1670 0 1 {name=l45 lab=bit2}
C {lab_pin.sym} 280 1700 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 320 1730 0 1 {name=l47 lab=sink2}
C {lab_pin.sym} 320 1700 0 1 {name=l48 lab=vss}
T {4 x 0.42/0.5, a finger per unit for equal drops} 280 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1700 0 0 {name=Msink2_0 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1670 0 1 {name=l49 lab=sink2}
C {lab_pin.sym} 680 1700 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 720 1730 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 720 1700 0 1 {name=l52 lab=vss}
T {bit 2: 4 units of 1.7/4.2, each with its own mismatch draw} 680 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 1700 0 0 {name=Msink2_1 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1670 0 1 {name=l53 lab=sink2}
C {lab_pin.sym} 840 1700 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 880 1730 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 880 1700 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1700 0 0 {name=Msink2_2 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1670 0 1 {name=l57 lab=sink2}
C {lab_pin.sym} 1000 1700 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 1040 1730 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1040 1700 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1700 0 0 {name=Msink2_3 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 1670 0 1 {name=l61 lab=sink2}
C {lab_pin.sym} 1160 1700 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 1200 1730 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1200 1700 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 2000 0 0 {name=Mplus3 L=0.5 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l65 lab=outp}
C {lab_pin.sym} -20 2000 0 0 {name=l66 lab=code3}
C {lab_pin.sym} 20 2030 0 1 {name=l67 lab=bit3}
C {lab_pin.sym} 20 2000 0 1 {name=l68 lab=vss}
T {2 x 0.42/0.5 native, a finger per 4 units} -20 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2000 0 0 {name=Mminus3 L=0.15 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1970 0 1 {name=l69 lab=outn}
C {lab_pin.sym} 280 2000 0 0 {name=l70 lab=code3}
C {lab_pin.sym} 320 2030 0 1 {name=l71 lab=bit3}
C {lab_pin.sym} 320 2000 0 1 {name=l72 lab=outn}
T {4 x 0.42/0.15, a finger per 2 units} 280 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 2200 0 0 {name=Mcascode3 L=0.5 W=3.36 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 320 2170 0 1 {name=l73 lab=bit3}
C {lab_pin.sym} 280 2200 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 320 2230 0 1 {name=l75 lab=sink3}
C {lab_pin.sym} 320 2200 0 1 {name=l76 lab=vss}
T {8 x 0.42/0.5, a finger per unit for equal drops} 280 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2200 0 0 {name=Msink3_0 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2170 0 1 {name=l77 lab=sink3}
C {lab_pin.sym} 680 2200 0 0 {name=l78 lab=vbn}
C {lab_pin.sym} 720 2230 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 720 2200 0 1 {name=l80 lab=vss}
T {bit 3: 8 units of 1.7/4.2, each with its own mismatch draw} 680 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 2200 0 0 {name=Msink3_1 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 2170 0 1 {name=l81 lab=sink3}
C {lab_pin.sym} 840 2200 0 0 {name=l82 lab=vbn}
C {lab_pin.sym} 880 2230 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 880 2200 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 2200 0 0 {name=Msink3_2 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 2170 0 1 {name=l85 lab=sink3}
C {lab_pin.sym} 1000 2200 0 0 {name=l86 lab=vbn}
C {lab_pin.sym} 1040 2230 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1040 2200 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 2200 0 0 {name=Msink3_3 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 2170 0 1 {name=l89 lab=sink3}
C {lab_pin.sym} 1160 2200 0 0 {name=l90 lab=vbn}
C {lab_pin.sym} 1200 2230 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1200 2200 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1340 2200 0 0 {name=Msink3_4 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 2170 0 1 {name=l93 lab=sink3}
C {lab_pin.sym} 1320 2200 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 1360 2230 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1360 2200 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2200 0 0 {name=Msink3_5 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2170 0 1 {name=l97 lab=sink3}
C {lab_pin.sym} 1480 2200 0 0 {name=l98 lab=vbn}
C {lab_pin.sym} 1520 2230 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1520 2200 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1660 2200 0 0 {name=Msink3_6 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 2170 0 1 {name=l101 lab=sink3}
C {lab_pin.sym} 1640 2200 0 0 {name=l102 lab=vbn}
C {lab_pin.sym} 1680 2230 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1680 2200 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 2200 0 0 {name=Msink3_7 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 2170 0 1 {name=l105 lab=sink3}
C {lab_pin.sym} 1800 2200 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} 1840 2230 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1840 2200 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 2500 0 0 {name=Mplus4 L=0.5 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 2470 0 1 {name=l109 lab=outp}
C {lab_pin.sym} -20 2500 0 0 {name=l110 lab=code4}
C {lab_pin.sym} 20 2530 0 1 {name=l111 lab=bit4}
C {lab_pin.sym} 20 2500 0 1 {name=l112 lab=vss}
T {4 x 0.42/0.5 native, a finger per 4 units} -20 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2500 0 0 {name=Mminus4 L=0.15 W=3.36 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2470 0 1 {name=l113 lab=outn}
C {lab_pin.sym} 280 2500 0 0 {name=l114 lab=code4}
C {lab_pin.sym} 320 2530 0 1 {name=l115 lab=bit4}
C {lab_pin.sym} 320 2500 0 1 {name=l116 lab=outn}
T {8 x 0.42/0.15, a finger per 2 units} 280 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 2700 0 0 {name=Mcascode4 L=0.5 W=6.72 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 320 2670 0 1 {name=l117 lab=bit4}
C {lab_pin.sym} 280 2700 0 0 {name=l118 lab=vbn}
C {lab_pin.sym} 320 2730 0 1 {name=l119 lab=sink4}
C {lab_pin.sym} 320 2700 0 1 {name=l120 lab=vss}
T {16 x 0.42/0.5, a finger per unit for equal drops} 280 2770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2700 0 0 {name=Msink4_0 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2670 0 1 {name=l121 lab=sink4}
C {lab_pin.sym} 680 2700 0 0 {name=l122 lab=vbn}
C {lab_pin.sym} 720 2730 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 720 2700 0 1 {name=l124 lab=vss}
T {bit 4: 16 units of 1.7/4.2, each with its own mismatch draw} 680 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 2700 0 0 {name=Msink4_1 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 2670 0 1 {name=l125 lab=sink4}
C {lab_pin.sym} 840 2700 0 0 {name=l126 lab=vbn}
C {lab_pin.sym} 880 2730 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 880 2700 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 2700 0 0 {name=Msink4_2 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 2670 0 1 {name=l129 lab=sink4}
C {lab_pin.sym} 1000 2700 0 0 {name=l130 lab=vbn}
C {lab_pin.sym} 1040 2730 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1040 2700 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 2700 0 0 {name=Msink4_3 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 2670 0 1 {name=l133 lab=sink4}
C {lab_pin.sym} 1160 2700 0 0 {name=l134 lab=vbn}
C {lab_pin.sym} 1200 2730 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1200 2700 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1340 2700 0 0 {name=Msink4_4 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 2670 0 1 {name=l137 lab=sink4}
C {lab_pin.sym} 1320 2700 0 0 {name=l138 lab=vbn}
C {lab_pin.sym} 1360 2730 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1360 2700 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2700 0 0 {name=Msink4_5 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2670 0 1 {name=l141 lab=sink4}
C {lab_pin.sym} 1480 2700 0 0 {name=l142 lab=vbn}
C {lab_pin.sym} 1520 2730 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1520 2700 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1660 2700 0 0 {name=Msink4_6 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 2670 0 1 {name=l145 lab=sink4}
C {lab_pin.sym} 1640 2700 0 0 {name=l146 lab=vbn}
C {lab_pin.sym} 1680 2730 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1680 2700 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 2700 0 0 {name=Msink4_7 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 2670 0 1 {name=l149 lab=sink4}
C {lab_pin.sym} 1800 2700 0 0 {name=l150 lab=vbn}
C {lab_pin.sym} 1840 2730 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1840 2700 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1980 2700 0 0 {name=Msink4_8 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 2670 0 1 {name=l153 lab=sink4}
C {lab_pin.sym} 1960 2700 0 0 {name=l154 lab=vbn}
C {lab_pin.sym} 2000 2730 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 2000 2700 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2140 2700 0 0 {name=Msink4_9 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 2670 0 1 {name=l157 lab=sink4}
C {lab_pin.sym} 2120 2700 0 0 {name=l158 lab=vbn}
C {lab_pin.sym} 2160 2730 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2160 2700 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2700 0 0 {name=Msink4_10 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 2670 0 1 {name=l161 lab=sink4}
C {lab_pin.sym} 2280 2700 0 0 {name=l162 lab=vbn}
C {lab_pin.sym} 2320 2730 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 2320 2700 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2460 2700 0 0 {name=Msink4_11 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 2670 0 1 {name=l165 lab=sink4}
C {lab_pin.sym} 2440 2700 0 0 {name=l166 lab=vbn}
C {lab_pin.sym} 2480 2730 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2480 2700 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2620 2700 0 0 {name=Msink4_12 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 2670 0 1 {name=l169 lab=sink4}
C {lab_pin.sym} 2600 2700 0 0 {name=l170 lab=vbn}
C {lab_pin.sym} 2640 2730 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2640 2700 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2780 2700 0 0 {name=Msink4_13 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2800 2670 0 1 {name=l173 lab=sink4}
C {lab_pin.sym} 2760 2700 0 0 {name=l174 lab=vbn}
C {lab_pin.sym} 2800 2730 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2800 2700 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2940 2700 0 0 {name=Msink4_14 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 2670 0 1 {name=l177 lab=sink4}
C {lab_pin.sym} 2920 2700 0 0 {name=l178 lab=vbn}
C {lab_pin.sym} 2960 2730 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 2960 2700 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 2700 0 0 {name=Msink4_15 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 2670 0 1 {name=l181 lab=sink4}
C {lab_pin.sym} 3080 2700 0 0 {name=l182 lab=vbn}
C {lab_pin.sym} 3120 2730 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 3120 2700 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 3000 0 0 {name=Mplus5 L=0.5 W=3.36 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l185 lab=outp}
C {lab_pin.sym} -20 3000 0 0 {name=l186 lab=code5}
C {lab_pin.sym} 20 3030 0 1 {name=l187 lab=bit5}
C {lab_pin.sym} 20 3000 0 1 {name=l188 lab=vss}
T {8 x 0.42/0.5 native, a finger per 4 units} -20 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 3000 0 0 {name=Mminus5 L=0.15 W=6.72 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2970 0 1 {name=l189 lab=outn}
C {lab_pin.sym} 280 3000 0 0 {name=l190 lab=code5}
C {lab_pin.sym} 320 3030 0 1 {name=l191 lab=bit5}
C {lab_pin.sym} 320 3000 0 1 {name=l192 lab=outn}
T {16 x 0.42/0.15, a finger per 2 units} 280 2890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 3200 0 0 {name=Mcascode5 L=0.5 W=13.44 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 320 3170 0 1 {name=l193 lab=bit5}
C {lab_pin.sym} 280 3200 0 0 {name=l194 lab=vbn}
C {lab_pin.sym} 320 3230 0 1 {name=l195 lab=sink5}
C {lab_pin.sym} 320 3200 0 1 {name=l196 lab=vss}
T {32 x 0.42/0.5, a finger per unit for equal drops} 280 3270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 3200 0 0 {name=Msink5_0 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 3170 0 1 {name=l197 lab=sink5}
C {lab_pin.sym} 680 3200 0 0 {name=l198 lab=vbn}
C {lab_pin.sym} 720 3230 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 720 3200 0 1 {name=l200 lab=vss}
T {bit 5: 32 units of 1.7/4.2, each with its own mismatch draw} 680 3130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 3200 0 0 {name=Msink5_1 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 3170 0 1 {name=l201 lab=sink5}
C {lab_pin.sym} 840 3200 0 0 {name=l202 lab=vbn}
C {lab_pin.sym} 880 3230 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 880 3200 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 3200 0 0 {name=Msink5_2 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 3170 0 1 {name=l205 lab=sink5}
C {lab_pin.sym} 1000 3200 0 0 {name=l206 lab=vbn}
C {lab_pin.sym} 1040 3230 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1040 3200 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 3200 0 0 {name=Msink5_3 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 3170 0 1 {name=l209 lab=sink5}
C {lab_pin.sym} 1160 3200 0 0 {name=l210 lab=vbn}
C {lab_pin.sym} 1200 3230 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1200 3200 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1340 3200 0 0 {name=Msink5_4 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 3170 0 1 {name=l213 lab=sink5}
C {lab_pin.sym} 1320 3200 0 0 {name=l214 lab=vbn}
C {lab_pin.sym} 1360 3230 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1360 3200 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3200 0 0 {name=Msink5_5 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3170 0 1 {name=l217 lab=sink5}
C {lab_pin.sym} 1480 3200 0 0 {name=l218 lab=vbn}
C {lab_pin.sym} 1520 3230 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1520 3200 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1660 3200 0 0 {name=Msink5_6 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 3170 0 1 {name=l221 lab=sink5}
C {lab_pin.sym} 1640 3200 0 0 {name=l222 lab=vbn}
C {lab_pin.sym} 1680 3230 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1680 3200 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 3200 0 0 {name=Msink5_7 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 3170 0 1 {name=l225 lab=sink5}
C {lab_pin.sym} 1800 3200 0 0 {name=l226 lab=vbn}
C {lab_pin.sym} 1840 3230 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 1840 3200 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1980 3200 0 0 {name=Msink5_8 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 3170 0 1 {name=l229 lab=sink5}
C {lab_pin.sym} 1960 3200 0 0 {name=l230 lab=vbn}
C {lab_pin.sym} 2000 3230 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 2000 3200 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2140 3200 0 0 {name=Msink5_9 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 3170 0 1 {name=l233 lab=sink5}
C {lab_pin.sym} 2120 3200 0 0 {name=l234 lab=vbn}
C {lab_pin.sym} 2160 3230 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 2160 3200 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 3200 0 0 {name=Msink5_10 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 3170 0 1 {name=l237 lab=sink5}
C {lab_pin.sym} 2280 3200 0 0 {name=l238 lab=vbn}
C {lab_pin.sym} 2320 3230 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 2320 3200 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2460 3200 0 0 {name=Msink5_11 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 3170 0 1 {name=l241 lab=sink5}
C {lab_pin.sym} 2440 3200 0 0 {name=l242 lab=vbn}
C {lab_pin.sym} 2480 3230 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 2480 3200 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2620 3200 0 0 {name=Msink5_12 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 3170 0 1 {name=l245 lab=sink5}
C {lab_pin.sym} 2600 3200 0 0 {name=l246 lab=vbn}
C {lab_pin.sym} 2640 3230 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 2640 3200 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2780 3200 0 0 {name=Msink5_13 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2800 3170 0 1 {name=l249 lab=sink5}
C {lab_pin.sym} 2760 3200 0 0 {name=l250 lab=vbn}
C {lab_pin.sym} 2800 3230 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 2800 3200 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2940 3200 0 0 {name=Msink5_14 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 3170 0 1 {name=l253 lab=sink5}
C {lab_pin.sym} 2920 3200 0 0 {name=l254 lab=vbn}
C {lab_pin.sym} 2960 3230 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 2960 3200 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 3200 0 0 {name=Msink5_15 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 3170 0 1 {name=l257 lab=sink5}
C {lab_pin.sym} 3080 3200 0 0 {name=l258 lab=vbn}
C {lab_pin.sym} 3120 3230 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 3120 3200 0 1 {name=l260 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3260 3200 0 0 {name=Msink5_16 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 3170 0 1 {name=l261 lab=sink5}
C {lab_pin.sym} 3240 3200 0 0 {name=l262 lab=vbn}
C {lab_pin.sym} 3280 3230 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 3280 3200 0 1 {name=l264 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3420 3200 0 0 {name=Msink5_17 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3440 3170 0 1 {name=l265 lab=sink5}
C {lab_pin.sym} 3400 3200 0 0 {name=l266 lab=vbn}
C {lab_pin.sym} 3440 3230 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 3440 3200 0 1 {name=l268 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3580 3200 0 0 {name=Msink5_18 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3600 3170 0 1 {name=l269 lab=sink5}
C {lab_pin.sym} 3560 3200 0 0 {name=l270 lab=vbn}
C {lab_pin.sym} 3600 3230 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 3600 3200 0 1 {name=l272 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3740 3200 0 0 {name=Msink5_19 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3760 3170 0 1 {name=l273 lab=sink5}
C {lab_pin.sym} 3720 3200 0 0 {name=l274 lab=vbn}
C {lab_pin.sym} 3760 3230 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 3760 3200 0 1 {name=l276 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3900 3200 0 0 {name=Msink5_20 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 3170 0 1 {name=l277 lab=sink5}
C {lab_pin.sym} 3880 3200 0 0 {name=l278 lab=vbn}
C {lab_pin.sym} 3920 3230 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 3920 3200 0 1 {name=l280 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4060 3200 0 0 {name=Msink5_21 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4080 3170 0 1 {name=l281 lab=sink5}
C {lab_pin.sym} 4040 3200 0 0 {name=l282 lab=vbn}
C {lab_pin.sym} 4080 3230 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 4080 3200 0 1 {name=l284 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4220 3200 0 0 {name=Msink5_22 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4240 3170 0 1 {name=l285 lab=sink5}
C {lab_pin.sym} 4200 3200 0 0 {name=l286 lab=vbn}
C {lab_pin.sym} 4240 3230 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 4240 3200 0 1 {name=l288 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4380 3200 0 0 {name=Msink5_23 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4400 3170 0 1 {name=l289 lab=sink5}
C {lab_pin.sym} 4360 3200 0 0 {name=l290 lab=vbn}
C {lab_pin.sym} 4400 3230 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 4400 3200 0 1 {name=l292 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4540 3200 0 0 {name=Msink5_24 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4560 3170 0 1 {name=l293 lab=sink5}
C {lab_pin.sym} 4520 3200 0 0 {name=l294 lab=vbn}
C {lab_pin.sym} 4560 3230 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 4560 3200 0 1 {name=l296 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4700 3200 0 0 {name=Msink5_25 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 3170 0 1 {name=l297 lab=sink5}
C {lab_pin.sym} 4680 3200 0 0 {name=l298 lab=vbn}
C {lab_pin.sym} 4720 3230 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 4720 3200 0 1 {name=l300 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4860 3200 0 0 {name=Msink5_26 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4880 3170 0 1 {name=l301 lab=sink5}
C {lab_pin.sym} 4840 3200 0 0 {name=l302 lab=vbn}
C {lab_pin.sym} 4880 3230 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 4880 3200 0 1 {name=l304 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5020 3200 0 0 {name=Msink5_27 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5040 3170 0 1 {name=l305 lab=sink5}
C {lab_pin.sym} 5000 3200 0 0 {name=l306 lab=vbn}
C {lab_pin.sym} 5040 3230 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 5040 3200 0 1 {name=l308 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5180 3200 0 0 {name=Msink5_28 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5200 3170 0 1 {name=l309 lab=sink5}
C {lab_pin.sym} 5160 3200 0 0 {name=l310 lab=vbn}
C {lab_pin.sym} 5200 3230 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 5200 3200 0 1 {name=l312 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5340 3200 0 0 {name=Msink5_29 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5360 3170 0 1 {name=l313 lab=sink5}
C {lab_pin.sym} 5320 3200 0 0 {name=l314 lab=vbn}
C {lab_pin.sym} 5360 3230 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 5360 3200 0 1 {name=l316 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5500 3200 0 0 {name=Msink5_30 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 3170 0 1 {name=l317 lab=sink5}
C {lab_pin.sym} 5480 3200 0 0 {name=l318 lab=vbn}
C {lab_pin.sym} 5520 3230 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 5520 3200 0 1 {name=l320 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5660 3200 0 0 {name=Msink5_31 L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5680 3170 0 1 {name=l321 lab=sink5}
C {lab_pin.sym} 5640 3200 0 0 {name=l322 lab=vbn}
C {lab_pin.sym} 5680 3230 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 5680 3200 0 1 {name=l324 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 3500 0 0 {name=Mfixed L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3470 0 1 {name=l325 lab=outn}
C {lab_pin.sym} 280 3500 0 0 {name=l326 lab=vss}
C {lab_pin.sym} 320 3530 0 1 {name=l327 lab=fixed}
C {lab_pin.sym} 320 3500 0 1 {name=l328 lab=outn}
T {always on, same path as a unit steered to outn} 280 3430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 3700 0 0 {name=Mcascode_fixed L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 320 3670 0 1 {name=l329 lab=fixed}
C {lab_pin.sym} 280 3700 0 0 {name=l330 lab=vbn}
C {lab_pin.sym} 320 3730 0 1 {name=l331 lab=fixed_sink}
C {lab_pin.sym} 320 3700 0 1 {name=l332 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 3700 0 0 {name=Msink_fixed L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 3670 0 1 {name=l333 lab=fixed_sink}
C {lab_pin.sym} 680 3700 0 0 {name=l334 lab=vbn}
C {lab_pin.sym} 720 3730 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 720 3700 0 1 {name=l336 lab=vss}
T {fixed unit, code 32 gives zero} 680 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 4000 0 0 {name=Mcascode_shift L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 320 3970 0 1 {name=l337 lab=outn}
C {lab_pin.sym} 280 4000 0 0 {name=l338 lab=vbn}
C {lab_pin.sym} 320 4030 0 1 {name=l339 lab=shift}
C {lab_pin.sym} 320 4000 0 1 {name=l340 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 4200 0 0 {name=Mshift L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 4170 0 1 {name=l341 lab=shift}
C {lab_pin.sym} 280 4200 0 0 {name=l342 lab=cal_short}
C {lab_pin.sym} 320 4230 0 1 {name=l343 lab=shift_sink}
C {lab_pin.sym} 320 4200 0 1 {name=l344 lab=vss}
T {0.42/0.15 lvt, in triode below the cascode} 280 4270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 4400 0 0 {name=Msink_shift L=4.2 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 4370 0 1 {name=l345 lab=shift_sink}
C {lab_pin.sym} 680 4400 0 0 {name=l346 lab=vbn}
C {lab_pin.sym} 720 4430 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 720 4400 0 1 {name=l348 lab=vss}
T {half LSB on outn while cal_short is high} 680 4330 0 0 0.2 0.2 {}
T {Unit 1.7/4.2 sinks about 4.3 uA at tt. Its 7.1 um2 gives 0.9 % current sigma at tt and 1.0 % at ss_cold, so the MSB step error is about 0.25 LSB at 3 sigma.} -800 4800 0 0 0.2 0.2 {}
T {The native cascodes on vbn hold each sink drain at the same voltage whichever side it is steered to, so code 32 stays at zero. They also hide the sink drains from outp and outn.} -800 4850 0 0 0.2 0.2 {}
T {Native steering switches keep the bit nodes high enough for the cascodes at ss_cold. In the shift path a native switch would leak with its gate and source at 0, so that switch is lvt and sits below its cascode.} -800 4900 0 0 0.2 0.2 {}
T {Switch fingers are shared by 4 units (native) or 2 units (PMOS) to keep the output capacitance low. The cascodes make the larger switch drop harmless.} -800 4950 0 0 0.2 0.2 {}
C {capa.sym} -600 300 0 0 {name=Cwire_outp m=1 value=3f}
C {lab_pin.sym} -600 270 0 1 {name=l349 lab=outp}
C {lab_pin.sym} -600 330 0 1 {name=l350 lab=vss}
T {wire estimate} -550 310 0 0 0.2 0.2 {}
C {capa.sym} -600 600 0 0 {name=Cwire_outn m=1 value=3f}
C {lab_pin.sym} -600 570 0 1 {name=l351 lab=outn}
C {lab_pin.sym} -600 630 0 1 {name=l352 lab=vss}
T {wire estimate} -550 610 0 0 0.2 0.2 {}
C {capa.sym} -600 900 0 0 {name=Cwire_vbn m=1 value=10f}
C {lab_pin.sym} -600 870 0 1 {name=l353 lab=vbn}
C {lab_pin.sym} -600 930 0 1 {name=l354 lab=vss}
T {wire estimate} -550 910 0 0 0.2 0.2 {}

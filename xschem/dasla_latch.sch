v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=clk}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=inp}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=inn}
C {opin.sym} -600 -300 0 0 {name=p6 lab=comp}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {weak tail, keeps pair gain over latch mismatch} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M1 L=0.45 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=midp}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
T {under 8 fF in, 4.6 mV sigma per device} 420 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M2 L=0.45 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=midn}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {matched to M1} 780 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M3 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=setb}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=resetb}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=midp}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
T {area for matching, delay is not critical} 1140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M4 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=resetb}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=setb}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=midn}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
T {matched to M3} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 200 0 0 {name=M5 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 170 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 340 200 0 0 {name=l22 lab=resetb}
C {lab_pin.sym} 380 230 0 1 {name=l23 lab=setb}
C {lab_pin.sym} 380 200 0 1 {name=l24 lab=vdd}
T {area for matching, delay is not critical} 420 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=M6 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 700 200 0 0 {name=l26 lab=setb}
C {lab_pin.sym} 740 230 0 1 {name=l27 lab=resetb}
C {lab_pin.sym} 740 200 0 1 {name=l28 lab=vdd}
T {matched to M5} 780 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 170 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1060 200 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 1100 230 0 1 {name=l31 lab=setb}
C {lab_pin.sym} 1100 200 0 1 {name=l32 lab=vdd}
T {minimum, 50 ns of reset} 1140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=resetb}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vdd}
T {matched to M7} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 400 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 370 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 340 400 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 380 430 0 1 {name=l39 lab=midp}
C {lab_pin.sym} 380 400 0 1 {name=l40 lab=vdd}
T {clears the pair drains, no memory} 420 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 700 400 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 740 430 0 1 {name=l43 lab=midn}
C {lab_pin.sym} 740 400 0 1 {name=l44 lab=vdd}
T {matched to M9} 780 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 400 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 370 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1060 400 0 0 {name=l46 lab=setb}
C {lab_pin.sym} 1100 430 0 1 {name=l47 lab=set}
C {lab_pin.sym} 1100 400 0 1 {name=l48 lab=vdd}
T {hides the SR state from the StrongARM, no hysteresis} 1140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=set}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=setb}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
T {trip point below half supply} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 600 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 570 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 340 600 0 0 {name=l54 lab=resetb}
C {lab_pin.sym} 380 630 0 1 {name=l55 lab=reset}
C {lab_pin.sym} 380 600 0 1 {name=l56 lab=vdd}
T {matched to M11} 420 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l57 lab=reset}
C {lab_pin.sym} 700 600 0 0 {name=l58 lab=resetb}
C {lab_pin.sym} 740 630 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 740 600 0 1 {name=l60 lab=vss}
T {matched to M12} 780 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 600 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 570 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1060 600 0 0 {name=l62 lab=reset}
C {lab_pin.sym} 1100 630 0 1 {name=l63 lab=stackp}
C {lab_pin.sym} 1100 600 0 1 {name=l64 lab=vdd}
T {double width for the series pair} 1140 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l65 lab=stackp}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=qb}
C {lab_pin.sym} 20 830 0 1 {name=l67 lab=q}
C {lab_pin.sym} 20 800 0 1 {name=l68 lab=vdd}
T {as M15} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 800 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 770 0 1 {name=l69 lab=q}
C {lab_pin.sym} 340 800 0 0 {name=l70 lab=reset}
C {lab_pin.sym} 380 830 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 380 800 0 1 {name=l72 lab=vss}
T {minimum} 420 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 770 0 1 {name=l73 lab=q}
C {lab_pin.sym} 700 800 0 0 {name=l74 lab=qb}
C {lab_pin.sym} 740 830 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 740 800 0 1 {name=l76 lab=vss}
T {as M17} 780 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 800 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 770 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1060 800 0 0 {name=l78 lab=set}
C {lab_pin.sym} 1100 830 0 1 {name=l79 lab=stackn}
C {lab_pin.sym} 1100 800 0 1 {name=l80 lab=vdd}
T {mirror of M15} 1140 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l81 lab=stackn}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=q}
C {lab_pin.sym} 20 1030 0 1 {name=l83 lab=qb}
C {lab_pin.sym} 20 1000 0 1 {name=l84 lab=vdd}
T {mirror of M16} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1000 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 970 0 1 {name=l85 lab=qb}
C {lab_pin.sym} 340 1000 0 0 {name=l86 lab=set}
C {lab_pin.sym} 380 1030 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 380 1000 0 1 {name=l88 lab=vss}
T {mirror of M17} 420 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 970 0 1 {name=l89 lab=qb}
C {lab_pin.sym} 700 1000 0 0 {name=l90 lab=q}
C {lab_pin.sym} 740 1030 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 740 1000 0 1 {name=l92 lab=vss}
T {mirror of M18} 780 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1000 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 970 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1060 1000 0 0 {name=l94 lab=q}
C {lab_pin.sym} 1100 1030 0 1 {name=l95 lab=compb}
C {lab_pin.sym} 1100 1000 0 1 {name=l96 lab=vdd}
T {first buffer, light load on q} 1140 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l97 lab=compb}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=q}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=vss}
T {first buffer} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1200 0 0 {name=M25 L=0.15 W=1.68 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1170 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 340 1200 0 0 {name=l102 lab=compb}
C {lab_pin.sym} 380 1230 0 1 {name=l103 lab=comp}
C {lab_pin.sym} 380 1200 0 1 {name=l104 lab=vdd}
T {drives a standard cell input} 420 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1200 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1170 0 1 {name=l105 lab=comp}
C {lab_pin.sym} 700 1200 0 0 {name=l106 lab=compb}
C {lab_pin.sym} 740 1230 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 740 1200 0 1 {name=l108 lab=vss}
T {drives a standard cell input} 780 1240 0 0 0.2 0.2 {}
C {capa.sym} 0 1400 0 0 {name=CSP m=1 value=2f}
C {lab_pin.sym} 0 1370 0 1 {name=l109 lab=setb}
C {lab_pin.sym} 0 1430 0 1 {name=l110 lab=vss}
T {wire estimate} 60 1440 0 0 0.2 0.2 {}
C {capa.sym} 360 1400 0 0 {name=CSN m=1 value=2f}
C {lab_pin.sym} 360 1370 0 1 {name=l111 lab=resetb}
C {lab_pin.sym} 360 1430 0 1 {name=l112 lab=vss}
T {wire estimate} 420 1440 0 0 0.2 0.2 {}
C {capa.sym} 720 1400 0 0 {name=CMP m=1 value=1f}
C {lab_pin.sym} 720 1370 0 1 {name=l113 lab=midp}
C {lab_pin.sym} 720 1430 0 1 {name=l114 lab=vss}
T {wire estimate} 780 1440 0 0 0.2 0.2 {}
C {capa.sym} 1080 1400 0 0 {name=CMN m=1 value=1f}
C {lab_pin.sym} 1080 1370 0 1 {name=l115 lab=midn}
C {lab_pin.sym} 1080 1430 0 1 {name=l116 lab=vss}
T {wire estimate} 1140 1440 0 0 0.2 0.2 {}
C {capa.sym} 0 1600 0 0 {name=CQ m=1 value=1f}
C {lab_pin.sym} 0 1570 0 1 {name=l117 lab=q}
C {lab_pin.sym} 0 1630 0 1 {name=l118 lab=vss}
T {wire estimate} 60 1640 0 0 0.2 0.2 {}
C {capa.sym} 360 1600 0 0 {name=CQB m=1 value=1f}
C {lab_pin.sym} 360 1570 0 1 {name=l119 lab=qb}
C {lab_pin.sym} 360 1630 0 1 {name=l120 lab=vss}
T {wire estimate} 420 1640 0 0 0.2 0.2 {}

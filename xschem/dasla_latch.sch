v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -960 130 -40 130 {lab=clk}
N -780 -300 -820 -300 {lab=clk}
N -500 -300 -540 -300 {lab=clk}
N 500 -300 540 -300 {lab=clk}
N 780 -300 820 -300 {lab=clk}
N 3470 -150 3470 -100 {lab=comp}
N 3470 -100 3470 -30 {lab=comp}
N 3470 -100 3670 -100 {lab=comp}
N 3170 -150 3170 -100 {lab=compb}
N 3170 -100 3170 -30 {lab=compb}
N 3170 -100 3410 -100 {lab=compb}
N 3410 -180 3410 -100 {lab=compb}
N 3410 -100 3410 0 {lab=compb}
N 3410 0 3430 0 {lab=compb}
N 3430 -180 3410 -180 {lab=compb}
N -960 200 300 200 {lab=inn}
N 300 -20 200 -20 {lab=inn}
N 300 200 300 -20 {lab=inn}
N -960 -20 -200 -20 {lab=inp}
N 160 -150 160 -120 {lab=midn}
N 160 -120 160 -50 {lab=midn}
N 600 -120 160 -120 {lab=midn}
N 740 -270 740 -120 {lab=midn}
N 740 -120 600 -120 {lab=midn}
N -740 -270 -740 -120 {lab=midp}
N -740 -120 -600 -120 {lab=midp}
N -600 -120 -160 -120 {lab=midp}
N -160 -150 -160 -120 {lab=midp}
N -160 -120 -160 -50 {lab=midp}
N 1490 -180 1730 -180 {lab=q}
N 1730 -180 1730 -110 {lab=q}
N 1730 -110 1730 0 {lab=q}
N 1730 0 1710 0 {lab=q}
N 1730 0 1730 90 {lab=q}
N 1910 -110 1730 -110 {lab=q}
N 1910 -110 1910 -30 {lab=q}
N 2130 -150 2130 -110 {lab=q}
N 2130 -110 1910 -110 {lab=q}
N 2130 -110 2130 -30 {lab=q}
N 3010 -90 3110 -90 {lab=q}
N 3110 -180 3110 -90 {lab=q}
N 3110 -90 3110 0 {lab=q}
N 3110 0 3130 0 {lab=q}
N 3130 -180 3110 -180 {lab=q}
N 1450 -150 1450 -90 {lab=qb}
N 1450 -90 1450 -30 {lab=qb}
N 1450 -90 1670 -90 {lab=qb}
N 1670 -90 1670 -30 {lab=qb}
N 1670 -90 1850 -90 {lab=qb}
N 1850 -180 1850 -90 {lab=qb}
N 1850 -90 1850 0 {lab=qb}
N 1850 0 1850 170 {lab=qb}
N 1850 0 1870 0 {lab=qb}
N 2090 -180 1850 -180 {lab=qb}
N 2170 -300 2290 -300 {lab=reset}
N 2290 -300 2290 -100 {lab=reset}
N 2290 -100 2290 0 {lab=reset}
N 2290 0 2170 0 {lab=reset}
N 2610 -150 2610 -100 {lab=reset}
N 2610 -100 2290 -100 {lab=reset}
N 2610 -100 2610 -30 {lab=reset}
N -120 -300 -100 -300 {lab=resetb}
N -100 -300 -100 -230 {lab=resetb}
N -100 -230 -100 -180 {lab=resetb}
N -100 -180 -120 -180 {lab=resetb}
N 160 -270 160 -230 {lab=resetb}
N 160 -230 -100 -230 {lab=resetb}
N 160 -230 160 -210 {lab=resetb}
N 460 -270 460 -230 {lab=resetb}
N 460 -230 160 -230 {lab=resetb}
N 2650 -180 2670 -180 {lab=resetb}
N 2670 -180 2670 -90 {lab=resetb}
N 2670 -90 2670 0 {lab=resetb}
N 2670 0 2650 0 {lab=resetb}
N 2750 -90 2670 -90 {lab=resetb}
N 2810 -90 2750 -90 {lab=resetb}
N 970 -150 970 -100 {lab=set}
N 970 -100 970 -30 {lab=set}
N 970 -100 1290 -100 {lab=set}
N 1290 -300 1290 -100 {lab=set}
N 1290 -100 1290 0 {lab=set}
N 1290 0 1410 0 {lab=set}
N 1410 -300 1290 -300 {lab=set}
N -460 -270 -460 -250 {lab=setb}
N -460 -250 -160 -250 {lab=setb}
N -160 -270 -160 -250 {lab=setb}
N -160 -250 -160 -210 {lab=setb}
N -160 -250 100 -250 {lab=setb}
N 100 -300 100 -250 {lab=setb}
N 100 -250 100 -180 {lab=setb}
N 100 -180 120 -180 {lab=setb}
N 120 -300 100 -300 {lab=setb}
N 770 -90 840 -90 {lab=setb}
N 840 -90 910 -90 {lab=setb}
N 910 -180 910 -90 {lab=setb}
N 910 -90 910 0 {lab=setb}
N 910 0 930 0 {lab=setb}
N 930 -180 910 -180 {lab=setb}
N 1450 -270 1450 -210 {lab=stackn}
N 2130 -270 2130 -210 {lab=stackp}
N -160 10 -160 60 {lab=tail}
N -160 60 0 60 {lab=tail}
N 0 60 0 100 {lab=tail}
N 0 60 160 60 {lab=tail}
N 160 60 160 10 {lab=tail}
N -960 -400 -740 -400 {lab=vdd}
N -740 -400 -460 -400 {lab=vdd}
N -740 -330 -740 -400 {lab=vdd}
N -740 -300 -640 -300 {lab=vdd}
N -460 -400 -160 -400 {lab=vdd}
N -460 -330 -460 -400 {lab=vdd}
N -460 -300 -360 -300 {lab=vdd}
N -160 -400 160 -400 {lab=vdd}
N -160 -330 -160 -400 {lab=vdd}
N -160 -300 -260 -300 {lab=vdd}
N 160 -400 460 -400 {lab=vdd}
N 160 -330 160 -400 {lab=vdd}
N 160 -300 260 -300 {lab=vdd}
N 460 -400 740 -400 {lab=vdd}
N 460 -330 460 -400 {lab=vdd}
N 460 -300 360 -300 {lab=vdd}
N 740 -400 970 -400 {lab=vdd}
N 740 -330 740 -400 {lab=vdd}
N 740 -300 640 -300 {lab=vdd}
N 970 -400 1450 -400 {lab=vdd}
N 970 -210 970 -400 {lab=vdd}
N 970 -180 1070 -180 {lab=vdd}
N 1450 -400 2130 -400 {lab=vdd}
N 1450 -330 1450 -400 {lab=vdd}
N 1450 -300 1550 -300 {lab=vdd}
N 1450 -180 1350 -180 {lab=vdd}
N 2130 -400 2610 -400 {lab=vdd}
N 2130 -330 2130 -400 {lab=vdd}
N 2130 -300 2030 -300 {lab=vdd}
N 2130 -180 2230 -180 {lab=vdd}
N 2610 -400 3170 -400 {lab=vdd}
N 2610 -210 2610 -400 {lab=vdd}
N 2610 -180 2510 -180 {lab=vdd}
N 3170 -400 3470 -400 {lab=vdd}
N 3170 -210 3170 -400 {lab=vdd}
N 3170 -180 3270 -180 {lab=vdd}
N 3470 -210 3470 -400 {lab=vdd}
N 3470 -180 3570 -180 {lab=vdd}
N -960 280 0 280 {lab=vss}
N -600 -60 -600 -40 {lab=vss}
N -160 -180 -260 -180 {lab=vss}
N -160 -20 -60 -20 {lab=vss}
N 0 130 100 130 {lab=vss}
N 0 160 0 280 {lab=vss}
N 0 280 840 280 {lab=vss}
N 160 -180 260 -180 {lab=vss}
N 160 -20 60 -20 {lab=vss}
N 600 -60 600 -40 {lab=vss}
N 840 -30 840 280 {lab=vss}
N 840 280 970 280 {lab=vss}
N 970 0 1070 0 {lab=vss}
N 970 30 970 280 {lab=vss}
N 970 280 1450 280 {lab=vss}
N 1450 0 1560 0 {lab=vss}
N 1450 30 1450 280 {lab=vss}
N 1450 280 1560 280 {lab=vss}
N 1560 0 1560 280 {lab=vss}
N 1560 0 1670 0 {lab=vss}
N 1560 280 1670 280 {lab=vss}
N 1670 30 1670 280 {lab=vss}
N 1670 280 1730 280 {lab=vss}
N 1730 150 1730 280 {lab=vss}
N 1730 280 1850 280 {lab=vss}
N 1850 230 1850 280 {lab=vss}
N 1850 280 1910 280 {lab=vss}
N 1910 0 2020 0 {lab=vss}
N 1910 30 1910 280 {lab=vss}
N 1910 280 2020 280 {lab=vss}
N 2020 0 2020 280 {lab=vss}
N 2020 0 2130 0 {lab=vss}
N 2020 280 2130 280 {lab=vss}
N 2130 30 2130 280 {lab=vss}
N 2130 280 2610 280 {lab=vss}
N 2610 0 2510 0 {lab=vss}
N 2610 30 2610 280 {lab=vss}
N 2610 280 2750 280 {lab=vss}
N 2750 -30 2750 280 {lab=vss}
N 2750 280 3170 280 {lab=vss}
N 3170 0 3270 0 {lab=vss}
N 3170 30 3170 280 {lab=vss}
N 3170 280 3470 280 {lab=vss}
N 3470 0 3570 0 {lab=vss}
N 3470 30 3470 280 {lab=vss}
C {iopin.sym} -960 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -960 280 0 1 {name=p2 lab=vss}
C {ipin.sym} -960 130 0 0 {name=p3 lab=clk}
C {ipin.sym} -960 -20 0 0 {name=p4 lab=inp}
C {ipin.sym} -960 200 0 0 {name=p5 lab=inn}
C {opin.sym} 3670 -100 0 0 {name=p6 lab=comp}
C {sky130_fd_pr/nfet_01v8.sym} -20 130 0 0 {name=MT L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 130 0 1 {name=l1 lab=vss}
T {weak tail, keeps pair gain over latch mismatch} -50 165 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -180 -20 0 0 {name=M1 L=0.45 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 -20 0 1 {name=l2 lab=vss}
T {under 8 fF in, 4.6 mV sigma per device} -210 15 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 -20 0 1 {name=M2 L=0.45 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 -20 0 0 {name=l3 lab=vss}
T {matched to M1} 210 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -140 -180 0 1 {name=M3 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -260 -180 0 0 {name=l4 lab=vss}
T {area for matching, delay is not critical} -175 -140 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 -180 0 0 {name=M4 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -180 0 1 {name=l5 lab=vss}
T {matched to M3} 175 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -140 -300 0 1 {name=M5 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -260 -300 0 0 {name=l6 lab=vdd}
T {area for matching, delay is not critical} -175 -345 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 -300 0 0 {name=M6 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -300 0 1 {name=l7 lab=vdd}
T {matched to M5} 175 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -480 -300 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -360 -300 0 1 {name=l8 lab=vdd}
T {minimum, 50 ns of reset} -450 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -300 0 1 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -300 0 0 {name=l9 lab=vdd}
T {matched to M7} 450 -210 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -760 -300 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -640 -300 0 1 {name=l10 lab=vdd}
T {clears the pair drains, no memory} -730 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -300 0 1 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -300 0 0 {name=l11 lab=vdd}
T {matched to M9} 730 -230 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 -180 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -180 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 950 0 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 0 0 1 {name=l13 lab=vss}
T {hides the SR state from the StrongARM, no hysteresis} 980 -225 0 0 0.2 0.2 {}
T {trip point below half supply} 980 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2630 -180 0 1 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2510 -180 0 0 {name=l14 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2630 0 0 1 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2510 0 0 0 {name=l15 lab=vss}
T {matched to M11} 2600 -225 0 1 0.2 0.2 {}
T {matched to M12} 2600 45 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2150 -300 0 1 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2030 -300 0 0 {name=l16 lab=vdd}
T {double width for the series pair} 2145 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2110 -180 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2230 -180 0 1 {name=l17 lab=vdd}
T {as M15} 2115 -140 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2150 0 0 1 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 2145 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1890 0 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M17} 1925 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1430 -300 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1550 -300 0 1 {name=l18 lab=vdd}
T {mirror of M15} 1435 -345 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1470 -180 0 1 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1350 -180 0 0 {name=l19 lab=vdd}
T {mirror of M16} 1465 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1430 0 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror of M17} 1435 45 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1690 0 0 1 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror of M18} 1655 45 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3150 -180 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3270 -180 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3150 0 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3270 0 0 1 {name=l21 lab=vss}
T {first buffer, light load on q} 3180 -225 0 0 0.2 0.2 {}
T {first buffer} 3180 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3450 -180 0 0 {name=M25 L=0.15 W=1.68 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3570 -180 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3450 0 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3570 0 0 1 {name=l23 lab=vss}
T {drives a standard cell input} 3480 -225 0 0 0.2 0.2 {}
T {drives a standard cell input} 3480 45 0 0 0.2 0.2 {}
C {capa.sym} 840 -60 0 1 {name=CSP m=1 value=2f}
T {wire estimate} 825 -25 0 1 0.2 0.2 {}
C {capa.sym} 2750 -60 0 0 {name=CSN m=1 value=2f}
T {wire estimate} 2765 -25 0 0 0.2 0.2 {}
C {capa.sym} -600 -90 0 0 {name=CMP m=1 value=1f}
C {lab_pin.sym} -600 -40 0 0 {name=l24 lab=vss}
T {wire estimate} -585 -55 0 0 0.2 0.2 {}
C {capa.sym} 600 -90 0 1 {name=CMN m=1 value=1f}
C {lab_pin.sym} 600 -40 0 1 {name=l25 lab=vss}
T {wire estimate} 585 -55 0 1 0.2 0.2 {}
C {capa.sym} 1730 120 0 0 {name=CQ m=1 value=1f}
T {wire estimate} 1745 155 0 0 0.2 0.2 {}
C {capa.sym} 1850 200 0 1 {name=CQB m=1 value=1f}
T {wire estimate} 1835 235 0 1 0.2 0.2 {}
C {lab_wire.sym} -60 60 0 0 {name=l26 lab=tail}
C {lab_wire.sym} -450 -120 0 0 {name=l27 lab=midp}
C {lab_wire.sym} 450 -120 0 0 {name=l28 lab=midn}
C {lab_wire.sym} -300 -250 0 0 {name=l29 lab=setb}
C {lab_wire.sym} 360 -230 0 0 {name=l30 lab=resetb}
C {lab_pin.sym} -540 -300 0 0 {name=l31 lab=clk}
C {lab_pin.sym} -820 -300 0 0 {name=l32 lab=clk}
C {lab_pin.sym} 540 -300 0 1 {name=l33 lab=clk}
C {lab_pin.sym} 820 -300 0 1 {name=l34 lab=clk}
C {lab_pin.sym} 770 -90 0 0 {name=l35 lab=setb}
C {lab_pin.sym} 2810 -90 0 1 {name=l36 lab=resetb}
C {lab_wire.sym} 1120 -100 0 0 {name=l37 lab=set}
C {lab_wire.sym} 2460 -100 0 1 {name=l38 lab=reset}
C {lab_wire.sym} 1450 -240 0 1 {name=l39 lab=stackn}
C {lab_wire.sym} 2130 -240 0 0 {name=l40 lab=stackp}
C {lab_wire.sym} 1570 -90 0 0 {name=l41 lab=qb}
C {lab_wire.sym} 2030 -110 0 1 {name=l42 lab=q}
C {lab_pin.sym} 3010 -90 0 0 {name=l43 lab=q}
C {lab_wire.sym} 3330 -100 0 0 {name=l44 lab=compb}

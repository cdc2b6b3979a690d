v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1200 -600 -1150 -600 {lab=vdd}
N -1200 700 -1150 700 {lab=vss}
N -1200 300 -1150 300 {lab=vbn}
N -1200 500 -1150 500 {lab=rp}
N 1500 300 1450 300 {lab=vtail}
N -400 -480 -400 -500 {lab=vsw}
N 1500 600 1450 600 {lab=vcas}
N 700 570 700 550 {lab=vcas}
N 700 630 700 650 {lab=vss}
N -400 -420 -400 -400 {lab=vdd}
N 380 -480 380 -500 {lab=vdd}
N 380 -420 380 -400 {lab=pg}
N 420 -450 440 -450 {lab=pg}
N 380 -450 350 -450 {lab=vdd}
N 570 -480 570 -500 {lab=vdd}
N 570 -420 570 -400 {lab=vcas}
N 530 -450 510 -450 {lab=pg}
N 570 -450 600 -450 {lab=vdd}
N 380 420 380 400 {lab=pg}
N 380 480 380 500 {lab=vss}
N 420 450 440 450 {lab=vbn}
N 380 450 350 450 {lab=vss}
N 570 420 570 400 {lab=vcas}
N 570 480 570 500 {lab=vss}
N 530 450 510 450 {lab=vcas}
N 570 450 600 450 {lab=vss}
N 700 270 700 250 {lab=vcas}
N 700 330 700 350 {lab=vss}
N 830 -480 830 -500 {lab=vdd}
N 830 -420 830 -400 {lab=dr}
N 870 -450 890 -450 {lab=dr}
N 830 -450 800 -450 {lab=vdd}
N 1070 -480 1070 -500 {lab=vdd}
N 1070 -420 1070 -400 {lab=ds}
N 1030 -450 1010 -450 {lab=ds}
N 1070 -450 1100 -450 {lab=vdd}
N 1270 -480 1270 -500 {lab=vdd}
N 1270 -420 1270 -400 {lab=vtail}
N 1230 -450 1210 -450 {lab=dr}
N 1270 -450 1300 -450 {lab=vdd}
N 1420 -480 1420 -500 {lab=vdd}
N 1420 -420 1420 -400 {lab=dn}
N 1380 -450 1360 -450 {lab=ds}
N 1420 -450 1450 -450 {lab=vdd}
N 830 170 830 150 {lab=dr}
N 830 230 830 250 {lab=ta}
N 870 200 890 200 {lab=rp}
N 830 200 800 200 {lab=vss}
N 1070 170 1070 150 {lab=ds}
N 1070 230 1070 250 {lab=ta}
N 1030 200 1010 200 {lab=vsw}
N 1070 200 1100 200 {lab=vss}
N 970 420 970 400 {lab=ta}
N 970 480 970 500 {lab=vss}
N 930 450 910 450 {lab=vbn}
N 970 450 1000 450 {lab=vss}
N 1230 420 1230 400 {lab=dn}
N 1230 480 1230 500 {lab=vss}
N 1270 450 1290 450 {lab=dn}
N 1230 450 1200 450 {lab=vss}
N 1420 420 1420 400 {lab=vtail}
N 1420 480 1420 500 {lab=vss}
N 1380 450 1360 450 {lab=dn}
N 1420 450 1450 450 {lab=vss}
N 1450 120 1450 100 {lab=vtail}
N 1450 180 1450 200 {lab=vss}
N 1450 270 1450 250 {lab=vtail}
N 1450 330 1450 350 {lab=vss}
C {iopin.sym} -1200 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1200 700 0 1 {name=p2 lab=vss}
C {ipin.sym} -1200 300 0 0 {name=p3 lab=vbn}
C {ipin.sym} -1200 400 0 0 {name=p4 lab=vsw}
C {lab_pin.sym} -1150 400 0 1 {name=l400 lab=vsw}
C {opin.sym} 1500 300 0 0 {name=p5 lab=vtail}
C {opin.sym} 1500 600 0 0 {name=p6 lab=vcas}
C {ipin.sym} -1200 500 0 0 {name=p7 lab=rp}
C {lab_pin.sym} -1150 500 0 1 {name=l7 lab=rp}
C {lab_pin.sym} -1150 -600 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -1150 700 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -1150 300 0 1 {name=l3 lab=vbn}
C {lab_pin.sym} 1450 300 0 0 {name=l4 lab=vtail}
T {V_sw = vdd - vsw, about 190 mV from dasla_ref, so the settled output is 2 V_sw at both supply ends} -1000 -600 0 0 0.2 0.2 {}
C {lab_pin.sym} 1450 600 0 0 {name=l175 lab=vcas}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -450 0 0 {name=CREF model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 -500 0 0 {name=l81 lab=vsw}
C {lab_pin.sym} -400 -400 0 0 {name=l82 lab=vdd}
T {vsw held to vdd, not to vss} -385 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -450 0 1 {name=MPD L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -500 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l118 lab=pg}
C {lab_pin.sym} 440 -450 0 0 {name=l119 lab=pg}
C {lab_pin.sym} 350 -450 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 550 -450 0 0 {name=MPS L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 -500 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 570 -400 0 0 {name=l122 lab=vcas}
C {lab_pin.sym} 510 -450 0 1 {name=l123 lab=pg}
C {lab_pin.sym} 600 -450 0 0 {name=l124 lab=vdd}
T {matched to MPD, 1:1} 590 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 1 {name=MR L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=l125 lab=pg}
C {lab_pin.sym} 380 500 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 440 450 0 0 {name=l127 lab=vtail}
C {lab_pin.sym} 350 450 0 1 {name=l128 lab=vss}
T {one 8 um finger on vtail, the driver tail's own finger and 1/48 of it, so the diode current follows the tail; a 2 um finger let vcas move 13 mV sigma over 20 draws} 360 510 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 450 0 0 {name=MB L=1.5 W=1.92 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 400 0 0 {name=l129 lab=vcas}
C {lab_pin.sym} 570 500 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 510 450 0 1 {name=l131 lab=vcas}
C {lab_pin.sym} 600 450 0 0 {name=l132 lab=vss}
T {four fingers of the narrow diode (W 0.48, L 1.5) on four units' current, vcas as with one} 590 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 300 0 0 {name=CB model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 250 0 0 {name=l133 lab=vcas}
C {lab_pin.sym} 700 350 0 0 {name=l134 lab=vss}
T {cascode gate decoupling, about 3.2 pF: the diode runs at four units, and 40 x 40 um keeps the pole of the path from vtail through vcas under the loop's unity gain} 715 290 0 0 0.2 0.2 {}
C {capa.sym} 700 600 0 0 {name=CWC m=1 value=20f}
C {lab_pin.sym} 700 550 0 0 {name=l176 lab=vcas}
C {lab_pin.sym} 700 650 0 0 {name=l177 lab=vss}
T {wire estimate, the cascode gate line to the driver} 715 590 0 0 0.2 0.2 {}
T {one cascode gate line for the replica and the driver (port vcas), so both tails sit at one Vds under mismatch} 400 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 -450 0 1 {name=MLR L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 830 -500 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 830 -400 0 0 {name=l136 lab=dr}
C {lab_pin.sym} 890 -450 0 0 {name=l137 lab=dr}
C {lab_pin.sym} 800 -450 0 1 {name=l138 lab=vdd}
T {lvt loads keep the pair saturated with its gates 0.2 V under vdd} 810 -390 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 -450 0 0 {name=MLS L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1070 -500 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1070 -400 0 0 {name=l140 lab=ds}
C {lab_pin.sym} 1010 -450 0 1 {name=l141 lab=ds}
C {lab_pin.sym} 1100 -450 0 0 {name=l142 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 -450 0 0 {name=MOR L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1270 -500 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1270 -400 0 0 {name=l144 lab=vtail}
C {lab_pin.sym} 1210 -450 0 1 {name=l145 lab=dr}
C {lab_pin.sym} 1300 -450 0 0 {name=l146 lab=vdd}
T {rp side pushes vtail up} 1290 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -450 0 0 {name=MOS L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -500 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1420 -400 0 0 {name=l148 lab=dn}
C {lab_pin.sym} 1360 -450 0 1 {name=l149 lab=ds}
C {lab_pin.sym} 1450 -450 0 0 {name=l150 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 850 200 0 1 {name=MIR L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 830 150 0 0 {name=l151 lab=dr}
C {lab_pin.sym} 830 250 0 0 {name=l152 lab=ta}
C {lab_pin.sym} 890 200 0 0 {name=l153 lab=rp}
C {lab_pin.sym} 800 200 0 1 {name=l154 lab=vss}
T {the loop bench opens the loop at this gate} 810 260 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 200 0 0 {name=MIS L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 150 0 0 {name=l155 lab=ds}
C {lab_pin.sym} 1070 250 0 0 {name=l156 lab=ta}
C {lab_pin.sym} 1010 200 0 1 {name=l157 lab=vsw}
C {lab_pin.sym} 1100 200 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 950 450 0 0 {name=MTA L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 400 0 0 {name=l159 lab=ta}
C {lab_pin.sym} 970 500 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 910 450 0 1 {name=l161 lab=vbn}
C {lab_pin.sym} 1000 450 0 0 {name=l162 lab=vss}
T {about 20 uA} 990 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 450 0 1 {name=MND L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1230 400 0 0 {name=l163 lab=dn}
C {lab_pin.sym} 1230 500 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 1290 450 0 0 {name=l165 lab=dn}
C {lab_pin.sym} 1200 450 0 1 {name=l166 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 450 0 0 {name=MNO L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 400 0 0 {name=l167 lab=vtail}
C {lab_pin.sym} 1420 500 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 1360 450 0 1 {name=l169 lab=dn}
C {lab_pin.sym} 1450 450 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 150 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1450 100 0 0 {name=l171 lab=vtail}
C {lab_pin.sym} 1450 200 0 0 {name=l172 lab=vss}
T {about 1.8 pF: with the tail gates the dominant pole, unity gain 13 to 24 MHz} 1465 140 0 0 0.2 0.2 {}
C {capa.sym} 1450 300 0 0 {name=CWT m=1 value=20f}
C {lab_pin.sym} 1450 250 0 0 {name=l173 lab=vtail}
C {lab_pin.sym} 1450 350 0 0 {name=l174 lab=vss}
T {wire estimate, the tail gate line} 1465 290 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -420 95 250 95 {lab=inn}
N 250 0 190 0 {lab=inn}
N 250 95 250 0 {lab=inn}
N -420 0 -190 0 {lab=inp}
N 1050 -200 1050 -120 {lab=outn}
N 1050 -120 1050 -30 {lab=outn}
N 1130 -120 1050 -120 {lab=outn}
N 1130 -120 1200 -120 {lab=outn}
N 1200 -120 1290 -120 {lab=outn}
N 1200 -90 1200 -120 {lab=outn}
N 1200 -30 1180 -30 {}
N 1180 -30 1180 -90 {}
N 1180 -90 1130 -90 {}
N 670 -120 750 -120 {lab=outp}
N 600 -120 670 -120 {lab=outp}
N 600 -90 600 -120 {lab=outp}
N 600 -30 620 -30 {}
N 620 -30 620 -90 {}
N 620 -90 670 -90 {}
N 750 -200 750 -170 {lab=outp}
N 750 -170 750 -120 {lab=outp}
N 750 -170 1290 -170 {lab=outp}
N 750 -120 750 -30 {lab=outp}
N -150 30 -150 70 {lab=s1}
N -150 70 0 70 {lab=s1}
N 0 70 0 120 {lab=s1}
N 0 70 150 70 {lab=s1}
N 150 70 150 30 {lab=s1}
N 150 70 230 70 {lab=s1}
N 750 30 750 70 {lab=s2}
N 750 70 900 70 {lab=s2}
N 900 70 900 120 {lab=s2}
N 900 70 1050 70 {lab=s2}
N 1050 70 1050 30 {lab=s2}
N 1050 70 1130 70 {lab=s2}
N -420 150 -40 150 {lab=vbn}
N 860 150 840 150 {lab=vbn}
N -420 -300 -150 -300 {lab=vdd}
N -150 -300 150 -300 {lab=vdd}
N -150 -260 -150 -300 {lab=vdd}
N 150 -300 750 -300 {lab=vdd}
N 150 -260 150 -300 {lab=vdd}
N 750 -300 1050 -300 {lab=vdd}
N 750 -260 750 -300 {lab=vdd}
N 1050 -260 1050 -300 {lab=vdd}
N -420 240 0 240 {lab=vss}
N -150 0 -50 0 {lab=vss}
N 0 150 100 150 {lab=vss}
N 0 180 0 240 {lab=vss}
N 0 240 900 240 {lab=vss}
N 150 0 50 0 {lab=vss}
N 750 0 850 0 {lab=vss}
N 900 150 1000 150 {lab=vss}
N 900 180 900 240 {lab=vss}
N 1050 0 950 0 {lab=vss}
N -150 -200 -150 -140 {lab=xn}
N -150 -140 -150 -30 {lab=xn}
N -150 -140 410 -140 {lab=xn}
N 410 -140 410 0 {lab=xn}
N 410 0 670 0 {lab=xn}
N 670 -30 670 0 {lab=xn}
N 670 0 710 0 {lab=xn}
N 150 -200 150 -90 {lab=xp}
N 150 -90 150 -30 {lab=xp}
N 150 -90 330 -90 {lab=xp}
N 330 -90 330 210 {lab=xp}
N 330 210 1190 210 {lab=xp}
N 1130 -30 1130 0 {lab=xp}
N 1130 0 1090 0 {lab=xp}
N 1190 0 1130 0 {lab=xp}
N 1190 210 1190 0 {lab=xp}
C {iopin.sym} -420 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -420 240 0 1 {name=p2 lab=vss}
C {ipin.sym} -420 150 0 0 {name=p3 lab=vbn}
C {ipin.sym} -420 0 0 0 {name=p4 lab=inp}
C {ipin.sym} -420 95 0 0 {name=p5 lab=inn}
C {opin.sym} 1290 -170 0 0 {name=p6 lab=outp}
C {opin.sym} 1290 -120 0 0 {name=p7 lab=outn}
C {iopin.sym} 230 70 0 0 {name=p8 lab=s1}
C {iopin.sym} 1130 70 0 0 {name=p9 lab=s2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -170 0 0 0 {name=M1 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -50 0 0 1 {name=l1 lab=vss}
T {transconductor, 40 um keeps the Miller load on the stage before small} -160 35 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 170 0 0 1 {name=M2 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 50 0 0 0 {name=l2 lab=vss}
T {matched to M1} 160 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 150 0 0 {name=MT1 L=0.5 W=160 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 150 0 1 {name=l3 lab=vss}
T {80 mirror units, 2 mA} -50 160 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 150 -230 0 0 {name=RDP L=7.9 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 130 -230 0 0 {name=l901 lab=vss}
T {525 ohm, 5.73 x 7.9 um, sets the X node near 1.3 V, so the
second tail keeps 50 mV over Vdsat at ss_hot 1.71 V} 165 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} -150 -230 0 1 {name=RDN L=7.9 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -130 -230 0 1 {name=l902 lab=vss}
T {525 ohm} -165 -195 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 730 0 0 0 {name=M3 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 850 0 0 1 {name=l4 lab=vss}
T {transimpedance pair, lvt for headroom at ss_hot} 740 35 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1070 0 0 1 {name=M4 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 950 0 0 0 {name=l5 lab=vss}
T {matched to M3} 1060 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 150 0 0 {name=MT2 L=0.5 W=160 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 150 0 1 {name=l6 lab=vss}
T {80 mirror units, 2 mA} 830 160 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 670 -60 0 1 {name=RFP1 L=11.85 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 690 -60 0 0 {name=l903 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 -60 0 0 {name=RFP2 L=11.85 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 580 -60 0 1 {name=l904 lab=vss}
T {1.5 kohm feedback, sets gain and damping;
two 11.85 um segments, as drawn} 575 -20 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1130 -60 0 0 {name=RFN1 L=11.85 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1110 -60 0 1 {name=l905 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 -60 0 1 {name=RFN2 L=11.85 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 -60 0 0 {name=l906 lab=vss}
T {1.5 kohm feedback} 1225 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 750 -230 0 1 {name=RLP L=5.72 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 770 -230 0 0 {name=l907 lab=vss}
T {400 ohm load, 5.72 um} 735 -195 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1050 -230 0 0 {name=RLN L=5.72 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1030 -230 0 1 {name=l908 lab=vss}
T {400 ohm load} 1065 -195 0 0 0.2 0.2 {}
C {lab_wire.sym} -80 70 0 0 {name=l7 lab=s1}
C {lab_wire.sym} 0 -140 0 0 {name=l8 lab=xn}
C {lab_wire.sym} 270 -90 0 0 {name=l9 lab=xp}
C {lab_wire.sym} 820 70 0 0 {name=l10 lab=s2}
C {lab_pin.sym} 840 150 0 0 {name=l11 lab=vbn}
T {All loads are res_high_po, 5.73 um wide: its mismatch (2.06 %um body, 6.3 %um head) gives
0.56 % between the two 525 ohm loads, against 2.0 % for the 2 x 21 um res_generic_po before.
Load mismatch makes an offset of (dR/R)(I/gm), and I/gm grows with temperature, so it set
most of the trimmed offset's drift. The kit's model carries the body capacitance.} -420 -420 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=vbn}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=inp}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=inn}
C {opin.sym} -600 -300 0 0 {name=p6 lab=outp}
C {opin.sym} -600 -280 0 0 {name=p7 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=xn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=s1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {transconductor, gm 14 mS at 1 mA} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 0 0 0 {name=M2 L=0.15 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=xp}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=s1}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
T {matched to M1} 420 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MT1 L=0.5 W=160 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=s1}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {80 mirror units, 2 mA} 780 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1080 0 0 0 {name=RDP W=2 L=24 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1080 30 0 1 {name=l14 lab=xp}
T {600 ohm, sets the X node near 1.25 V} 1140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 200 0 0 {name=RDN W=2 L=24 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 0 230 0 1 {name=l16 lab=xn}
T {600 ohm} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 200 0 0 {name=M3 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 170 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 340 200 0 0 {name=l18 lab=xn}
C {lab_pin.sym} 380 230 0 1 {name=l19 lab=s2}
C {lab_pin.sym} 380 200 0 1 {name=l20 lab=vss}
T {transimpedance pair, lvt for headroom at ss_hot} 420 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 200 0 0 {name=M4 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 700 200 0 0 {name=l22 lab=xp}
C {lab_pin.sym} 740 230 0 1 {name=l23 lab=s2}
C {lab_pin.sym} 740 200 0 1 {name=l24 lab=vss}
T {matched to M3} 780 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 200 0 0 {name=MT2 L=0.5 W=160 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 170 0 1 {name=l25 lab=s2}
C {lab_pin.sym} 1060 200 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 1100 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1100 200 0 1 {name=l28 lab=vss}
T {80 mirror units, 2 mA} 1140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 400 0 0 {name=RFP W=2 L=60 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 0 430 0 1 {name=l30 lab=xn}
T {1.5 kohm feedback, sets gain and damping} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 360 400 0 0 {name=RFN W=2 L=60 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 370 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 360 430 0 1 {name=l32 lab=xp}
T {1.5 kohm feedback} 420 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 720 400 0 0 {name=RLP W=2 L=16 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 370 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 720 430 0 1 {name=l34 lab=outp}
T {400 ohm load} 780 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1080 400 0 0 {name=RLN W=2 L=16 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 370 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1080 430 0 1 {name=l36 lab=outn}
T {400 ohm load} 1140 440 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 210 350 210 {lab=inn}
N 350 0 190 0 {lab=inn}
N 350 210 350 0 {lab=inn}
N -400 0 -190 0 {lab=inp}
N -150 -180 -150 -150 {lab=outn}
N -150 -150 -150 -30 {lab=outn}
N -150 -150 480 -150 {lab=outn}
N 480 -150 680 -150 {lab=outn}
N 150 -180 150 -70 {lab=outp}
N 150 -70 150 -30 {lab=outp}
N 150 -70 560 -70 {lab=outp}
N 560 -70 680 -70 {lab=outp}
N -150 30 -150 70 {lab=s}
N -150 70 0 70 {lab=s}
N 0 70 0 120 {lab=s}
N 0 70 150 70 {lab=s}
N 150 70 150 30 {lab=s}
N 150 70 250 70 {lab=s}
N 0 180 0 240 {lab=t}
N -400 270 -40 270 {lab=vbn}
N -840 150 -760 150 {lab=vcas}
N -760 150 -700 150 {lab=vcas}
N -760 240 -760 150 {lab=vcas}
N -740 240 -760 240 {lab=vcas}
N -700 30 -700 150 {lab=vcas}
N -700 150 -700 210 {lab=vcas}
N -700 150 -40 150 {lab=vcas}
N -1000 -300 -700 -300 {lab=vdd}
N -700 -300 -150 -300 {lab=vdd}
N -700 -30 -700 -300 {lab=vdd}
N -150 -300 150 -300 {lab=vdd}
N -150 -240 -150 -300 {lab=vdd}
N 150 -240 150 -300 {lab=vdd}
N -1000 380 -840 380 {lab=vss}
N -840 210 -840 380 {lab=vss}
N -840 380 -700 380 {lab=vss}
N -700 240 -600 240 {lab=vss}
N -700 270 -700 380 {lab=vss}
N -700 380 0 380 {lab=vss}
N -150 0 -50 0 {lab=vss}
N 0 150 100 150 {lab=vss}
N 0 270 100 270 {lab=vss}
N 0 300 0 380 {lab=vss}
N 0 380 250 380 {lab=vss}
N 150 0 50 0 {lab=vss}
N 250 130 250 380 {lab=vss}
N 250 380 480 380 {lab=vss}
N 480 -90 480 380 {lab=vss}
N 480 380 560 380 {lab=vss}
N 560 -10 560 380 {lab=vss}
C {iopin.sym} -1000 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1000 380 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 270 0 0 {name=p3 lab=vbn}
C {ipin.sym} -400 0 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 210 0 0 {name=p5 lab=inn}
C {opin.sym} 680 -70 0 0 {name=p6 lab=outp}
C {opin.sym} 680 -150 0 0 {name=p7 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -170 0 0 0 {name=M1 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -50 0 0 1 {name=l1 lab=vss}
T {switches fully on the limited CH2 output} -160 35 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 170 0 0 1 {name=M2 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 50 0 0 0 {name=l2 lab=vss}
T {matched to M1} 160 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 150 0 0 {name=MC L=0.15 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 150 0 1 {name=l3 lab=vss}
T {cascode, holds the tail copy within 1%} -50 160 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 270 0 0 {name=MT L=0.5 W=160 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 270 0 1 {name=l4 lab=vss}
T {80 mirror units, about 1.86 mA} -50 280 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} -700 0 0 0 {name=RB W=1 L=400 model=res_generic_po spiceprefix=X mult=1}
T {about 25 uA into the cascode diode} -685 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -720 240 0 0 {name=MB L=1.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -600 240 0 1 {name=l5 lab=vss}
T {cascode gate near 1.2 V, tail Vds above 0.2 V at ss_cold} -690 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -840 180 0 1 {name=CB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {cascode gate decoupling} -855 225 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 150 -210 0 0 {name=RLP W=4 L=8 model=res_generic_po spiceprefix=X mult=1}
T {99 ohm: 2 I R is 390 mVpp at tt, 500 mVpp at ss_hot} 165 -178 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} -150 -210 0 1 {name=RLN W=4 L=8 model=res_generic_po spiceprefix=X mult=1}
T {99 ohm, no peaking} -165 -178 0 1 0.2 0.2 {}
C {capa.sym} 560 -40 0 0 {name=COP m=1 value=10f}
T {wire estimate, route to the pad and latch} 575 0 0 0 0.2 0.2 {}
C {capa.sym} 480 -120 0 0 {name=CON m=1 value=10f}
T {wire estimate} 495 -100 0 0 0.2 0.2 {}
C {capa.sym} 250 100 0 0 {name=CS m=1 value=5f}
T {wire estimate} 265 118 0 0 0.2 0.2 {}
C {lab_wire.sym} -250 150 0 0 {name=l6 lab=vcas}
C {lab_wire.sym} -80 70 0 0 {name=l7 lab=s}
C {lab_wire.sym} 0 195 0 1 {name=l8 lab=t}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=iref}
C {opin.sym} -400 -110 0 0 {name=p4 lab=vbn}
T {vdd is not used inside, it keeps the common port order} -400 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mref L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {4 fingers of 2/0.5: 100 uA reference, 25 uA per finger} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 -200 0 0 {name=Rfilter W=1 L=20 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 1 {name=l5 lab=iref}
C {lab_pin.sym} 0 -170 0 1 {name=l6 lab=vbn}
T {about 1 kohm, with Cdecouple filters noise arriving on the iref pin} 90 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -200 0 0 {name=Cdecouple model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -230 0 1 {name=l7 lab=vbn}
C {lab_pin.sym} 400 -170 0 1 {name=l8 lab=vss}
T {30 x 30: about 1.9 pF, holds vbn against tail drain kicks} 490 -210 0 0 0.2 0.2 {}
C {capa.sym} 400 0 0 0 {name=Cwire m=1 value=10f}
C {lab_pin.sym} 400 -30 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 400 30 0 1 {name=l10 lab=vss}
T {wire estimate} 450 10 0 0 0.2 0.2 {}

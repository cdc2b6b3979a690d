v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -320 -150 0 -150 {lab=iref}
N -60 -60 0 -60 {lab=iref}
N -60 0 -60 -60 {lab=iref}
N -40 0 -60 0 {lab=iref}
N 0 -150 0 -60 {lab=iref}
N 0 -150 150 -150 {lab=iref}
N 0 -60 0 -30 {lab=iref}
N 150 -150 150 -130 {lab=iref}
N 150 -70 150 -20 {lab=vbn}
N 150 -20 220 -20 {lab=vbn}
N 220 -20 380 -20 {lab=vbn}
N 380 -20 560 -20 {lab=vbn}
N -320 150 0 150 {lab=vss}
N 0 0 100 0 {lab=vss}
N 0 30 0 150 {lab=vss}
N 0 150 220 150 {lab=vss}
N 220 40 220 150 {lab=vss}
N 220 150 380 150 {lab=vss}
N 380 40 380 150 {lab=vss}
C {iopin.sym} -320 -260 0 1 {name=p1 lab=vdd}
C {iopin.sym} -320 150 0 1 {name=p2 lab=vss}
C {ipin.sym} -320 -150 0 0 {name=p3 lab=iref}
C {opin.sym} 560 -20 0 0 {name=p4 lab=vbn}
T {vdd is not used inside, it keeps the common port order} -300 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 0 0 0 {name=Mref L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 0 0 1 {name=l1 lab=vss}
T {4 fingers of 2/0.5: 100 uA reference, 25 uA per finger} -10 45 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 150 -100 0 0 {name=Rfilter W=1 L=20 model=res_generic_po spiceprefix=X mult=1}
T {about 1 kohm, with Cdecouple filters noise arriving on the iref pin} 20 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 10 0 0 {name=Cdecouple model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {30 x 30: about 1.9 pF, holds vbn against tail drain kicks} 395 55 0 0 0.2 0.2 {}
C {capa.sym} 220 10 0 0 {name=Cwire m=1 value=10f}
T {wire estimate} 235 55 0 0 0.2 0.2 {}

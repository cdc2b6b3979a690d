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
C {dasla_ch.sym} 0 0 0 0 {name=XCH1}
C {lab_pin.sym} 0 -80 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 80 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -40 80 0 0 {name=l3 lab=vbn}
C {lab_pin.sym} -80 -20 0 0 {name=l4 lab=inp}
C {lab_pin.sym} -80 20 0 0 {name=l5 lab=inn}
C {lab_pin.sym} 80 -20 0 1 {name=l6 lab=midp}
C {lab_pin.sym} 80 20 0 1 {name=l7 lab=midn}
T {first Cherry-Hooper stage} 60 40 0 0 0.2 0.2 {}
C {dasla_ch.sym} 360 0 0 0 {name=XCH2}
C {lab_pin.sym} 360 -80 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 360 80 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 320 80 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 280 -20 0 0 {name=l11 lab=midp}
C {lab_pin.sym} 280 20 0 0 {name=l12 lab=midn}
C {lab_pin.sym} 440 -20 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 440 20 0 1 {name=l14 lab=outn}
T {second Cherry-Hooper stage} 420 40 0 0 0.2 0.2 {}

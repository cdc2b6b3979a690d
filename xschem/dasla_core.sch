v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 20 -80 20 {lab=inn}
N -300 -20 -80 -20 {lab=inp}
N 80 20 280 20 {lab=midn}
N 80 -20 280 -20 {lab=midp}
N 440 20 660 20 {lab=outn}
N 440 -20 660 -20 {lab=outp}
N -300 120 -40 120 {lab=vbn}
N -40 80 -40 120 {lab=vbn}
N -40 120 320 120 {lab=vbn}
N 320 80 320 120 {lab=vbn}
N -300 -160 0 -160 {lab=vdd}
N 0 -160 360 -160 {lab=vdd}
N 0 -80 0 -160 {lab=vdd}
N 360 -80 360 -160 {lab=vdd}
N -300 170 0 170 {lab=vss}
N 0 80 0 170 {lab=vss}
N 0 170 360 170 {lab=vss}
N 360 80 360 170 {lab=vss}
N 20 80 20 100 {lab=ch1_s1}
N 40 80 40 100 {lab=ch1_s2}
N 380 80 380 100 {lab=ch2_s1}
N 400 80 400 100 {lab=ch2_s2}
C {iopin.sym} -300 -160 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 170 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 120 0 0 {name=p3 lab=vbn}
C {ipin.sym} -300 -20 0 0 {name=p4 lab=inp}
C {ipin.sym} -300 20 0 0 {name=p5 lab=inn}
C {opin.sym} 660 -20 0 0 {name=p6 lab=outp}
C {opin.sym} 660 20 0 0 {name=p7 lab=outn}
C {dasla_ch.sym} 0 0 0 0 {name=XCH1}
T {first Cherry-Hooper stage} 10 -130 0 0 0.2 0.2 {}
C {dasla_ch.sym} 360 0 0 0 {name=XCH2}
T {second Cherry-Hooper stage} 370 -130 0 0 0.2 0.2 {}
N 200 -20 200 -60 {lab=midp}
N 240 20 240 60 {lab=midn}
C {opin.sym} 200 -60 3 0 {name=p8 lab=midp}
C {opin.sym} 240 60 1 0 {name=p9 lab=midn}
C {lab_pin.sym} 20 100 3 0 {name=l3 lab=ch1_s1}
C {lab_pin.sym} 40 100 3 0 {name=l4 lab=ch1_s2}
C {lab_pin.sym} 380 100 3 0 {name=l5 lab=ch2_s1}
C {lab_pin.sym} 400 100 3 0 {name=l6 lab=ch2_s2}
T {tail sources, named for the headroom bench} 60 135 0 0 0.2 0.2 {}

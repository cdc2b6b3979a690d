v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -900 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} -1350 -900 0 1 {name=l1 lab=vdd}
C {iopin.sym} -1400 -860 0 1 {name=p2 lab=vss}
C {lab_pin.sym} -1350 -860 0 1 {name=l2 lab=vss}
C {opin.sym} -1400 -820 0 0 {name=p3 lab=vsw}
C {lab_pin.sym} -1350 -820 0 1 {name=l3 lab=vsw}
C {opin.sym} -1400 -780 0 0 {name=p4 lab=tap_hi}
C {lab_pin.sym} -1350 -780 0 1 {name=l4 lab=tap_hi}
C {opin.sym} -1400 -740 0 0 {name=p5 lab=tap_lo}
C {lab_pin.sym} -1350 -740 0 1 {name=l5 lab=tap_lo}
C {opin.sym} -1400 -700 0 0 {name=p6 lab=vpg}
C {lab_pin.sym} -1350 -700 0 1 {name=l200 lab=vpg}
T {vpg, the mirror gate line, also biases the copy of I_ref in dasla_los} -1400 -680 0 0 0.2 0.2 {}
T {Banba bandgap: I_ref = V_BE / R1 + V_T ln 8 / R2, about 6 uA a branch at tt} -1400 -1000 0 0 0.2 0.2 {}
T {vsw = vdd - V_sw and tap_hi - tap_lo are copies of I_ref in res_high_po, so each is a resistor ratio times a flat voltage} -1400 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1000 -800 0 0 {name=RDA W=1.41 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -1000 -830 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -1000 -770 0 0 {name=l7 lab=sa}
C {lab_pin.sym} -1020 -800 0 1 {name=l8 lab=vss}
T {res_high_po 1.41 x 220, about 0.3 V: the resistors, not the pfets, set the copies} -985 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1020 -650 0 0 {name=MPA L=4 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1000 -680 0 0 {name=l9 lab=sa}
C {lab_pin.sym} -1000 -620 0 0 {name=l10 lab=va}
C {lab_pin.sym} -1040 -650 0 1 {name=l11 lab=vpg}
C {lab_pin.sym} -1000 -650 0 0 {name=l12 lab=vdd}
T {64/4 lvt, 8 fingers, 1x pnp branch: the gate area of 32/8 at half its Vdsat, for the tap copy at ff_hot, 1.71 V} -980 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -740 -800 0 0 {name=RDB W=1.41 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -740 -830 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -740 -770 0 0 {name=l14 lab=sb}
C {lab_pin.sym} -760 -800 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -760 -650 0 0 {name=MPB L=4 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -740 -680 0 0 {name=l16 lab=sb}
C {lab_pin.sym} -740 -620 0 0 {name=l17 lab=vb}
C {lab_pin.sym} -780 -650 0 1 {name=l18 lab=vpg}
C {lab_pin.sym} -740 -650 0 0 {name=l19 lab=vdd}
T {8x pnp branch} -720 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -480 -800 0 0 {name=RDS W=1.41 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -480 -830 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} -480 -770 0 0 {name=l21 lab=ss}
C {lab_pin.sym} -500 -800 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -650 0 0 {name=MPS L=4 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 -680 0 0 {name=l23 lab=ss}
C {lab_pin.sym} -480 -620 0 0 {name=l24 lab=nsd}
C {lab_pin.sym} -520 -650 0 1 {name=l25 lab=vpg}
C {lab_pin.sym} -480 -650 0 0 {name=l26 lab=vdd}
T {copy for vsw} -460 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -220 -800 0 0 {name=RDT W=1.41 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -220 -830 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} -220 -770 0 0 {name=l28 lab=st}
C {lab_pin.sym} -240 -800 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -240 -650 0 0 {name=MPT L=4 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -220 -680 0 0 {name=l30 lab=st}
C {lab_pin.sym} -220 -620 0 0 {name=l31 lab=tap_hi}
C {lab_pin.sym} -260 -650 0 1 {name=l32 lab=vpg}
C {lab_pin.sym} -220 -650 0 0 {name=l33 lab=vdd}
T {copy for the taps} -200 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 40 -800 0 0 {name=RDX W=1.41 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 40 -830 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 40 -770 0 0 {name=l35 lab=sx}
C {lab_pin.sym} 20 -800 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20 -650 0 0 {name=MPX L=4 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 40 -680 0 0 {name=l37 lab=sx}
C {lab_pin.sym} 40 -620 0 0 {name=l38 lab=ntd}
C {lab_pin.sym} 0 -650 0 1 {name=l39 lab=vpg}
C {lab_pin.sym} 40 -650 0 0 {name=l40 lab=vdd}
T {copy for the amplifier tail} 60 -610 0 0 0.2 0.2 {}
T {lvt: vpg stays 0.2 V above the amplifier's tail node at ss_cold, 1.71 V} -1000 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} -1000 -400 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} -980 -430 0 0 {name=l41 lab=va}
C {lab_pin.sym} -1020 -400 0 1 {name=l42 lab=vss}
C {lab_pin.sym} -980 -370 0 0 {name=l43 lab=vss}
T {1x} -960 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} -700 -400 0 0 {name=Q2_0 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} -680 -430 0 0 {name=l44 lab=eb}
C {lab_pin.sym} -720 -400 0 1 {name=l45 lab=vss}
C {lab_pin.sym} -680 -370 0 0 {name=l46 lab=vss}
T {8x, eight instances} -660 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} -580 -400 0 0 {name=Q2_1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} -560 -430 0 0 {name=l47 lab=eb}
C {lab_pin.sym} -600 -400 0 1 {name=l48 lab=vss}
C {lab_pin.sym} -560 -370 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} -460 -400 0 0 {name=Q2_2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} -440 -430 0 0 {name=l50 lab=eb}
C {lab_pin.sym} -480 -400 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -440 -370 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} -340 -400 0 0 {name=Q2_3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} -320 -430 0 0 {name=l53 lab=eb}
C {lab_pin.sym} -360 -400 0 1 {name=l54 lab=vss}
C {lab_pin.sym} -320 -370 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} -220 -400 0 0 {name=Q2_4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -430 0 0 {name=l56 lab=eb}
C {lab_pin.sym} -240 -400 0 1 {name=l57 lab=vss}
C {lab_pin.sym} -200 -370 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} -100 -400 0 0 {name=Q2_5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} -80 -430 0 0 {name=l59 lab=eb}
C {lab_pin.sym} -120 -400 0 1 {name=l60 lab=vss}
C {lab_pin.sym} -80 -370 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 20 -400 0 0 {name=Q2_6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 40 -430 0 0 {name=l62 lab=eb}
C {lab_pin.sym} 0 -400 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 40 -370 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 140 -400 0 0 {name=Q2_7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -430 0 0 {name=l65 lab=eb}
C {lab_pin.sym} 120 -400 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 160 -370 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -860 -300 0 0 {name=R1A W=0.69 L=467 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -860 -330 0 0 {name=l68 lab=va}
C {lab_pin.sym} -860 -270 0 0 {name=l69 lab=vss}
C {lab_pin.sym} -880 -300 0 1 {name=l70 lab=vss}
T {R1, 0.69 x 467: V_BE / R1 is about half of I_ref} -845 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -560 -300 0 0 {name=R1B W=0.69 L=467 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -560 -330 0 0 {name=l71 lab=vb}
C {lab_pin.sym} -560 -270 0 0 {name=l72 lab=vss}
C {lab_pin.sym} -580 -300 0 1 {name=l73 lab=vss}
T {matched to R1A} -545 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 -300 0 0 {name=R2 W=2.85 L=194 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 -330 0 0 {name=l74 lab=vb}
C {lab_pin.sym} -300 -270 0 0 {name=l75 lab=eb}
C {lab_pin.sym} -320 -300 0 1 {name=l76 lab=vss}
T {R2, 2.85 x 194: flattest vsw over -40 to 85 C; wide, since its match scales the PTAT half} -285 -310 0 0 0.2 0.2 {}
C {capa.sym} -100 -300 0 0 {name=CWA m=1 value=5f}
C {lab_pin.sym} -100 -330 0 0 {name=l77 lab=va}
C {lab_pin.sym} -100 -270 0 0 {name=l78 lab=vss}
T {wire estimate} -85 -310 0 0 0.2 0.2 {}
C {capa.sym} 0 -300 0 0 {name=CWB m=1 value=5f}
C {lab_pin.sym} 0 -330 0 0 {name=l79 lab=vb}
C {lab_pin.sym} 0 -270 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -400 0 0 {name=MIA L=8 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l81 lab=vpg}
C {lab_pin.sym} 320 -370 0 0 {name=l82 lab=at}
C {lab_pin.sym} 280 -400 0 1 {name=l83 lab=va}
C {lab_pin.sym} 320 -400 0 0 {name=l84 lab=vss}
T {80/8 lvt pair: its offset moves vsw by 0.9% a mV, and lvt keeps the tail saturated at ss_hot} 340 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -400 0 0 {name=MIB L=8 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l85 lab=ad}
C {lab_pin.sym} 620 -370 0 0 {name=l86 lab=at}
C {lab_pin.sym} 580 -400 0 1 {name=l87 lab=vb}
C {lab_pin.sym} 620 -400 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -650 0 0 {name=MLO L=8 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -680 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 320 -620 0 0 {name=l90 lab=vpg}
C {lab_pin.sym} 280 -650 0 1 {name=l91 lab=ad}
C {lab_pin.sym} 320 -650 0 0 {name=l92 lab=vdd}
T {3/8 lvt loads: ad sits near vpg, so the pair's drains match} 340 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -650 0 0 {name=MLD L=8 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -680 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 620 -620 0 0 {name=l94 lab=ad}
C {lab_pin.sym} 580 -650 0 1 {name=l95 lab=ad}
C {lab_pin.sym} 620 -650 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 450 -200 0 0 {name=MNT L=8 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -230 0 0 {name=l97 lab=at}
C {lab_pin.sym} 470 -170 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 430 -200 0 1 {name=l99 lab=ntd}
C {lab_pin.sym} 470 -200 0 0 {name=l100 lab=vss}
T {tail, about 6 uA, 64/8 so that its Vdsat fits under the pair at ss_hot, 1.71 V} 490 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 -200 0 0 {name=MTD L=8 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -230 0 0 {name=l101 lab=ntd}
C {lab_pin.sym} 770 -170 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 730 -200 0 1 {name=l103 lab=ntd}
C {lab_pin.sym} 770 -200 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -650 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -680 0 0 {name=l105 lab=vpg}
C {lab_pin.sym} 900 -620 0 0 {name=l106 lab=vdd}
T {about 1.8 pF: the dominant pole, held to vdd as the pfet gates are} 915 -660 0 0 0.2 0.2 {}
T {V_B above V_A lowers ad and raises vpg, so I_ref falls: the loop through R2 is the negative one} 300 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MNSD L=8 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l107 lab=nsd}
C {lab_pin.sym} 1220 -370 0 0 {name=l108 lab=dsd}
C {lab_pin.sym} 1180 -400 0 1 {name=l109 lab=nsd}
C {lab_pin.sym} 1220 -400 0 0 {name=l110 lab=vss}
T {16/8 with 0.3 V of degeneration} 1240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -400 0 0 {name=MNS L=8 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l111 lab=vsw}
C {lab_pin.sym} 1520 -370 0 0 {name=l112 lab=dss}
C {lab_pin.sym} 1480 -400 0 1 {name=l113 lab=nsd}
C {lab_pin.sym} 1520 -400 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1220 -250 0 0 {name=RND W=1.41 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 -280 0 0 {name=l115 lab=dsd}
C {lab_pin.sym} 1220 -220 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 1200 -250 0 1 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1520 -250 0 0 {name=RNS W=1.41 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1520 -280 0 0 {name=l118 lab=dss}
C {lab_pin.sym} 1520 -220 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1500 -250 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1520 -650 0 0 {name=RSW W=2.85 L=294 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1520 -680 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1520 -620 0 0 {name=l122 lab=vsw}
C {lab_pin.sym} 1500 -650 0 1 {name=l123 lab=vss}
T {RSW, 2.85 x 294: V_SW about 190 mV, 2 V_sw the settled level} 1535 -660 0 0 0.2 0.2 {}
C {capa.sym} 1700 -400 0 0 {name=CWS m=1 value=10f}
C {lab_pin.sym} 1700 -430 0 0 {name=l124 lab=vsw}
C {lab_pin.sym} 1700 -370 0 0 {name=l125 lab=vss}
T {wire estimate, to dasla_swing} 1715 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -650 0 0 {name=RM W=0.69 L=26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -680 0 0 {name=l126 lab=tap_hi}
C {lab_pin.sym} 1900 -620 0 0 {name=l127 lab=tap_lo}
C {lab_pin.sym} 1880 -650 0 1 {name=l128 lab=vss}
T {72 mV between the taps} 1915 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -450 0 0 {name=RT W=0.69 L=412 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -480 0 0 {name=l129 lab=tap_lo}
C {lab_pin.sym} 1900 -420 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 1880 -450 0 1 {name=l131 lab=vss}
T {tap_lo about 1.09 V: the replica pair's level at 1.71 V, from ground} 1915 -460 0 0 0.2 0.2 {}
C {capa.sym} 2100 -650 0 0 {name=CWH m=1 value=10f}
C {lab_pin.sym} 2100 -680 0 0 {name=l132 lab=tap_hi}
C {lab_pin.sym} 2100 -620 0 0 {name=l133 lab=vss}
T {wire estimates, to dasla_dac} 2115 -660 0 0 0.2 0.2 {}
C {capa.sym} 2100 -450 0 0 {name=CWL m=1 value=10f}
C {lab_pin.sym} 2100 -480 0 0 {name=l134 lab=tap_lo}
C {lab_pin.sym} 2100 -420 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MSB L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 320 130 0 0 {name=l137 lab=sg}
C {lab_pin.sym} 280 100 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l139 lab=vdd}
T {weak source, 0.4 to 1.1 uA} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MSN L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l140 lab=sg}
C {lab_pin.sym} 320 280 0 0 {name=l141 lab=es}
C {lab_pin.sym} 280 250 0 1 {name=l142 lab=sg}
C {lab_pin.sym} 320 250 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 320 400 0 0 {name=QS model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 340 370 0 0 {name=l144 lab=es}
C {lab_pin.sym} 300 400 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 340 430 0 0 {name=l146 lab=vss}
T {sg = V_BE + V_GS} 360 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 100 0 0 {name=MSL L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 670 70 0 0 {name=l147 lab=sx}
C {lab_pin.sym} 670 130 0 0 {name=l148 lab=sk}
C {lab_pin.sym} 630 100 0 1 {name=l149 lab=vpg}
C {lab_pin.sym} 670 100 0 0 {name=l150 lab=vdd}
T {1/64 of MPX on its degeneration: no loop current, no pull-up on sk} 690 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 250 0 0 {name=MSS L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 220 0 0 {name=l151 lab=sk}
C {lab_pin.sym} 670 280 0 0 {name=l152 lab=va}
C {lab_pin.sym} 630 250 0 1 {name=l153 lab=sg}
C {lab_pin.sym} 670 250 0 0 {name=l154 lab=vss}
T {0.42/8 against 4/1: passes MSL's current into va, and turns off as va nears V_BE of QS} 690 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 100 0 0 {name=MIP L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 70 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 970 130 0 0 {name=l156 lab=sn}
C {lab_pin.sym} 930 100 0 1 {name=l157 lab=sk}
C {lab_pin.sym} 970 100 0 0 {name=l158 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 950 250 0 0 {name=MIN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 220 0 0 {name=l159 lab=sn}
C {lab_pin.sym} 970 280 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 930 250 0 1 {name=l161 lab=sk}
C {lab_pin.sym} 970 250 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1250 250 0 0 {name=MSP L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 220 0 0 {name=l163 lab=vpg}
C {lab_pin.sym} 1270 280 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 1230 250 0 1 {name=l165 lab=sn}
C {lab_pin.sym} 1270 250 0 0 {name=l166 lab=vss}
T {pulls vpg down while MSS sinks all that MSL carries, then sees 0 V on its gate} 1290 290 0 0 0.2 0.2 {}
T {Start-up: the pnps carry no current below about 0.68 V and va, vb then differ by under 1 mV, so the} 300 520 0 0 0.2 0.2 {}
T {amplifier cannot start the loop. With no current in the mirror MSL is off and MSP pulls the mirror on, and MSS's current} 300 550 0 0 0.2 0.2 {}
T {into va keeps va above vb until va nears the V_BE-derived level. Settled, MSP is off and MSS carries a few nA.} 300 580 0 0 0.2 0.2 {}

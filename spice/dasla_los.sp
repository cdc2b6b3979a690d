* SPREAD BUDGET
* The target at the pins is an assert level of 4.7 mVpp and a deassert level of 7 mVpp at tt,
* with about +/-0.7 dB left by the tracking over the corners and +/-0.8 dB of detector and
* replica mismatch at 3 sigma. The threshold is the replica's output, a flat step from the
* reference through copies of the input pair and of CH1's transconductor at their current per
* square, so it follows gm and I R as the gain from the pins to mid does. The tap buffer's
* gm R is left out of the replica: with it the threshold over-tracked by 2.7 dB at ss_cold.
* The step's ratio, six units over four (3.5 dB), is wider than the 2 to 6 dB window's middle
* because the replica compresses the larger drive more at ss_cold, where seven units over five
* (2.9 dB) left 1.6 dB of hysteresis.
* Mismatch, 1 sigma, as a share of the threshold (A_VT about 4.2 mV um per device):
*   replica input pair, 7.2/2 lvt: 1.56 mV against a 21 mV drive            7.4%
*   replica CH1 transconductor, 6.6/2 lvt: 1.62 mV against about 20 mV      8%
*   rectifier pairs, 8/1 lvt: 1.5 mV of common-mode Vt difference, times
*   2/tanh(x) with x about 0.9 at the gates, against 65 mV                    6.5%
*   mirrors in strong inversion, reference copy and step string              about 1.5%
*   sum                                                                      about 13%, 1.1 dB
* That is about three times the budget; the 20-draw rows show it (13% at tt, 18% at ff_hot).

.subckt dasla_los vdd vss vbn cal_short inp inn los vpg

* TAP BUFFER
XMAP an inp as vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 ; 4/0.15, about 7 fF on each side of mid with Miller
XMAN ap inn as vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XMAT as vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=7.4 nf=4 ad=1.073 as=1.61 pd=8.56 ps=12.84 nrd=0.03919 nrs=0.03919 sa=0 sb=0 sd=0 ; 3.7 tail units, 100 uA
XRAP ap vdd vss sky130_fd_pr__res_high_po W=1.41 L=16.4 ; 4 kohm, narrow so that its body adds little to ap
XRAN an vdd vss sky130_fd_pr__res_high_po W=1.41 L=16.4
Cwire_ap ap vss 5f
Cwire_an an vss 5f

* AC COUPLING AND HOLD
* 1 pF and 600 kohm give 600 ns, at least 300 ns at every corner, so the TIA's offset and the
* trimmed residual never reach the rectifier. cal_short holds the coupled nodes at their bias.
XCCP ap cp sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
XCCN an cn sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
XRBP cp vb vss sky130_fd_pr__res_high_po W=0.35 L=660
XRBN cn vb vss sky130_fd_pr__res_high_po W=0.35 L=660
XMHP cp csb vb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
XMHN cn csb vb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0

* STEP FROM THE REFERENCE
XMPR top vpg sr vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.004531 nrs=0.004531 sa=0 sb=0 sd=0 ; a copy of dasla_ref's mirror, I_ref about 6 uA
XRDR sr vdd vss sky130_fd_pr__res_high_po W=1.41 L=220 ; the same 0.3 V degeneration as the copies in dasla_ref
XRS1 top st1 vss sky130_fd_pr__res_high_po W=1.41 L=2.9 ; unit of the step, 5.3 mV
XRS2 st1 st2 vss sky130_fd_pr__res_high_po W=1.41 L=2.9
XRS3 st2 st3 vss sky130_fd_pr__res_high_po W=1.41 L=2.9
XRS4 st3 st4 vss sky130_fd_pr__res_high_po W=1.41 L=2.9
XRS5 st4 st5 vss sky130_fd_pr__res_high_po W=1.41 L=2.9
XRS6 st5 st6 vss sky130_fd_pr__res_high_po W=1.41 L=2.9
XRSB st6 vss vss sky130_fd_pr__res_high_po W=0.69 L=420 ; sets the replica's input common mode near 1.15 V
* Assert threshold on four units while LOS is low, deassert on six while it is high.
* Transmission gates, so that drive is held at every level of LOS, the middle of a transition
* included: with PMOS switches alone drive floated when both were near off, and the chain's
* operating point at ff_cold then failed every gmin and source step.
XMSS st4 los drive vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSSN st4 losb drive vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSB st6 losb drive vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMSBN st6 los drive vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* GAIN REPLICA, INPUT PAIR
* The input pair's current per square, at L = 2 for matching; loads of the chain's resistor kind.
XMR1P r1n top r1s vss sky130_fd_pr__nfet_01v8_lvt L=2 W=7.2 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56 nrd=0.04028 nrs=0.04028 sa=0 sb=0 sd=0
XMR1N r1p drive r1s vss sky130_fd_pr__nfet_01v8_lvt L=2 W=7.2 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56 nrd=0.04028 nrs=0.04028 sa=0 sb=0 sd=0
XMR1T r1s vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XR1P r1p r1c vss sky130_fd_pr__res_high_po_5p73 L=110
XR1N r1n r1c vss sky130_fd_pr__res_high_po_5p73 L=110
XR1C r1c vdd vss sky130_fd_pr__res_high_po_5p73 L=240 ; shared, puts the outputs near the x1 common mode

* GAIN REPLICA, CH1 TRANSCONDUCTOR
XMR2P r2n r1p r2s vss sky130_fd_pr__nfet_01v8_lvt L=2 W=6.6 nf=2 ad=0.957 as=1.914 pd=7.18 ps=14.36 nrd=0.04394 nrs=0.04394 sa=0 sb=0 sd=0
XMR2N r2p r1n r2s vss sky130_fd_pr__nfet_01v8_lvt L=2 W=6.6 nf=2 ad=0.957 as=1.914 pd=7.18 ps=14.36 nrd=0.04394 nrs=0.04394 sa=0 sb=0 sd=0
XMR2T r2s vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XR2P r2p r2c vss sky130_fd_pr__res_high_po_5p73 L=488 ; sets the threshold, with the drive held at 21 and 32 mV
XR2N r2n r2c vss sky130_fd_pr__res_high_po_5p73 L=488
XR2C r2c vdd vss sky130_fd_pr__res_high_po_5p73 L=169 ; shared, sets the rectifiers' common mode vb
XRMP r2p vb vss sky130_fd_pr__res_high_po W=0.35 L=400 ; vb, the midpoint of the threshold, biases the coupled nodes
XRMN r2n vb vss sky130_fd_pr__res_high_po W=0.35 L=400

* RECTIFIERS
* Four matched devices on one tail, in weak inversion: the coupled signal's pair takes more than
* half of the tail when its amplitude exceeds the replica's DC, so both see the same law.
XMSP da cp cs vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XMSN da cn cs vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XMTP db r2p cs vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XMTN db r2n cs vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XMWT cs vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 ; 20 uA

* FILTER AND CURRENT COMPARATOR
XMDA da da vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 ; strong inversion for mirror matching
XMDB db db vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XCFA da vdd sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 ; with the diode, 22 ns at tt and 25 ns at ss_cold, so a 1.5 dB step decides within 40 ns
XMOA sense da vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0
XMOB nd db vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XMND nd nd vss vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XMNO sense nd vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0
Cwire_sense sense vss 5f
Cwire_nd nd vss 5f

* OUTPUT LOGIC
* The first inverter with RF is a transimpedance stage, which holds sense near its trip point, so
* a small current difference decides in tens of ns instead of slewing a high-impedance node.
XMI1N t1 sense vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
XMI1P t1 sense vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
XRF sense t1 vss sky130_fd_pr__res_high_po W=0.35 L=330
XMI2N t2 t1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
XMI2P t2 t1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
XMI5N t3 t2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
XMI5P t3 t2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
XMI6N present t3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
XMI6P present t3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
XMI3N csb cal_short vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
XMI3P csb cal_short vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
* LOS is high while cal_short is high or while the signal is below the threshold.
XMNAN1 los present nm vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
XMNAN2 nm csb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
XMNAP1 los present vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
XMNAP2 los csb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
XMI4N losb los vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
XMI4P losb los vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
.ends dasla_los

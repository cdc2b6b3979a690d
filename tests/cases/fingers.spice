* Fingers of two matched devices, a dummy and a resistor, written as Magic's flat extraction is
.subckt pair vdd vss vbn inp inn op on
X0 vss vbn tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.5 ps=3.1 w=2 l=0.5
X1 tail vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.1 as=0.29 ps=2.29 w=2 l=0.5
X2 op inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X3 tail inp op vss sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X4 on inn tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X5 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X6 vdd op vss sky130_fd_pr__res_high_po_5p73 l=5.72
Cw0 op on 1.5e-15
.ends pair

* DASLA rate study, on-resistance and off capacitance of a pfet_01v8 load switch, W 10 um, ss_hot
* Run from build/rate/switch, beside a .spiceinit in the compatibility mode of signoff.
.include ../../hdr/ss_hot.sp

* ON, GATE AT 0, SOURCE AT 1.71 V
von_s on_s 0 1.71
von_d on_d 0 1.70
xon on_d 0 on_s on_s sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 nrd=0.029 nrs=0.029

* OFF, GATE AND SOURCE AT 1.71 V, DRAIN AT A LOAD'S LEVEL
voff_s off_s 0 1.71
voff_d off_d 0 dc 1.35 ac 1
xoff off_d off_s off_s off_s sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 nrd=0.029 nrs=0.029

.control
set num_threads=1
op
let on_ohm = 0.01 / i(von_d)
echo "on_ohm = $&on_ohm"
ac lin 1 2e9 2e9
let off_ff = imag(-i(voff_d)) / (2 * pi * 2e9) * 1e15
echo "off_ff = $&off_ff"
.endc
.end

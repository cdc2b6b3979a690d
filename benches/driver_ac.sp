* DASLA output driver alone, small-signal AC into the CDR input

* SUPPLY AND BIAS
* One tail finger and the cascode line's diode stand for the swing loop: 40 uA in a
* finger sets the 48-finger tail near the 1.9 mA that the loop gives at tt, and 40 uA in the
* diode sets vcas as dasla_swing does. V_sw is the reference's 190 mV.
vdd vdd 0 {vdd}
itail vdd vtail 40u
xunit vtail vtail 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
icas vdd vcas 40u
xdiode vcas vcas 0 0 sky130_fd_pr__nfet_01v8 L=1.5 W=1.92 nf=4 ad=0.278 as=0.418 pd=3.28 ps=4.92 nrd=0.151 nrs=0.151
vsw vsw 0 {vdd - 0.19}

* SOURCE
* CH2 drives the driver at about 0.45 V below the supply, through roughly 200 ohm a side.
vcm cm 0 {vdd - 0.45}
vdrive drive 0 dc 0 ac 1
esp sp cm drive 0 0.5
esn sn cm drive 0 -0.5
rsp sp inp 200
rsn sn inn 200

* LOAD
cop outp 0 50f
con outn 0 50f

xdut vdd 0 vtail vcas vsw inp inn outp outn rp dasla_driver

.control
save vdd inp inn outp outn rp
op
let replica_drop_mv = (v(vdd) - v(rp)) * 1000
echo "replica_drop_mv = $&replica_drop_mv"
ac dec 50 1e6 50e9
let driver = db(v(outp) - v(outn)) - db(v(inp) - v(inn))
meas ac gain find driver at=1e7
let drop = driver - gain
meas ac f3db when drop=-3 fall=1

* FIGURES
let bw_ghz = f3db / 1e9
echo "gain_db = $&gain"
echo "bw_ghz = $&bw_ghz"
.endc
.end

* DASLA input stage alone, small-signal AC from a 50 ohm source into the core's input

* SUPPLY AND TAIL BIAS
* The reference device matches the four 2/0.5 mirror units in dasla_bias at the 110 uA its
* degenerated mirror gives at tt, as in the core's bench, so the 110-unit tail carries 3 mA.
vdd vdd 0 {vdd}
iref vdd vbn 110u
xref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.036 nrs=0.036
vcal cal_short 0 0

* SOURCE
* A 50 ohm line a side at the input common mode, so the termination halves the drive.
vcm cm 0 {vicm}
vdrive drive 0 dc 0 ac 1
esp sp cm drive 0 0.5
esn sn cm drive 0 -0.5
rsp sp inp 50
rsn sn inn 50

* LOAD
* 100 fF a side stands for CH1's transconductor gate with its Miller part, the DAC's outputs
* and the route to the core. It is the 196.5 fF that node_caps gives on x1 less the 93 fF
* that the extracted stage puts on each of its own outputs (tt, 2 GHz), which the
* extraction now carries.
cop outp 0 100f
con outn 0 100f

xdut vdd 0 inp inn cal_short vbn outp outn dasla_input

.control
save inp inn outp outn
ac dec 50 1e6 30e9
let stage = db(v(outp) - v(outn)) - db(v(inp) - v(inn))
meas ac gain find stage at=1e7
let drop = stage - gain
meas ac f3db when drop=-3 fall=1

* FIGURES
let bw_ghz = f3db / 1e9
echo "gain_db = $&gain"
echo "bw_ghz = $&bw_ghz"
.endc
.end

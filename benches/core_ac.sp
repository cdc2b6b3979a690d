* DASLA gain core alone, small-signal AC into the driver's input capacitance

* SUPPLY AND TAIL BIAS
* The reference device matches the one in dasla_bias, four mirror units at 100 uA.
vdd vdd 0 {vdd}
iref vdd vbn 100u
xref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.036 nrs=0.036

* SOURCE
* dasla_input drives the core through its 250 ohm loads, about 0.25 V below the supply.
vcm cm 0 {vdd - 0.25}
vdrive drive 0 dc 0 ac 1
esp sp cm drive 0 0.5
esn sn cm drive 0 -0.5
rsp sp inp 250
rsn sn inn 250

* LOAD
* 55 fF per side is the driver's differential input capacitance, from an AC run of its schematic at tt.
cop outp 0 55f
con outn 0 55f

xdut vdd 0 vbn inp inn outp outn dasla_core

.control
save inp inn outp outn
ac dec 50 1e6 30e9
let core = db(v(outp) - v(outn)) - db(v(inp) - v(inn))
meas ac gain find core at=1e7
let drop = core - gain
meas ac f3db when drop=-3 fall=1

* FIGURES
let bw_ghz = f3db / 1e9
echo "gain_db = $&gain"
echo "bw_ghz = $&bw_ghz"
.endc
.end

* DASLA gain core alone, small-signal AC into the driver's input capacitance

* SUPPLY AND TAIL BIAS
* The reference device matches the four 2/0.5 mirror units in dasla_bias. Its degenerated mirror
* gives them about 110 uA at tt, so 110 uA is fed here, because 100 uA would set every tail 10% low.
* The mirror's spread over corners is not modelled.
vdd vdd 0 {vdd}
iref vdd vbn 110u
xref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.036 nrs=0.036

* SOURCE
* dasla_input drives the core through its 200 ohm loads at 1.5 mA a side, about 0.3 V below the supply.
vcm cm 0 {vdd - 0.3}
vdrive drive 0 dc 0 ac 1
esp sp cm drive 0 0.5
esn sn cm drive 0 -0.5
rsp sp inp 200
rsn sn inn 200

* LOAD
* 85 fF per side is the differential input capacitance of dasla_driver (W 60 nf 12 pair), from a
* plain ngspice AC run of its schematic netlist at 1 GHz, tt, 1.35 V common mode, 50 fF at its outputs.
cop outp 0 85f
con outn 0 85f

xdut vdd 0 vbn inp inn outp outn midp midn dasla_core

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

* DASLA loss of signal through 72 identical bits at 10 mVpp, from the calibrated state
.include $ROOT/spice/dasla.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/build/stim/prbs7_cid.sp

* SOURCE DRIVE
vac drive drive_pattern dc 0 ac 1
edrive drive_pattern 0 pattern 0 1

* CALIBRATED STATE
* Code 32 is where the link bench's search ends at tt. CAL_SHORT starts high, as
* at the end of a search, so the operating point has the detector's coupling
* held, and falls at 20 ns. The pins carry no signal until 30 ns.
vcode5 CODE5 0 {vdd}
vcode4 CODE4 0 0
vcode3 CODE3 0 0
vcode2 CODE2 0 0
vcode1 CODE1 0 0
vcode0 CODE0 0 0
vshort CAL_SHORT 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
vlatch LATCH_CLK 0 0

.control
* PIN AMPLITUDE
let pin_target = 10m
source $ROOT/benches/control/pin_ratio.ngs

* DATA, 72 ONES, DATA, 72 ZEROS, DATA
save LOS CAL_SHORT INP INN
tran 10p 392n 0 1n
let pins = v(INP) - v(INN)
meas tran pin_max max pins from=300n to=390n
meas tran pin_min min pins from=300n to=390n
let vin_pins_mvpp = (pin_max - pin_min) * 1000
let cid_ones_at_ns = cid_ones_from * 1e9
let cid_zeros_at_ns = cid_zeros_from * 1e9
echo "vin_pins_mvpp = $&vin_pins_mvpp"
echo "cid_ones_at_ns = $&cid_ones_at_ns"
echo "cid_zeros_at_ns = $&cid_zeros_at_ns"
wrdata los_cid.dat v(LOS) v(CAL_SHORT)
.endc
.end

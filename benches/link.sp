* DASLA start-up calibration, then PRBS7 at 10 mVpp
.include $ROOT/spice/dasla.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/logic_fixture.sp
.include $ROOT/build/stim/prbs7_link.sp

* SOURCE DRIVE
vac drive drive_pattern dc 0 ac 1
edrive drive_pattern 0 pattern 0 1

.control
* PIN AMPLITUDE
ac lin 1 1e6 1e6
let pin_ratio = mag(v(INP) - v(INN))
let pattern_gain = 10m / pin_ratio
alter edrive gain = $&pattern_gain
echo "pin_ratio = $&pin_ratio"

save OUTP OUTN INP INN CAL_DONE CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
tran 2p 1702n 0 5p
meas tran done_at when v(CAL_DONE)=0.9 rise=1
let pins = v(INP) - v(INN)
meas tran pin_max max pins from=1651n to=1702n
meas tran pin_min min pins from=1651n to=1702n
let vin_pins_mvpp = (pin_max - pin_min) * 1000
let cal_done_us = done_at * 1e6
echo "vin_pins_mvpp = $&vin_pins_mvpp"
echo "cal_done_us = $&cal_done_us"
let out = v(OUTP) - v(OUTN)
wrdata link.dat out
.endc
.end

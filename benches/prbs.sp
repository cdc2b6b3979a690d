* DASLA PRBS7 limiting at 2.5 Gb/s, code 32
.include $ROOT/spice/dasla.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/code32.sp
.include $ROOT/build/stim/prbs7_2x.sp

* SOURCE DRIVE
* vac only serves the pin-to-source AC below; edrive scales the normalised pattern.
vac drive drive_pattern dc 0 ac 1
edrive drive_pattern 0 pattern 0 1
.csparam vinpp_target = {vinpp}

.control
* PIN AMPLITUDE
ac lin 1 1e6 1e6
let pin_ratio = mag(v(INP) - v(INN))
let pattern_gain = vinpp_target / pin_ratio
alter edrive gain = $&pattern_gain
echo "pin_ratio = $&pin_ratio"

save OUTP OUTN INP INN
tran 2p 122n 0 5p
let pins = v(INP) - v(INN)
meas tran pin_max max pins from=71.2n to=122n
meas tran pin_min min pins from=71.2n to=122n
let vin_pins_mvpp = (pin_max - pin_min) * 1000
echo "vin_pins_mvpp = $&vin_pins_mvpp"
let out = v(OUTP) - v(OUTN)
wrdata prbs.dat out
.endc
.end

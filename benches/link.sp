* DASLA start-up calibration, then PRBS7 at 10 mVpp
.include $ROOT/spice/dasla.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/logic_fixture.sp
.include $ROOT/build/stim/prbs7_link.sp

* SOURCE DRIVE
vac drive drive_pattern dc 0 ac 1
edrive drive_pattern 0 pattern 0 1

* With the default reltol the step control collapses at the first latch clock
* edge of the search (timestep too small at vcm), so the tolerance is tightened.
.option reltol=1e-4

.control
* PIN AMPLITUDE
ac lin 1 1e6 1e6
let pin_ratio = mag(v(INP) - v(INN))
let pattern_gain = 10m / pin_ratio
alter edrive gain = $&pattern_gain
echo "pin_ratio = $&pin_ratio"

save OUTP OUTN INP INN CAL_DONE CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
tran 10p 1902n 0 10p
meas tran done_at when v(CAL_DONE)=0.9 rise=1
let pins = v(INP) - v(INN)
meas tran pin_max max pins from=1851n to=1902n
meas tran pin_min min pins from=1851n to=1902n
let vin_pins_mvpp = (pin_max - pin_min) * 1000
let cal_done_at_us = done_at * 1e6
let code = 0
foreach bit 5 4 3 2 1 0
  meas tran code_bit find v(CODE$bit) at=1800n
  let code = code + 2^$bit * (code_bit gt 0.9)
end
echo "vin_pins_mvpp = $&vin_pins_mvpp"
echo "cal_done_at_us = $&cal_done_at_us"
echo "final_code = $&code"
let out = v(OUTP) - v(OUTN)
wrdata link.dat out
.endc
.end

* DASLA start-up calibration with +2 mV at the pins, then the residual offset
.include $ROOT/spice/dasla.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/logic_fixture.sp

* SOURCE DRIVE
* The pins hold +2 mV while the search runs, which the open series switches must
* keep out of the chain. After the search the drive ramps through zero so the
* residual offset is read from the output crossing.
vac drive drive_level dc 0 ac 1
edrive drive_level 0 level 0 1
vlevel level 0 pwl(0 2m 1700n 2m 1710n -4m 2110n 4m)

.control
* PIN AMPLITUDE
ac lin 1 1e6 1e6
let pin_ratio = mag(v(INP) - v(INN))
let level_gain = 1 / pin_ratio
alter edrive gain = $&level_gain
echo "pin_ratio = $&pin_ratio"

save OUTP OUTN INP INN CAL_EN CAL_DONE CAL_SHORT CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
tran 100p 2110n 0 1n
let pins = v(INP) - v(INN)
let out = v(OUTP) - v(OUTN)
meas tran pins_during_search find pins at=1000n
meas tran enable_at when v(CAL_EN)=0.9 rise=1
meas tran done_at when v(CAL_DONE)=0.9 rise=1
meas tran zero_at when out=0 cross=last from=1710n
meas tran residual find pins at=zero_at

* FIGURES
let code = 0
foreach bit 5 4 3 2 1 0
  meas tran code_bit find v(CODE$bit) at=1700n
  let code = code + 2^$bit * (code_bit gt 0.9)
end
let vin_pins_mv = pins_during_search * 1000
let cal_time_us = (done_at - enable_at) * 1e6
let residual_mv = abs(residual) * 1000
echo "vin_pins_mv = $&vin_pins_mv"
echo "final_code = $&code"
echo "cal_time_us = $&cal_time_us"
echo "residual_mv = $&residual_mv"
.endc
.end

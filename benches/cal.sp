* DASLA start-up calibration with +2 mV at the pins, then the residual offset by DC at the held code, at the corner's temperature and at the other end of the range
.include $ROOT/spice/dasla.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/logic_fixture.sp

* SOURCE DRIVE
* The pins hold +2 mV, the TIA's own offset, while the search runs, which the
* open series switches must keep out of the chain. edrive scales the level to
* the pins during the search; the DC searches after it drive vlevel 1:1.
vac drive drive_level dc 0 ac 1
edrive drive_level 0 level 0 1
vlevel level 0 dc 2m

* HELD CODE
* After the search the residual is read by DC at the code the logic holds, with
* the input connected and the latch clock low. These sources then take the code,
* cal_short and latch clock lines over from the logic's buf_2 outputs through
* 1 mohm, which leaves the lines within microvolts of the held levels. During
* the search they hang on 1 Tohm.
vheld5 held5 0 0
vheld4 held4 0 0
vheld3 held3 0 0
vheld2 held2 0 0
vheld1 held1 0 0
vheld0 held0 0 0
rheld5 held5 CODE5 1e12
rheld4 held4 CODE4 1e12
rheld3 held3 CODE3 1e12
rheld2 held2 CODE2 1e12
rheld1 held1 CODE1 1e12
rheld0 held0 CODE0 1e12
rheld_short CAL_SHORT 0 1e12
rheld_clock LATCH_CLK 0 1e12

* DC POINTS
* The DC searches (benches/control/dc_null.ngs) take each point from the
* operating point of a transient, where .ic holds the latch at comp = 0.
.ic v(xdut.xlatch.q)=0 v(xdut.xlatch.qb)={vdd}
.csparam half={vdd/2}
.csparam supply={vdd}
.option noinit

.control
* PIN AMPLITUDE
let pin_target = 1
source $ROOT/benches/control/pin_ratio.ngs

* SEARCH
save OUTP OUTN INP INN CAL_EN CAL_DONE CAL_SHORT CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 xdut.xlatch.q xdut.xlatch.qb
tran 100p 1610n 0 3n
let pins = v(INP) - v(INN)
meas tran pins_during_search find pins at=1000n
meas tran enable_at when v(CAL_EN)=0.9 rise=1
meas tran done_at when v(CAL_DONE)=0.9 rise=1
let code_at = 1600n
source $ROOT/benches/control/trim_code.ngs
let code_trace = 0 * v(CODE0)
foreach bit 5 4 3 2 1 0
  let code_trace = code_trace + 2^$bit * (v(CODE$bit) gt half)
end
wrdata cal_trace.dat code_trace v(CAL_SHORT) v(CAL_EN) v(CAL_DONE)
let vin_pins_mv = pins_during_search * 1000
let cal_time_us = (done_at - enable_at) * 1e6
echo "vin_pins_mv = $&vin_pins_mv"
echo "final_code = $&code"
echo "cal_time_us = $&cal_time_us"

* RESIDUAL AT THE HELD CODE
* The hold sources take over, and edrive passes the level 1:1, so that vlevel
* is the open-circuit source voltage; the search starts from zero.
foreach bit 5 4 3 2 1 0
  let held = supply * (floor(code / 2^$bit) - 2 * floor(code / 2^($bit + 1)))
  alter vheld$bit dc = $&held
  alter rheld$bit = 1m
end
alter rheld_short = 1m
alter rheld_clock = 1m
alter edrive gain = 1
option noopiter
let code32_shift = (code - 32) * 0.65m / ac1.pin_ratio
set code32_shift = "$&code32_shift"
set null_source = vlevel
set null_guess = 0
set null_first_step = 0.2m
source $ROOT/benches/control/dc_null.ngs
let residual_mv = abs(null_pins) * 1000
echo "residual_points = $&null_points"
echo "residual_mv = $&residual_mv"

* RESIDUAL AT THE OTHER END OF THE TEMPERATURE RANGE
* The draw and the held code stay, and the models are evaluated again at the
* new temperature. The null moves by a fraction of a millivolt, so the walk
* starts from the first one at its finest step.
let held_null = null_drive
set null_guess = "$&held_null"
set null_first_step = 0.2m
source $ROOT/benches/control/other_temp.ngs
option temp=$other_temp
source $ROOT/benches/control/dc_null.ngs
let drift_residual_mv = abs(null_pins) * 1000
let drift_temp = @rsp[temp]
echo "drift_temp = $&drift_temp"
echo "drift_points = $&null_points"
echo "drift_residual_mv = $&drift_residual_mv"
option temp=$&corner_temp

* OFFSET AT CODE 32
* The untrimmed offset of the same draw, as dc_offset reads it, as a check.
* The walk starts where a trim step of 0.65 mV at the pins puts the null.
let code32_guess = held_null - $code32_shift
set null_guess = "$&code32_guess"
set null_first_step = 2m
alter vheld5 dc = $&supply
foreach bit 4 3 2 1 0
  alter vheld$bit dc = 0
end
source $ROOT/benches/control/dc_null.ngs
let offset_mv = -null_pins * 1000
echo "offset_points = $&null_points"
echo "offset_mv = $&offset_mv"
.endc
.end

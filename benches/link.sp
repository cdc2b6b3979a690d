* DASLA start-up calibration, then PRBS7 at 10 mVpp
.include $ROOT/spice/dasla.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/logic_fixture.sp
.include $ROOT/build/stim/prbs7_link.sp

* SOURCE DRIVE
vac drive drive_pattern dc 0 ac 1
edrive drive_pattern 0 pattern 0 1

* DATA AFTER CALIBRATION
* The pins sit at zero differential, no signal, until 1749.2 ns, one PRBS7
* period before the compared window, so LOS deasserts before the window and
* the window holds the same bits as before. Data from CAL_DONE on (1.45 us)
* doubled the run's CPU time, and this start adds about 28%.

* ACCURACY IN THE DATA WINDOW
* The step is capped at 1 ns, as in cal. Once the data starts each of the
* pattern's PWL corners is a breakpoint, so every input edge restarts the step
* small, and with reltol at 1e-4 the truncation-error control keeps the steps
* through each output transition under 10 ps, as the old 10 ps cap on the whole
* run did, and the eye within 2 mV of that run's. At the default reltol the run
* goes through as well but takes 19 ps steps there.
* The 10 ps cap itself had stalled the step control at a clock edge of the
* search at the default reltol (doc/failures.md) and took 20 times as long.
.option reltol=1e-4

.control
* PIN AMPLITUDE
let pin_target = 10m
source $ROOT/benches/control/pin_ratio.ngs

* CALIBRATION, THEN DATA
save OUTP OUTN INP INN CAL_DONE CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
save RST_N CAL_EN CAL_SHORT LOS
tran 10p 1902n 0 1n
meas tran done_at when v(CAL_DONE)=0.9 rise=1
let pins = v(INP) - v(INN)
meas tran pin_max max pins from=1851n to=1902n
meas tran pin_min min pins from=1851n to=1902n
let vin_pins_mvpp = (pin_max - pin_min) * 1000
let cal_done_at_us = done_at * 1e6
let code_at = 1800n
source $ROOT/benches/control/trim_code.ngs
echo "vin_pins_mvpp = $&vin_pins_mvpp"
echo "cal_done_at_us = $&cal_done_at_us"
echo "final_code = $&code"
let out = v(OUTP) - v(OUTN)
wrdata link.dat out

* LOSS OF SIGNAL, read by link_post.py
wrdata link_los.dat v(LOS) v(CAL_SHORT) v(CAL_DONE)

* Traces for the datasheet's timing diagram (make timing)
wrdata link_timing.dat v(RST_N) v(CAL_EN) v(CAL_SHORT) v(CAL_DONE) v(CODE5) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(LOS)
.endc
.end

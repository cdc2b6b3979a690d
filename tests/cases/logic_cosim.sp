logic_cosim: one calibration search of dasla_logic through d_cosim, tt, 10 MHz clock

* MODELS AND CELLS
.include $ROOT/build/hdr/tt.sp
.include $ROOT/build/cosim/dasla_logic.sp

.param offset_code=41.2
.param expected_code=41

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* CLOCK, RESET AND ENABLE FROM 50 OHM SOURCES
vclock clock_source 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 250n 0 250.2n {vdd})
rreset reset_source rst_n 50
venable enable_source 0 pwl(0 0 1.06u 0 1.0602u {vdd})
renable enable_source cal_en 50

* LOGIC
xlogic vdd vss clk rst_n cal_en comp code5 code4 code3 code2 code1 code0
+ cal_short latch_clk cal_done dasla_logic

* LOADS
cload5 code5 0 20f
cload4 code4 0 20f
cload3 code3 0 20f
cload2 code2 0 20f
cload1 code1 0 20f
cload0 code0 0 20f
cload_short cal_short 0 50f
cload_latch latch_clk 0 20f
cload_done cal_done 0 10f

* BEHAVIOURAL LATCH
* The output is positive while the code is below the offset code plus half an
* LSB, which is the shift of the extra DAC unit during cal_short. comp tracks
* the decision only while latch_clk is high and holds it otherwise, so a
* missing latch clock leaves comp low and the search ends on code 0.
bcode code_value 0 v = 32*(v(code5) > {vdd/2}) + 16*(v(code4) > {vdd/2}) + 8*(v(code3) > {vdd/2})
+ + 4*(v(code2) > {vdd/2}) + 2*(v(code1) > {vdd/2}) + (v(code0) > {vdd/2})
bdecide decision 0 v = v(code_value) < {offset_code + 0.5} ? {vdd} : 0
bhold 0 comp i = v(latch_clk) > {vdd/2} ? 1m*(v(decision) - v(comp)) : 0
chold comp 0 1p
rhold comp 0 1G

.csparam threshold={vdd/2}
.csparam expected_code={expected_code}

.control
set num_threads=1
save clk cal_en cal_short latch_clk cal_done comp code_value
tran 1n 3u

* A failed meas keeps the value it had, so every figure starts out of range.
let enable_time = -1
let done_time = -1
let short_rise = -1
let short_fall = -1
let sixth_strobe = -1
let seventh_strobe = -1
let final_code = -1
let latch_when_done = 1
meas tran enable_time when v(cal_en)=threshold rise=1
meas tran done_time when v(cal_done)=threshold rise=1
meas tran short_rise when v(cal_short)=threshold rise=1
meas tran short_fall when v(cal_short)=threshold fall=1
meas tran sixth_strobe when v(latch_clk)=threshold rise=6
meas tran seventh_strobe when v(latch_clk)=threshold rise=7
meas tran final_code find v(code_value) at=2.9u
meas tran latch_when_done max v(latch_clk) from=2.5u to=3u

let cal_time_us = (done_time - enable_time)/1u
echo "final_code = $&final_code"
echo "cal_done at $&done_time s, cal_time_us = $&cal_time_us"
echo "cal_short high from $&short_rise s to $&short_fall s"

let failures = 0
if abs(final_code - expected_code) > 0.01
  echo "FAIL: final code $&final_code, expected $&expected_code"
  let failures = failures + 1
end
if done_time < 0 | cal_time_us > 2
  echo "FAIL: cal_done missing or later than 2 us after cal_en"
  let failures = failures + 1
end
if sixth_strobe < 0 | seventh_strobe > 0
  echo "FAIL: latch_clk did not pulse exactly six times"
  let failures = failures + 1
end
if short_rise < 0 | short_fall < short_rise | short_fall > done_time
  echo "FAIL: cal_short window"
  let failures = failures + 1
end
if latch_when_done > 0.1
  echo "FAIL: latch_clk high while cal_done is high"
  let failures = failures + 1
end
if failures > 0
  quit 1
end
echo "PASS"
quit 0
.endc
.end

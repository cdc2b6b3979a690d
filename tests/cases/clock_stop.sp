clock_stop: CLK stopped after CAL_DONE, dasla_logic through d_cosim, tt

* MODELS AND CELLS
.include $ROOT/build/hdr/tt.sp
.include $ROOT/build/cosim/dasla_logic.sp

.param offset_code=41.2
.param expected_code=41

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* CLOCK, RESET AND ENABLE FROM 50 OHM SOURCES
* The clock stops high at 2.97 us, after CAL_DONE, and runs again from 13 us.
* While it is stopped, CAL_EN falls and rises and COMP toggles every 50 ns.
vclock clock_free 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
bclock clock_source 0 v = (time < 2.97u || time > 13u) ? v(clock_free) : {vdd}
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 250n 0 250.2n {vdd})
rreset reset_source rst_n 50
venable enable_source 0 pwl(0 0 1.06u 0 1.0602u {vdd} 5u {vdd} 5.0002u 0 8u 0 8.0002u {vdd})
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

* BEHAVIOURAL LATCH, THEN A TOGGLING COMP
* Up to 3 us comp follows the decision while latch_clk is high, as in
* logic_cosim.sp. After that it toggles whatever latch_clk does.
bcode code_value 0 v = 32*(v(code5) > {vdd/2}) + 16*(v(code4) > {vdd/2}) + 8*(v(code3) > {vdd/2})
+ + 4*(v(code2) > {vdd/2}) + 2*(v(code1) > {vdd/2}) + (v(code0) > {vdd/2})
bdecide decision 0 v = v(code_value) < {offset_code + 0.5} ? {vdd} : 0
vtoggle toggle 0 pulse(0 {vdd} 3u 1n 1n 49n 100n)
bhold 0 comp i = time < 3u ? (v(latch_clk) > {vdd/2} ? 1m*(v(decision) - v(comp)) : 0) : 1m*(v(toggle) - v(comp))
chold comp 0 1p
rhold comp 0 1G

.csparam threshold={vdd/2}
.csparam expected_code={expected_code}

.control
set num_threads=1
save clk cal_en cal_short latch_clk cal_done comp code_value
tran 1n 16u

* A failed meas keeps the value it had, so every figure starts out of range.
let done_time = -1
let code_before = -1
let code_low = -1
let code_high = -1
let done_low = -1
let short_high = 1
let latch_high = 1
let clock_low = -1
let comp_edges = -1
meas tran done_time when v(cal_done)=threshold rise=1
meas tran code_before find v(code_value) at=2.9u
meas tran code_low min v(code_value) from=2.9u to=16u
meas tran code_high max v(code_value) from=2.9u to=16u
meas tran done_low min v(cal_done) from=2.9u to=16u
meas tran short_high max v(cal_short) from=2.9u to=16u
meas tran latch_high max v(latch_clk) from=2.9u to=16u
meas tran clock_low min v(clk) from=3u to=12.9u
meas tran comp_edges when v(comp)=threshold rise=50

echo "cal_done at $&done_time s, code $&code_before before the clock stops"
echo "from 2.9 to 16 us: code $&code_low to $&code_high, cal_done at least $&done_low V"
echo "cal_short at most $&short_high V, latch_clk at most $&latch_high V"
echo "clk at least $&clock_low V while stopped, 50th rise of comp at $&comp_edges s"

let failures = 0
if done_time < 0 | done_time > 2.97u
  echo "FAIL: cal_done did not rise before the clock stopped"
  let failures = failures + 1
end
if clock_low < threshold | comp_edges < 3u
  echo "FAIL: the clock did not stop high or comp did not toggle"
  let failures = failures + 1
end
if abs(code_before - expected_code) > 0.01 | code_low < code_before | code_high > code_before
  echo "FAIL: the code moved after calibration"
  let failures = failures + 1
end
if done_low < threshold | short_high > 0.1 | latch_high > 0.1
  echo "FAIL: cal_done, cal_short or latch_clk moved after calibration"
  let failures = failures + 1
end
if failures > 0
  quit 1
end
echo "PASS"
quit 0
.endc
.end

* dasla_latch: decisions, hold, resolve time and input capacitance at 10 MHz
.include ../../build/hdr/tt.sp
* corner: change tt above to ss_cold, ss_hot, ff_cold or ff_hot
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/netlist/dasla_latch.spice

* The latch sits on the CML driver output (1.55 V to 1.75 V), not on the vicm of the header.
.param latch_cm=1.65

* SUPPLY
vsupply vdd 0 {vdd}

* CLOCK THROUGH A STANDARD CELL
vclock clock_source 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
xclock clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* INPUTS
* Each difference is applied 5 ns into the reset phase and is listed again in the control
* section. The last cycle carries 10 mV steps on inp, one in reset and one after the decision,
* for the input capacitance.
vcm cm 0 {latch_cm}
vhalfp inp_base cm pwl(0 0.5m 105n 0.5m 106n -0.5m 205n -0.5m 206n 100m 305n 100m 306n -100m
+ 405n -100m 406n 2.5m 505n 2.5m 506n 0.5m 605n 0.5m 606n -2.5m 705n -2.5m 706n -0.5m
+ 805n -0.5m 806n 2.5m)
vhalfn inn cm pwl(0 -0.5m 105n -0.5m 106n 0.5m 205n 0.5m 206n -100m 305n -100m 306n 100m
+ 405n 100m 406n -2.5m 505n -2.5m 506n -0.5m 605n -0.5m 606n 2.5m 705n 2.5m 706n 0.5m
+ 805n 0.5m 806n -2.5m)
vstep inp inp_base pwl(0 0 825n 0 826n 10m 845n 10m 846n 0 880n 0 881n 10m 896n 10m 897n 0)

* LATCH AND LOAD
xlatch vdd 0 clk inp inn comp dasla_latch
xload comp 0 0 vdd vdd comp_load sky130_fd_sc_hd__buf_2

* STRONGARM OUTPUT SPLIT
bsplit split 0 v = abs(v(xlatch.setb) - v(xlatch.resetb))

.csparam half={vdd/2}
.csparam supply={vdd}

.control
save clk inp inn comp split i(vstep)
tran 10p 950n

compose differences values 1m (-1m) 200m (-200m) 5m 1m (-5m) (-1m) 5m
let cycles = length(differences)
let decisions_ok = 0
let comp_held = 1
let resolve_max = 0
let comp_delay_max = 0
let comp_start = -1
meas tran comp_start find v(comp) at=40n
let previous = comp_start gt half

* CYCLES
let k = 0
while k < cycles
  let edge_time = -1
  let split_time = -1
  let comp_time = -1
  let comp_end = -1
  let hold_min = -1
  let hold_max = -1
  let rise_count = k + 1
  let edge_low = 40n + k * 100n
  let sample_time = 97n + k * 100n
  let hold_start = 99n + k * 100n
  let hold_stop = 149.5n + k * 100n
  meas tran edge_time when v(clk)=half rise=$&rise_count
  meas tran split_time when v(split)=half rise=1 from=$&edge_low
  meas tran comp_end find v(comp) at=$&sample_time

  let expected = differences[k] gt 0
  let decision = comp_end gt half
  if decision eq expected
    let decisions_ok = decisions_ok + 1
  end

  * A repeated decision must not glitch comp, so its hold window starts before the clock edge.
  if decision eq previous
    let hold_start = edge_low
  end
  meas tran hold_min min v(comp) from=$&hold_start to=$&hold_stop
  meas tran hold_max max v(comp) from=$&hold_start to=$&hold_stop
  let held = (decision and (hold_min gt 0.9 * supply)) or (not(decision) and (hold_max lt 0.1 * supply))
  if not(held)
    let comp_held = 0
  end

  let resolve_ns = (split_time - edge_time) / 1n
  if split_time lt 0
    let resolve_ns = 1000
  end
  if resolve_ns gt resolve_max
    let resolve_max = resolve_ns
  end
  let comp_delay_ns = 0
  if decision ne previous
    meas tran comp_time when v(comp)=half cross=1 from=$&edge_low
    let comp_delay_ns = (comp_time - edge_time) / 1n
    if comp_delay_ns gt comp_delay_max
      let comp_delay_max = comp_delay_ns
    end
  end

  let difference_mv = differences[k] / 1m
  echo "cycle $&k diff_mv $&difference_mv comp $&decision expected $&expected held $&held resolve_ns $&resolve_ns comp_delay_ns $&comp_delay_ns"
  let previous = decision
  let k = k + 1
end

* INPUT CAPACITANCE
let charge_reset = 1
let charge_evaluate = 1
meas tran charge_reset integ i(vstep) from=824n to=840n
meas tran charge_evaluate integ i(vstep) from=879n to=895n
let cin_reset_ff = abs(charge_reset) / 10m / 1f
let cin_evaluate_ff = abs(charge_evaluate) / 10m / 1f
let cin_ff = max(cin_reset_ff, cin_evaluate_ff)

* RESULTS
let pass = (decisions_ok eq cycles) and comp_held and (resolve_max lt 20) and (cin_ff lt 10)
echo "decisions_ok = $&decisions_ok of $&cycles"
echo "comp_held = $&comp_held"
echo "resolve_ns = $&resolve_max"
echo "comp_delay_ns = $&comp_delay_max"
echo "cin_ff = $&cin_ff (reset $&cin_reset_ff, evaluate $&cin_evaluate_ff)"
echo "pass = $&pass"
.endc
.end

* DASLA start-up of the reference, the swing loop and the trim replica from a supply ramp
.param ramp=1u
.param late={ramp + 0.5u}
.param steady=0
.param held=0

* SUPPLY AND BENCH REFERENCE
* The DC values give the operating point, the ramps the transient. IREF arrives
* 0.5 us after VDD has reached its end. With steady=1 both are on from the start.
vsupply vdd 0 dc {vdd} pwl(0 {steady * vdd} {ramp} {vdd})
iref vdd iref dc 100u pwl(0 {steady * 100u} {late} {steady * 100u} {late + 0.2u} 100u)

* ZERO-CURRENT STATE
* With held=1 the mirror gate is tied to VDD until the release, so the transient
* starts from the reference's state with no current and the supply steady.
shold vpg vdd hold 0 hold_switch
vhold hold 0 dc 0 pwl(0 {held} 100n {held} 101n 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* BLOCKS
xbias vdd 0 iref vbn dasla_bias
xref vdd 0 vsw tap_hi tap_lo vpg dasla_ref
xswing vdd 0 vbn vsw vtail vcas rp dasla_swing
xdriver vdd 0 vtail vcas vsw x3p x3n outp outn rp dasla_driver
cop outp 0 50f
con outn 0 50f
xdac vdd 0 vbn tap_hi tap_lo 0 code5 0 0 0 0 0 dacp dacn dasla_dac

* FIXTURES
* CH2's levels and the code follow the supply. The DAC works at code 32 into
* 100 ohm loads, near the input stage's output level.
bx3p x3p 0 v = max(v(vdd) - 0.2, 0)
bx3n x3n 0 v = max(v(vdd) - 0.7, 0)
bcode5 code5 0 v = v(vdd)
rloadp vdd dacp 100
rloadn vdd dacn 100

.control
* I_ref is read as the drop on the 1x branch's degeneration resistor. ngspice
* returns a device current only at one point, not along a transient.
set kit = .msky130_fd_pr__
set pull = @m.xref.xmsp$kit
set pull = $pull{nfet_01v8}[id]
set sense = @m.xref.xmss$kit
set sense = $sense{nfet_01v8}[id]
save vdd iref xref.sa xref.sn vtail xdac.vbt vsw tap_hi tap_lo
setplot const
let worst = 0
let from_off_us = 0

* DC OPERATING POINT
op
let drop_dc = v(vdd) - v(xref.sa)
let vtail_dc = v(vtail)
let vbt_dc = v(xdac.vbt)
let pull_na = $pull * 1e9
let sense_na = $sense * 1e9
let vsw_dc_mv = (v(vdd) - v(vsw)) * 1000
let taps_dc_mv = (v(tap_hi) - v(tap_lo)) * 1000
let level = 0.9 * v(vdd)
set drop_dc = "$&drop_dc"
set vtail_dc = "$&vtail_dc"
set vbt_dc = "$&vbt_dc"
set level = "$&level"
echo "vtail_dc_v = $&vtail_dc"
echo "vbt_dc_v = $&vbt_dc"
echo "vsw_dc_mv = $&vsw_dc_mv"
echo "taps_dc_mv = $&taps_dc_mv"
echo "startup_pull_na = $&pull_na"
echo "startup_sense_na = $&sense_na"

* RAMPS OF 100 NS, 1 US AND 100 US
foreach ramp 100n 1u 100u
  alterparam ramp = $ramp
  reset
  let stop = $ramp + 6e-6
  let step = max($ramp * 2e-3, 2e-9)
  tran $&step $&stop
  meas tran settle_from when v(vdd) = $level rise=1
  source $ROOT/benches/control/settle_time.ngs
  let startup = settle_us
  let pull_gate_end = v(xref.sn)[last]
  let vtail_end = v(vtail)[last]
  let vbt_end = v(xdac.vbt)[last]
  echo "startup_{$ramp}s_ramp_us = $&startup"
  echo "iref_error_{$ramp}s_ramp_pct = $&iref_end_pct"
  echo "pull_gate_{$ramp}s_ramp_v = $&pull_gate_end"
  echo "vtail_{$ramp}s_ramp_v = $&vtail_end"
  echo "vbt_{$ramp}s_ramp_v = $&vbt_end"
  let const.worst = max(const.worst, startup)

  * Traces for the datasheet's timing diagram (make timing)
  let iref_relative = (v(vdd) - v(xref.sa)) / $drop_dc
  wrdata startup_{$ramp}s.dat v(vdd) v(iref) iref_relative v(vtail) v(xdac.vbt)
end

* RELEASE FROM THE ZERO-CURRENT STATE
alterparam steady = 1
alterparam held = 1
reset
tran 2n 6.1u
let settle_from = 100n
source $ROOT/benches/control/settle_time.ngs
let held_pct = deviation[0] * 100
let pull_gate_end = v(xref.sn)[last]
echo "held_iref_error_pct = $&held_pct"
echo "from_off_iref_error_pct = $&iref_end_pct"
echo "pull_gate_from_off_v = $&pull_gate_end"
let const.from_off_us = settle_us

* FIGURES
setplot const
let startup_us = worst
echo "startup_us = $&startup_us"
echo "from_off_us = $&from_off_us"
.endc
.end

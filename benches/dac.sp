* dasla_dac: code sweep into the first-stage loads, the half-LSB calibration unit, and the input-referred step at both supply ends and both ends of the temperature range

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iref vdd iref 100u
xbias vdd 0 iref vbn dasla_bias
xref vdd 0 vsw tap_hi tap_lo vpg dasla_ref

* CODE AND CALIBRATION INPUTS
* The code word is swept as one voltage and split into bits, so the whole sweep is one DC analysis.
* The bits follow the supply source, which the supply step below alters.
vword word 0 0
bcode5 code5 0 v = v(vdd) * (floor(v(word) / 32) - 2 * floor(v(word) / 64))
bcode4 code4 0 v = v(vdd) * (floor(v(word) / 16) - 2 * floor(v(word) / 32))
bcode3 code3 0 v = v(vdd) * (floor(v(word) / 8) - 2 * floor(v(word) / 16))
bcode2 code2 0 v = v(vdd) * (floor(v(word) / 4) - 2 * floor(v(word) / 8))
bcode1 code1 0 v = v(vdd) * (floor(v(word) / 2) - 2 * floor(v(word) / 4))
bcode0 code0 0 v = v(vdd) * (floor(v(word)) - 2 * floor(v(word) / 2))
vcal cal_short 0 0

* INPUT STAGE WITH THE DAC IN ITS LOADS
* The DAC works into the input stage's own loads and pair, with the pins fed
* from 50 ohm at the corner's common mode. The meters carry the DAC's output
* currents to x1. The stage's calibration switches stay off.
vcm cm 0 {vicm}
vdrive drive 0 dc 0 ac 1
esp sp cm drive 0 0.5
esn sn cm drive 0 -0.5
rsp sp inp 50
rsn sn inn 50
xinput vdd 0 inp inn 0 vbn x1p x1n dasla_input
xdac vdd 0 vbn tap_hi tap_lo cal_short code5 code4 code3 code2 code1 code0 dacp dacn dasla_dac
vmeterp x1p dacp 0
vmetern x1n dacn 0

.control
save vdd i(vmeterp) i(vmetern) x1p x1n inp inn

* CODE SWEEP
dc vword 0 63 1
let supply = v(vdd)[0]
set corner_supply = "$&supply"
let diff = v(x1p) - v(x1n)
let current = i(vmeterp) - i(vmetern)
let unit_step = (current[63] - current[0]) / 63
let dnl = abs((current[1,63] - current[0,62]) / unit_step - 1)
let lsb = (diff[0] - diff[63]) / 63
let unit_ua = i(vmeterp)[63] * 1e6 / 63
let lsb_mv = lsb * 1000
let code32_lsb = diff[32] / lsb
let dnl_max_lsb = vecmax(dnl)
echo "unit_ua = $&unit_ua"
echo "lsb_mv = $&lsb_mv"
echo "code32_lsb = $&code32_lsb"
echo "dnl_max_lsb = $&dnl_max_lsb"

* CALIBRATION UNIT AT CODE 32
* A set bit sinks from outp and lowers the output, so the unit on outn must raise it.
alter vcal dc = $&supply
dc vword 32 32 1
let shift = v(x1p) - v(x1n) - dc1.diff[32]
let cal_shift_lsb = shift / dc1.lsb
echo "cal_shift_lsb = $&cal_shift_lsb"

* INPUT-REFERRED STEP AT BOTH SUPPLY ENDS
alter vcal dc = 0
alter vsupply dc = 1.71
source $ROOT/benches/control/trim_step.ngs
set trim_step_low_mv = $trim_step_now_mv
alter vsupply dc = 1.89
source $ROOT/benches/control/trim_step.ngs
set trim_step_high_mv = $trim_step_now_mv
let trim_step_supply_pct = ($trim_step_high_mv / $trim_step_low_mv - 1) * 100
echo "trim_step_1v71_mv = $trim_step_low_mv"
echo "trim_step_1v89_mv = $trim_step_high_mv"
echo "trim_step_supply_pct = $&trim_step_supply_pct"
alter vsupply dc = $corner_supply

* INPUT-REFERRED STEP AT BOTH ENDS OF THE TEMPERATURE RANGE
source $ROOT/benches/control/other_temp.ngs
source $ROOT/benches/control/trim_step.ngs
set trim_step_mv = $trim_step_now_mv
option temp=$other_temp
source $ROOT/benches/control/trim_step.ngs
let trim_step_drift_pct = ($trim_step_now_mv / $trim_step_mv - 1) * 100
echo "trim_step_mv = $trim_step_mv"
echo "trim_step_other_mv = $trim_step_now_mv"
echo "trim_step_other_temp = $other_temp"
echo "trim_step_drift_pct = $&trim_step_drift_pct"
.endc
.end

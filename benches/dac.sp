* dasla_dac: code sweep into the first-stage loads, the half-LSB calibration unit, and the input-referred step at both ends of the temperature range

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iref vdd iref 100u
xbias vdd 0 iref vbn dasla_bias

* FIRST-STAGE LOADS
* The 1.5 mA sinks stand in for the input pair, so outp and outn sit near their real level.
xloadp vdd loadp sky130_fd_pr__res_generic_po W=8 L=32 m=1
xloadn vdd loadn sky130_fd_pr__res_generic_po W=8 L=32 m=1
ipairp loadp 0 1.5m
ipairn loadn 0 1.5m
vmeterp loadp outp 0
vmetern loadn outn 0

* CODE AND CALIBRATION INPUTS
* The code word is swept as one voltage and split into bits, so the whole sweep is one DC analysis.
vword word 0 0
bcode5 code5 0 v = {vdd} * (floor(v(word) / 32) - 2 * floor(v(word) / 64))
bcode4 code4 0 v = {vdd} * (floor(v(word) / 16) - 2 * floor(v(word) / 32))
bcode3 code3 0 v = {vdd} * (floor(v(word) / 8) - 2 * floor(v(word) / 16))
bcode2 code2 0 v = {vdd} * (floor(v(word) / 4) - 2 * floor(v(word) / 8))
bcode1 code1 0 v = {vdd} * (floor(v(word) / 2) - 2 * floor(v(word) / 4))
bcode0 code0 0 v = {vdd} * (floor(v(word)) - 2 * floor(v(word) / 2))
vcal cal_short 0 0
xdac vdd 0 vbn cal_short code5 code4 code3 code2 code1 code0 outp outn dasla_dac

* INPUT STAGE WITH ITS OWN DAC
* The input-referred step is the x1 difference per code over the stage's gain,
* with the pins fed from 50 ohm at the corner's common mode.
vcm cm 0 {vicm}
vdrive drive 0 dc 0 ac 1
esp sp cm drive 0 0.5
esn sn cm drive 0 -0.5
rsp sp inp 50
rsn sn inn 50
xinput vdd 0 inp inn 0 vbn x1p x1n dasla_input
xdac_stage vdd 0 vbn 0 code5 code4 code3 code2 code1 code0 x1p x1n dasla_dac

.control
save vdd outp outn i(vmeterp) i(vmetern) x1p x1n inp inn

* CODE SWEEP
dc vword 0 63 1
let supply = v(vdd)[0]
let diff = v(outp) - v(outn)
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
let shift = v(outp) - v(outn) - dc1.diff[32]
let cal_shift_lsb = shift / dc1.lsb
echo "cal_shift_lsb = $&cal_shift_lsb"

* INPUT-REFERRED STEP AT BOTH ENDS OF THE TEMPERATURE RANGE
* The corner's temperature is read from a bench resistor. tt and the cold
* corners move to 85 C, the hot corners to -40 C.
alter vcal dc = 0
let corner_temp = @rsp[temp]
let other_temp = 85
if corner_temp gt 56
  let other_temp = -40
end
set other_temp = "$&other_temp"
dc vword 0 63 63
let step_x1 = (v(x1p)[0] - v(x1n)[0] - v(x1p)[1] + v(x1n)[1]) / 63
set step_x1 = "$&step_x1"
alter vword dc = 32
ac lin 1 1e6 1e6
let trim_step_mv = $step_x1 / mag((v(x1p) - v(x1n)) / (v(inp) - v(inn))) * 1000
set trim_step_mv = "$&trim_step_mv"
option temp=$other_temp
dc vword 0 63 63
let step_x1 = (v(x1p)[0] - v(x1n)[0] - v(x1p)[1] + v(x1n)[1]) / 63
set step_x1 = "$&step_x1"
ac lin 1 1e6 1e6
let trim_step_other_mv = $step_x1 / mag((v(x1p) - v(x1n)) / (v(inp) - v(inn))) * 1000
let trim_step_drift_pct = (trim_step_other_mv / $trim_step_mv - 1) * 100
echo "trim_step_mv = $trim_step_mv"
echo "trim_step_other_mv = $&trim_step_other_mv"
echo "trim_step_other_temp = $other_temp"
echo "trim_step_drift_pct = $&trim_step_drift_pct"
.endc
.end

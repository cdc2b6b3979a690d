* dasla_dac: code sweep into the first-stage loads, and the half-LSB calibration unit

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
xdac 0 vbn cal_short code5 code4 code3 code2 code1 code0 outp outn dasla_dac

.control
save vdd outp outn i(vmeterp) i(vmetern)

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
.endc
.end

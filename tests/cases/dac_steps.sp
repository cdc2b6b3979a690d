* dasla_dac: code sweep into 180 ohm loads
.include /tmp/dasla_hdr/tt.sp
* corner: change tt above to ss_cold, ss_hot, ff_cold or ff_hot
.include ../../build/netlist/dasla_bias.spice
.include ../../build/netlist/dasla_dac.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iref vdd iref 100u
xbias vdd 0 iref vbn dasla_bias

* FIRST-STAGE LOADS
* The 1 mA sinks stand in for the input pair, so outp and outn sit near their real level.
xloadp vdd loadp sky130_fd_pr__res_generic_po W=2 L=7.25 m=1
xloadn vdd loadn sky130_fd_pr__res_generic_po W=2 L=7.25 m=1
ipairp loadp 0 1m
ipairn loadn 0 1m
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
save vdd outp outn i(vmeterp) i(vmetern) xdac.bit5 xdac.sink5
+ @m.xdac.xmsink5_0.msky130_fd_pr__nfet_01v8[vdsat] @m.xdac.xmcascode5.msky130_fd_pr__nfet_03v3_nvt[vdsat]

* CODE SWEEP
dc vword 0 63 1
let supply = v(vdd)[0]
let diff = v(outp) - v(outn)
let current = i(vmeterp) - i(vmetern)
let unit_step = (current[63] - current[0]) / 63
let dnl = (current[1,63] - current[0,62]) / unit_step - 1
let lsb = (diff[0] - diff[63]) / 63
let steps = diff[0,62] - diff[1,63]
let unit_ua = i(vmeterp)[63] * 1e6 / 63
let lsb_mv = lsb * 1000
echo "unit_ua $&unit_ua"
echo "lsb_mv $&lsb_mv"
let code0 = diff[0] * 1000
let code31 = diff[31] * 1000
let code32 = diff[32] * 1000
let code33 = diff[33] * 1000
let code63 = diff[63] * 1000
echo "diff_mv code0 $&code0 code31 $&code31 code32 $&code32 code33 $&code33 code63 $&code63"
let zero_lsb = -current[32] / unit_step
echo "code32_lsb $&zero_lsb"
let step_mv = steps * 1000
let step_min = vecmin(step_mv)
let step_max = vecmax(step_mv)
echo "step_mv min $&step_min max $&step_max"
let dnl_min = vecmin(dnl)
let dnl_max = vecmax(dnl)
let dnl_msb = dnl[31]
echo "dnl_lsb msb $&dnl_msb min $&dnl_min max $&dnl_max"

* SWITCHES AND SINKS
let leak_outp = i(vmeterp)[0] * 1e6
let leak_outn = i(vmetern)[63] * 1e6 - unit_ua
echo "off_leak_ua outp_code0 $&leak_outp outn_code63 $&leak_outn"
let sink_vdsat = @m.xdac.xmsink5_0.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_vdsat = @m.xdac.xmcascode5.msky130_fd_pr__nfet_03v3_nvt[vdsat]
let sink_margin = v(xdac.sink5) - sink_vdsat
let cascode_margin = v(xdac.bit5) - v(xdac.sink5) - cascode_vdsat
let sink_outp = sink_margin[63]
let sink_outn = sink_margin[0]
let cascode_outp = cascode_margin[63]
let cascode_outn = cascode_margin[0]
echo "bit5_sink_margin_v outp_side $&sink_outp outn_side $&sink_outn"
echo "bit5_cascode_margin_v outp_side $&cascode_outp outn_side $&cascode_outn"

* CALIBRATION SHIFT AT CODE 32
alter vcal dc = $&supply
dc vword 32 32 1
let shift = v(outp) - v(outn) - dc1.diff[32]
let shift_mv = shift * 1000
let shift_lsb = shift / dc1.lsb
echo "cal_shift_mv $&shift_mv"
echo "cal_shift_lsb $&shift_lsb"
.endc
.end

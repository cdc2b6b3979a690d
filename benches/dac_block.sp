* DASLA trim DAC alone, differential output current over the code range

* SUPPLY AND BIAS
* A four-unit diode at the input tail's 27.3 uA a unit stands for dasla_bias on vbn. The
* taps sit 72 mV apart at the reference's levels.
vdd vdd 0 {vdd}
ibias vdd vbn 109u
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625
vtap_lo tap_lo 0 1.09
vtap_hi tap_hi 0 1.162

* CODE
* The code word is swept as one voltage and split into bits, as in the chain's dac bench.
vword word 0 0
bcode5 code5 0 v = {vdd} * (floor(v(word) / 32) - 2 * floor(v(word) / 64))
bcode4 code4 0 v = {vdd} * (floor(v(word) / 16) - 2 * floor(v(word) / 32))
bcode3 code3 0 v = {vdd} * (floor(v(word) / 8) - 2 * floor(v(word) / 16))
bcode2 code2 0 v = {vdd} * (floor(v(word) / 4) - 2 * floor(v(word) / 8))
bcode1 code1 0 v = {vdd} * (floor(v(word) / 2) - 2 * floor(v(word) / 4))
bcode0 code0 0 v = {vdd} * (floor(v(word)) - 2 * floor(v(word) / 2))
vcal cal_short 0 0

* OUTPUTS
* The input stage's loads hold x1 about 0.3 V under the supply.
voutp outp 0 {vdd - 0.3}
voutn outn 0 {vdd - 0.3}

xdut vdd 0 vbn tap_hi tap_lo cal_short code5 code4 code3 code2 code1 code0 outp outn dasla_dac

.control
save i(voutp) i(voutn)
dc vword 0 63 1

* FIGURES
* A set bit sinks from outp, so the difference rises with the code.
let sink = i(voutn) - i(voutp)
let step = sink[33] - sink[32]
let span_ratio = (sink[63] - sink[0]) / (63 * step)
let step_ua = step * 1e6
echo "step_ua = $&step_ua"
echo "span_ratio = $&span_ratio"
.endc
.end

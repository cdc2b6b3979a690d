* Thermal noise of each poly resistor model in the design, against 4kTR at tt
.include ../../build/hdr/tt.sp

* RESISTORS, EACH FED BY ITS OWN NOISELESS CURRENT SOURCE
igeneric 0 generic dc 100u ac 1
xgeneric generic 0 sky130_fd_pr__res_generic_po W=1 L=20 m=1
ifixed 0 fixed dc 100u ac 1
xfixed fixed 0 0 sky130_fd_pr__res_high_po_5p73 L=7.9 mult=1 m=1
iwide 0 wide dc 100u ac 1
xwide wide 0 0 sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1

.control
set num_threads=1
let four_kt = 4 * 1.380649e-23 * (273.15 + 27)

* The resistance comes from the operating point, not from the drawn size.
op
let generic_po_ohm = v(generic) / 100u
let high_po_5p73_ohm = v(fixed) / 100u
let high_po_ohm = v(wide) / 100u
echo "generic_po_ohm = $&generic_po_ohm"
echo "high_po_5p73_ohm = $&high_po_5p73_ohm"
echo "high_po_ohm = $&high_po_ohm"

* 10 MHz lies far below the pole of each body capacitance.
noise v(generic) igeneric lin 1 10e6 10e6
let generic_po_ratio = noise1.onoise_spectrum^2 / (op1.four_kt * op1.generic_po_ohm)
echo "generic_po_ratio = $&generic_po_ratio"
noise v(fixed) ifixed lin 1 10e6 10e6
let high_po_5p73_ratio = noise2.onoise_spectrum^2 / (op1.four_kt * op1.high_po_5p73_ohm)
echo "high_po_5p73_ratio = $&high_po_5p73_ratio"
noise v(wide) iwide lin 1 10e6 10e6
let high_po_ratio = noise3.onoise_spectrum^2 / (op1.four_kt * op1.high_po_ohm)
echo "high_po_ratio = $&high_po_ratio"
.endc
.end

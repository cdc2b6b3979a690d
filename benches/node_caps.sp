* DASLA effective capacitance of each node pair of the gain path, code 32
.include $ROOT/spice/dasla.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/code32.sp
vdrive drive 0 dc 0

* INJECTION
* One pair at a time carries 1 A in at the p side and out at the n side. Each
* side then sees half of the differential impedance, and the imaginary part of
* its admittance gives the capacitance that side carries, the next stage's
* Miller part included. It is read at 2 GHz, near the chain's bandwidth,
* because it moves with frequency: the Miller part falls as the next stage
* loses gain, and at the Cherry-Hooper outputs the feedback loop's own phase
* shows in it (mid reads 76 fF at 100 MHz and 100 fF at 5 GHz at ss_hot).
ix1p 0 xdut.x1p dc 0 ac 0
ix1n xdut.x1n 0 dc 0 ac 0
imidp 0 xdut.midp dc 0 ac 0
imidn xdut.midn 0 dc 0 ac 0
ix3p 0 xdut.x3p dc 0 ac 0
ix3n xdut.x3n 0 dc 0 ac 0
ioutp 0 OUTP dc 0 ac 0
ioutn OUTN 0 dc 0 ac 0

.control
op
alter ix1p ac = 1
alter ix1n ac = 1
ac lin 1 2e9 2e9
let x1_cap_ff = imag(2 / (v(xdut.x1p) - v(xdut.x1n))) / (2 * pi * 2e9) * 1e15
echo "x1_cap_ff = $&x1_cap_ff"
alter ix1p ac = 0
alter ix1n ac = 0

alter imidp ac = 1
alter imidn ac = 1
ac lin 1 2e9 2e9
let mid_cap_ff = imag(2 / (v(xdut.midp) - v(xdut.midn))) / (2 * pi * 2e9) * 1e15
echo "mid_cap_ff = $&mid_cap_ff"
alter imidp ac = 0
alter imidn ac = 0

alter ix3p ac = 1
alter ix3n ac = 1
ac lin 1 2e9 2e9
let x3_cap_ff = imag(2 / (v(xdut.x3p) - v(xdut.x3n))) / (2 * pi * 2e9) * 1e15
echo "x3_cap_ff = $&x3_cap_ff"
alter ix3p ac = 0
alter ix3n ac = 0

alter ioutp ac = 1
alter ioutn ac = 1
ac lin 1 2e9 2e9
let out_cap_ff = imag(2 / (v(OUTP) - v(OUTN))) / (2 * pi * 2e9) * 1e15
echo "out_cap_ff = $&out_cap_ff"
alter ioutp ac = 0
alter ioutn ac = 0
.endc
.end

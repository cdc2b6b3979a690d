* DASLA whole-chain small-signal AC at code 32
.include $ROOT/spice/dasla.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/code32.sp
vdrive drive 0 dc 0 ac 1

.control
op
let src = v(xdut.xinput.src)
echo "pair_source_v = $&src"

ac dec 50 1e6 20e9
let pins = v(INP) - v(INN)
let pin_mag = mag(pins)
let chain = db(v(OUTP) - v(OUTN)) - db(pins)
let ch1 = db(v(xdut.midp) - v(xdut.midn)) - db(v(xdut.x1p) - v(xdut.x1n))
let ch2 = db(v(xdut.x3p) - v(xdut.x3n)) - db(v(xdut.midp) - v(xdut.midn))
meas ac ratio find pin_mag at=1e6
meas ac gain find chain at=1e7
meas ac ch1_mid find ch1 at=1e7
meas ac ch1_max max ch1
meas ac ch2_mid find ch2 at=1e7
meas ac ch2_max max ch2
let drop = chain - gain
meas ac f3db when drop=-3 fall=1
wrdata ac.dat chain

* FIGURES
let bw_ghz = f3db / 1e9
let ch1_peaking_db = ch1_max - ch1_mid
let ch2_peaking_db = ch2_max - ch2_mid
echo "pin_ratio = $&ratio"
echo "gain_db = $&gain"
echo "bw_ghz = $&bw_ghz"
echo "ch1_peaking_db = $&ch1_peaking_db"
echo "ch2_peaking_db = $&ch2_peaking_db"
.endc
.end

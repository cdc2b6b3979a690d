* DASLA output noise to 2 GHz over midband gain, from .noise
.include $ROOT/spice/dasla.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/code32.sp
vdrive drive 0 dc 0 ac 1

.control
ac lin 1 1e7 1e7
let gain = mag(v(OUTP) - v(OUTN)) / mag(v(INP) - v(INN))

noise v(OUTP,OUTN) vdrive dec 20 1e6 2e9
setplot noise2
let in_noise_uvrms = onoise_total / ac1.gain * 1e6
echo "in_noise_uvrms = $&in_noise_uvrms"
.endc
.end

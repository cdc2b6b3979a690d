* DASLA input-referred offset at code 32, DC sweep
.include $ROOT/spice/dasla.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/code32.sp
vdrive drive 0 dc 0

.control
save OUTP OUTN INP INN
dc vdrive -60m 60m 0.05m
let out = v(OUTP) - v(OUTN)
let pins = v(INP) - v(INN)
meas dc zero_drive when out=0 cross=1
let pin_ratio = (pins[length(pins) - 1] - pins[0]) / 120m

* The offset is the pin voltage that must be added to the input to null the output.
let offset_mv = -zero_drive * pin_ratio * 1000
echo "offset_mv = $&offset_mv"
.endc
.end

* DASLA input-referred offset at code 32, DC search across the null
.include $ROOT/spice/dasla.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/code32.sp

* SOURCE DRIVE
* The offset is read at the pins, so the source needs no scaling.
vdrive drive 0 dc 0

* DC POINTS
.option noinit

.control
option noopiter
save OUTP OUTN INP INN xdut.tap_hi xdut.tap_lo
set null_source = vdrive

* The offset is a few millivolts and the output limits within one of them, so the
* first sweep runs at 2 mV steps about zero.
set null_guess = 0
set null_first_step = 2m
* Out of the HSPICE mode at the script's read, so that each point of a sweep
* starts from the one before.
unset ngbehavior
source $ROOT/benches/control/dc_null_sweep.ngs

* The offset is the pin voltage that must be added to the input to null the output.
let offset_mv = -null_pins * 1000
echo "dc_points = $&null_points"
echo "offset_mv = $&offset_mv"
.endc
.end

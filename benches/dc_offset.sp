* DASLA input-referred offset at code 32, DC search across the null
.include $ROOT/spice/dasla.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/code32.sp

* SOURCE DRIVE
* The offset is read at the pins, so the source needs no scaling.
vdrive drive 0 dc 0

* DC POINTS
* The search (benches/control/dc_null.ngs) takes each point from the operating
* point of a transient, where .ic holds the latch at comp = 0.
.ic v(xdut.xlatch.q)=0 v(xdut.xlatch.qb)={vdd}
.csparam half={vdd/2}
.option noinit

.control
option noopiter
save OUTP OUTN INP INN xdut.xlatch.q xdut.xlatch.qb
set null_source = vdrive

* The offset is a few millivolts and the output limits within one of them, so the
* walk starts at 2 mV steps from zero rather than bracketing with 20 mV steps.
set null_guess = 0
set null_first_step = 2m
source $ROOT/benches/control/dc_null.ngs

* The offset is the pin voltage that must be added to the input to null the output.
let offset_mv = -null_pins * 1000
echo "dc_points = $&null_points"
echo "offset_mv = $&offset_mv"
.endc
.end

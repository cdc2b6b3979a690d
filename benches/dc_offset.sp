* DASLA input-referred offset at code 32, slow input ramp
.include $ROOT/spice/dasla.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/code32.sp

* SOURCE DRIVE
* A DC sweep would restart the latch's SR pair at its metastable point at every
* step and take minutes, so the input is ramped slowly in a transient instead.
* The offset is read at the pins, so the source needs no scaling. At about 20 mV/us
* at the pins the chain delay of under 1 ns shifts the crossing by under 0.02 mV.
vdrive drive 0 pwl(0 -60m 100n -60m 3100n 60m)

.control
save OUTP OUTN INP INN
tran 1n 3100n 0 2n
let out = v(OUTP) - v(OUTN)
let pins = v(INP) - v(INN)
meas tran zero_at when out=0 cross=1 from=100n
meas tran zero_pins find pins at=zero_at

* The offset is the pin voltage that must be added to the input to null the output.
let offset_mv = -zero_pins * 1000
echo "offset_mv = $&offset_mv"
.endc
.end

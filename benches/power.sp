* DASLA supply power, idle data path, latch clock stopped
.include $ROOT/spice/dasla.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/code32.sp
vdrive drive 0 dc 0
.csparam supply = {vdd}

.control
save vdd#branch
tran 0.1n 200n
meas tran supply_current avg i(vdd) from=100n to=200n
let power_mw = -supply_current * supply * 1000
echo "power_mw = $&power_mw"
.endc
.end

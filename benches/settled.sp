* DASLA settled differential output of the fully switched driver, DC
.include $ROOT/spice/dasla.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/code32.sp

* SOURCE DRIVE
* 200 mV at the source is about 100 mV at the pins, far beyond any untrimmed offset.
vdrive drive 0 dc 0.2
.ic v(xdut.xlatch.q)=0 v(xdut.xlatch.qb)={vdd}

.control
* Each level is the operating point that opens a transient, the only DC
* solution of this chain that keeps the latch's .ic (see dc_null.ngs).
setplot const
let high = 0
let low = 0
let margin = 1
let tail_difference = 0

tran 1p 1p 0 1p
let const.high = v(OUTP)[0] - v(OUTN)[0]
let const.tail_difference = v(xdut.xdriver.t)[0] - v(xdut.xswing.tr)[0]
let tail = v(xdut.xdriver.t)[0] - @m.xdut.xdriver.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let cascode = v(xdut.xdriver.s)[0] - v(xdut.xdriver.t)[0] - @m.xdut.xdriver.xmc.msky130_fd_pr__nfet_01v8[vdsat]
let replica_tail = v(xdut.xswing.tr)[0] - @m.xdut.xswing.xmrt.msky130_fd_pr__nfet_01v8[vdsat]
let replica_cascode = v(xdut.xswing.sr)[0] - v(xdut.xswing.tr)[0] - @m.xdut.xswing.xmrc.msky130_fd_pr__nfet_01v8[vdsat]
let const.margin = min(min(tail, cascode), min(replica_tail, replica_cascode))
destroy all

alter vdrive dc = -0.2
tran 1p 1p 0 1p
let const.low = v(OUTP)[0] - v(OUTN)[0]
let tail = v(xdut.xdriver.t)[0] - @m.xdut.xdriver.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let cascode = v(xdut.xdriver.s)[0] - v(xdut.xdriver.t)[0] - @m.xdut.xdriver.xmc.msky130_fd_pr__nfet_01v8[vdsat]
let replica_tail = v(xdut.xswing.tr)[0] - @m.xdut.xswing.xmrt.msky130_fd_pr__nfet_01v8[vdsat]
let replica_cascode = v(xdut.xswing.sr)[0] - v(xdut.xswing.tr)[0] - @m.xdut.xswing.xmrc.msky130_fd_pr__nfet_01v8[vdsat]
let const.margin = min(margin, min(min(tail, cascode), min(replica_tail, replica_cascode)))
destroy all

* FIGURES
let settled_dc_mv = (high - low) * 1000
let stack_margin_mv = margin * 1000
let tail_difference_mv = tail_difference * 1000
echo "settled_dc_mv = $&settled_dc_mv"
echo "stack_margin_mv = $&stack_margin_mv"
echo "tail_difference_mv = $&tail_difference_mv"
.endc
.end

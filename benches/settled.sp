* DASLA settled differential output of the fully switched driver, DC
.include $ROOT/spice/dasla.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/code32.sp

* SOURCE DRIVE
* 200 mV at the source is about 100 mV at the pins, far beyond any untrimmed offset.
vdrive drive 0 dc 0.2
.ic v(xdut.xlatch.q)=0 v(xdut.xlatch.qb)={vdd}

* STACKS OF THE DRAWN DRIVER
* Extraction renumbers the devices, so each tail and cascode is read from one finger
* of its size here, outside the chain, whose terminals the controlled sources hold
* at the nets of that device.
edriver_vtail driver_vtail 0 xdut.vtail 0 1
edriver_vcas driver_vcas 0 xdut.vcas 0 1
edriver_t driver_t 0 xdut.xdriver.t 0 1
edriver_s driver_s 0 xdut.xdriver.s 0 1
edriver_tr driver_tr 0 xdut.xdriver.tr 0 1
edriver_sr driver_sr 0 xdut.xdriver.sr 0 1
xunit_tail driver_t driver_vtail 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
xunit_cascode driver_s driver_vcas driver_t 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xunit_replica_tail driver_tr driver_vtail 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
xunit_replica_cascode driver_sr driver_vcas driver_tr 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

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
let const.tail_difference = v(xdut.xdriver.t)[0] - v(xdut.xdriver.tr)[0]
let tail = v(xdut.xdriver.t)[0] - @m.xunit_tail.msky130_fd_pr__nfet_01v8[vdsat]
let cascode = v(xdut.xdriver.s)[0] - v(xdut.xdriver.t)[0] - @m.xunit_cascode.msky130_fd_pr__nfet_01v8[vdsat]
let replica_tail = v(xdut.xdriver.tr)[0] - @m.xunit_replica_tail.msky130_fd_pr__nfet_01v8[vdsat]
let replica_cascode = v(xdut.xdriver.sr)[0] - v(xdut.xdriver.tr)[0] - @m.xunit_replica_cascode.msky130_fd_pr__nfet_01v8[vdsat]
let const.margin = min(min(tail, cascode), min(replica_tail, replica_cascode))
destroy all

alter vdrive dc = -0.2
tran 1p 1p 0 1p
let const.low = v(OUTP)[0] - v(OUTN)[0]
let tail = v(xdut.xdriver.t)[0] - @m.xunit_tail.msky130_fd_pr__nfet_01v8[vdsat]
let cascode = v(xdut.xdriver.s)[0] - v(xdut.xdriver.t)[0] - @m.xunit_cascode.msky130_fd_pr__nfet_01v8[vdsat]
let replica_tail = v(xdut.xdriver.tr)[0] - @m.xunit_replica_tail.msky130_fd_pr__nfet_01v8[vdsat]
let replica_cascode = v(xdut.xdriver.sr)[0] - v(xdut.xdriver.tr)[0] - @m.xunit_replica_cascode.msky130_fd_pr__nfet_01v8[vdsat]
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

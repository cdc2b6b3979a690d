* DASLA headroom of the current sources and cascodes at code 32
.include $ROOT/spice/dasla.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/code32.sp
vdrive drive 0 dc 0

* DEVICES MEANT TO BE SATURATED
* Kit devices, as pairs of instance path and model: those of the schematic blocks,
* and copies of the drawn blocks' devices (below). Each is read
* from its own vds and vdsat. Every device of the bias, the cascode gate
* line and the two replica loops is listed, diodes included. One device stands for
* others of its size only where they share drain and source: one sink for each bit,
* whose units share their net, and one of the 13 reference units on rep_out. The
* calibration unit carries no current at code 32 and is left out.
.control
* input stage and driver
set saturated = ( xinput_tail nfet_01v8 )
set saturated = ( $saturated xunit_tail nfet_01v8 xunit_cascode nfet_01v8 )

* swing replica, its loop amplifier and the cascode gate line
set saturated = ( $saturated xunit_replica_tail nfet_01v8 xunit_replica_cascode nfet_01v8 )
set saturated = ( $saturated xunit_replica_pair nfet_01v8_lvt )
set saturated = ( $saturated xdut.xswing.xmta nfet_01v8 xdut.xswing.xmir nfet_01v8 xdut.xswing.xmis nfet_01v8 )
set saturated = ( $saturated xdut.xswing.xmlr pfet_01v8_lvt xdut.xswing.xmls pfet_01v8_lvt )
set saturated = ( $saturated xdut.xswing.xmor pfet_01v8_lvt xdut.xswing.xmos pfet_01v8_lvt )
set saturated = ( $saturated xdut.xswing.xmnd nfet_01v8 xdut.xswing.xmno nfet_01v8 )
set saturated = ( $saturated xdut.xswing.xmr nfet_01v8 xdut.xswing.xmpd pfet_01v8 )
set saturated = ( $saturated xdut.xswing.xmps pfet_01v8 xdut.xswing.xmb nfet_01v8 )

* trim DAC sinks and cascodes
set saturated = ( $saturated xdut.xdac.xmsink0_0 nfet_01v8 xdut.xdac.xmsink1_0 nfet_01v8 )
set saturated = ( $saturated xdut.xdac.xmsink2_0 nfet_01v8 xdut.xdac.xmsink3_0 nfet_01v8 )
set saturated = ( $saturated xdut.xdac.xmsink4_0 nfet_01v8 xdut.xdac.xmsink5_0 nfet_01v8 )
set saturated = ( $saturated xdut.xdac.xmsink_fixed nfet_01v8 xdut.xdac.xmcascode_fixed nfet_03v3_nvt )
set saturated = ( $saturated xdut.xdac.xmcascode0 nfet_03v3_nvt xdut.xdac.xmcascode1 nfet_03v3_nvt )
set saturated = ( $saturated xdut.xdac.xmcascode2 nfet_03v3_nvt xdut.xdac.xmcascode3 nfet_03v3_nvt )
set saturated = ( $saturated xdut.xdac.xmcascode4 nfet_03v3_nvt xdut.xdac.xmcascode5 nfet_03v3_nvt )

* trim DAC gm replica and its loop amplifier
set saturated = ( $saturated xdut.xdac.xmrep_tail nfet_01v8 xdut.xdac.xmref_0 nfet_01v8 )
set saturated = ( $saturated xdut.xdac.xmrep_hi nfet_01v8_lvt xdut.xdac.xmrep_lo nfet_01v8_lvt )
set saturated = ( $saturated xdut.xdac.xmload_ref pfet_01v8_lvt xdut.xdac.xmload_out pfet_01v8_lvt )
set saturated = ( $saturated xdut.xdac.xmamp_tail nfet_01v8 xdut.xdac.xmamp_in nfet_01v8_lvt xdut.xdac.xmamp_fb nfet_01v8_lvt )
set saturated = ( $saturated xdut.xdac.xmamp_mirror pfet_01v8_lvt xdut.xdac.xmamp_out pfet_01v8_lvt )

* bias
set saturated = ( $saturated xdut.xbias.xmdeg nfet_01v8 xdut.xbias.xmvbn nfet_01v8 xdut.xbias.xmcas nfet_01v8_lvt )
set saturated = ( $saturated xdut.xbias.xmpout pfet_01v8 xdut.xbias.xmpcas pfet_01v8 )
set saturated = ( $saturated xdut.xbias.xmref nfet_01v8 xdut.xbias.xmpdiode pfet_01v8 xdut.xbias.xmweak nfet_01v8_lvt )

* reference, dasla_ref
set saturated = ( $saturated xdut.xref.xmpa pfet_01v8_lvt xdut.xref.xmpb pfet_01v8_lvt xdut.xref.xmps pfet_01v8_lvt )
set saturated = ( $saturated xdut.xref.xmpt pfet_01v8_lvt xdut.xref.xmpx pfet_01v8_lvt )
set saturated = ( $saturated xdut.xref.xmia nfet_01v8_lvt xdut.xref.xmib nfet_01v8_lvt )
set saturated = ( $saturated xdut.xref.xmlo pfet_01v8_lvt xdut.xref.xmld pfet_01v8_lvt )
set saturated = ( $saturated xdut.xref.xmnt nfet_01v8 xdut.xref.xmtd nfet_01v8 xdut.xref.xmns nfet_01v8 xdut.xref.xmnsd nfet_01v8 )

* loss-of-signal detector, dasla_los
set saturated = ( $saturated xdut.xlos.xmap nfet_01v8_lvt xdut.xlos.xman nfet_01v8_lvt xdut.xlos.xmat nfet_01v8 )
set saturated = ( $saturated xdut.xlos.xmpr pfet_01v8_lvt )
set saturated = ( $saturated xdut.xlos.xmr1p nfet_01v8_lvt xdut.xlos.xmr1n nfet_01v8_lvt xdut.xlos.xmr1t nfet_01v8 )
set saturated = ( $saturated xdut.xlos.xmr2p nfet_01v8_lvt xdut.xlos.xmr2n nfet_01v8_lvt xdut.xlos.xmr2t nfet_01v8 )
set saturated = ( $saturated xdut.xlos.xmsp nfet_01v8_lvt xdut.xlos.xmsn nfet_01v8_lvt xdut.xlos.xmtp nfet_01v8_lvt xdut.xlos.xmtn nfet_01v8_lvt )
set saturated = ( $saturated xdut.xlos.xmwt nfet_01v8 xdut.xlos.xmda pfet_01v8_lvt xdut.xlos.xmdb pfet_01v8_lvt )
set saturated = ( $saturated xdut.xlos.xmob pfet_01v8_lvt xdut.xlos.xmnd nfet_01v8 )
.endc

* TAIL OF THE DRAWN INPUT STAGE
* Extraction renumbers the input stage's devices, so its tail is read from one of its
* 110 fingers here, outside the chain, whose terminals the sources hold at its nets.
einput_src input_src 0 xdut.xinput.src 0 1
einput_vbn input_vbn 0 xdut.vbn 0 1
xinput_tail input_src input_vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* STACKS OF THE DRAWN DRIVER
* Extraction renumbers the devices, so each device of the driver's and the replica's
* stacks is read from one finger of its size here, outside the chain, whose terminals
* the controlled sources hold at the nets of that device.
edriver_vtail driver_vtail 0 xdut.vtail 0 1
edriver_vcas driver_vcas 0 xdut.vcas 0 1
edriver_vsw driver_vsw 0 xdut.vsw 0 1
edriver_t driver_t 0 xdut.xdriver.t 0 1
edriver_s driver_s 0 xdut.xdriver.s 0 1
edriver_tr driver_tr 0 xdut.xdriver.tr 0 1
edriver_sr driver_sr 0 xdut.xdriver.sr 0 1
edriver_rp driver_rp 0 xdut.rp 0 1
xunit_tail driver_t driver_vtail 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
xunit_cascode driver_s driver_vcas driver_t 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xunit_replica_tail driver_tr driver_vtail 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
xunit_replica_cascode driver_sr driver_vcas driver_tr 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xunit_replica_pair driver_rp driver_vsw driver_sr 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0

* Tails of the drawn core, by the name of their source net. Extraction renumbers the
* devices, so each tail's vdsat comes from one tail unit here, outside the chain,
* whose gate and drain the controlled sources hold at vbn and at that net.
.control
set core_tails = ( ch1_s1 ch1_s2 ch2_s1 ch2_s2 )
.endc
egate replica_gate 0 xdut.vbn 0 1
ech1_s1 replica_ch1_s1 0 xdut.xcore.ch1_s1 0 1
ech1_s2 replica_ch1_s2 0 xdut.xcore.ch1_s2 0 1
ech2_s1 replica_ch2_s1 0 xdut.xcore.ch2_s1 0 1
ech2_s2 replica_ch2_s2 0 xdut.xcore.ch2_s2 0 1
xreplica_ch1_s1 replica_ch1_s1 replica_gate 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xreplica_ch1_s2 replica_ch1_s2 replica_gate 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xreplica_ch2_s1 replica_ch2_s1 replica_gate 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xreplica_ch2_s2 replica_ch2_s2 replica_gate 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* OPERATING POINT
* Taken from the opening of a transient, where .ic holds the latch (doc/failures.md).
.ic v(xdut.xlatch.q)=0 v(xdut.xlatch.qb)={vdd}
.option noinit

.control
option noopiter
* ngspice reads a dot after a variable as part of its name, so the parts of each
* device parameter are joined from variables.
set kit = .msky130_fd_pr__
set vds_field = [vds]
set vdsat_field = [vdsat]
save all
let is_model = 0
foreach word $saturated
  if is_model
    set name = @m.$device$kit$word
    save $name$vds_field $name$vdsat_field
  else
    set device = $word
  end
  let is_model = not is_model
end
set replica_model = nfet_01v8
foreach tail $core_tails
  set name = @m.xreplica_$tail$kit$replica_model
  save $name$vdsat_field
end
tran 1p 1p 0 1p

* MARGINS
let least = 10
set least_device = none
let count = 0
let is_model = 0
foreach word $saturated
  if is_model
    set name = @m.$device$kit$word
    let vds = abs($name$vds_field)
    let vds = vds[0]
    let vdsat = abs($name$vdsat_field)
    let vdsat = vdsat[0]
    let margin = vds - vdsat
    let margin_mv = margin * 1000
    echo "margin of $device is $&margin_mv mV (vds $&vds V, vdsat $&vdsat V)"
    if margin lt least
      let least = margin
      set least_device = $device
    end
    let count = count + 1
  else
    set device = $word
  end
  let is_model = not is_model
end
foreach tail $core_tails
  set name = @m.xreplica_$tail$kit$replica_model
  let vdsat = $name$vdsat_field
  let vdsat = vdsat[0]
  let vds = v(xdut.xcore.$tail)
  let vds = vds[0]
  let margin = vds - vdsat
  let margin_mv = margin * 1000
  echo "margin of the core tail at $tail is $&margin_mv mV (vds $&vds V, vdsat $&vdsat V)"
  if margin lt least
    let least = margin
    set least_device = xcore.$tail
  end
  let count = count + 1
end

* FIGURES
let headroom_mv = least * 1000
echo "least margin at $least_device"
echo "headroom_devices = $&count"
echo "headroom_mv = $&headroom_mv"
.endc
.end

* dasla_bias: vbn line and an 80-finger tail copy against the reference unit
.include ../../build/hdr/tt.sp
* corner: change tt above to ss_cold, ss_hot, ff_cold or ff_hot
.include ../../build/netlist/dasla_bias.spice

* BENCH
vsupply vdd 0 {vdd}
iref vdd iref 100u
xbias vdd 0 iref vbn dasla_bias

* TAIL COPY AT VDS 0.45 V, THE MIDDLE OF THE TAILS
vtail drain 0 0.45
xtail drain vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=160 nf=80 ad=23.2 as=23.78 pd=183.2 ps=187.78
+ nrd=0.0018 nrs=0.0018 sa=0 sb=0 sd=0

.control
save all @m.xbias.xmvbn.msky130_fd_pr__nfet_01v8[id]
op
let tail_ua = -i(vtail) * 1e6
let unit_ua = @m.xbias.xmvbn.msky130_fd_pr__nfet_01v8[id] * 1e6 / 4
let tail_error_pct = (tail_ua / (80 * unit_ua) - 1) * 100
echo "vbn_v $&v(vbn)"
echo "vref_v $&v(iref)"
echo "reference_drain_v $&v(xbias.nref)"
echo "unit_ua $&unit_ua"
echo "tail_ua $&tail_ua"
echo "tail_error_pct $&tail_error_pct"
.endc
.end

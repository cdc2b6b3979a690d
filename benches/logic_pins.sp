* DASLA logic pins: input thresholds of the first cells and CAL_DONE drive
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vsupply VDD 0 {vdd}

* LOGIC INPUT CELLS
* The first cells behind the pins in the routed logic (make flow): CLK drives
* the clock tree's root clkbuf_8, RST_N and CAL_EN each a clkdlybuf4s15_1.
vlogic logic_in 0 dc 0
xclk_in logic_in 0 0 VDD VDD clk_out sky130_fd_sc_hd__clkbuf_8
xctl_in logic_in 0 0 VDD VDD ctl_out sky130_fd_sc_hd__clkdlybuf4s15_1

* CAL_DONE DRIVERS
* buf_2 is the output buffer of the simulated logic (spice/dasla_logic.sp), and
* clkdlybuf4s15_1 the output cell of the routed logic. Each output is forced
* 10 mV and 200 mV from the rail it drives.
.param near=0.01 far=0.2
xbuf_h1 VDD 0 0 VDD VDD buf_h1 sky130_fd_sc_hd__buf_2
xbuf_h2 VDD 0 0 VDD VDD buf_h2 sky130_fd_sc_hd__buf_2
xbuf_l1 0 0 0 VDD VDD buf_l1 sky130_fd_sc_hd__buf_2
xbuf_l2 0 0 0 VDD VDD buf_l2 sky130_fd_sc_hd__buf_2
vbuf_h1 buf_h1 0 {vdd - near}
vbuf_h2 buf_h2 0 {vdd - far}
vbuf_l1 buf_l1 0 {near}
vbuf_l2 buf_l2 0 {far}
xdly_h1 VDD 0 0 VDD VDD dly_h1 sky130_fd_sc_hd__clkdlybuf4s15_1
xdly_h2 VDD 0 0 VDD VDD dly_h2 sky130_fd_sc_hd__clkdlybuf4s15_1
xdly_l1 0 0 0 VDD VDD dly_l1 sky130_fd_sc_hd__clkdlybuf4s15_1
xdly_l2 0 0 0 VDD VDD dly_l2 sky130_fd_sc_hd__clkdlybuf4s15_1
vdly_h1 dly_h1 0 {vdd - near}
vdly_h2 dly_h2 0 {vdd - far}
vdly_l1 dly_l1 0 {near}
vdly_l2 dly_l2 0 {far}

.csparam near = {near}
.csparam supply = {vdd}

.control
* CAL_DONE DRIVE
* Currents are positive out of a high output and into a low one.
op
let done_ioh_ma = i(vbuf_h2) * 1000
let done_iol_ma = -i(vbuf_l2) * 1000
let done_roh_ohm = near / i(vbuf_h1)
let done_rol_ohm = near / -i(vbuf_l1)
let routed_ioh_ma = i(vdly_h2) * 1000
let routed_iol_ma = -i(vdly_l2) * 1000
let routed_roh_ohm = near / i(vdly_h1)
let routed_rol_ohm = near / -i(vdly_l1)
echo "done_ioh_ma = $&done_ioh_ma"
echo "done_iol_ma = $&done_iol_ma"
echo "done_roh_ohm = $&done_roh_ohm"
echo "done_rol_ohm = $&done_rol_ohm"
echo "routed_ioh_ma = $&routed_ioh_ma"
echo "routed_iol_ma = $&routed_iol_ma"
echo "routed_roh_ohm = $&routed_roh_ohm"
echo "routed_rol_ohm = $&routed_rol_ohm"

* INPUT THRESHOLDS
* The input at which each cell's output crosses half the supply.
dc vlogic 0 $&supply 1m
let half = supply / 2
meas dc clk_cross when v(clk_out) = $&half rise=1
meas dc ctl_cross when v(ctl_out) = $&half rise=1
let clk_vth_v = clk_cross
let ctl_vth_v = ctl_cross
echo "clk_vth_v = $&clk_vth_v"
echo "ctl_vth_v = $&ctl_vth_v"
.endc
.end

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* d_cosim vectors, most significant bit first
*   din  = {comp, cal_en, rst_n, clk}
*   dout = {cal_done, latch_clk, cal_short, code[5:0]}

.subckt dasla_logic vdd vss clk rst_n cal_en comp code5 code4 code3 code2 code1 code0
+ cal_short latch_clk cal_done

* INPUT BRIDGES
* Thresholds and the output high level follow the vdd parameter of the corner
* header, so every deck that uses this cell must define vdd.
abridge_in [%vd(comp vss) %vd(cal_en vss) %vd(rst_n vss) %vd(clk vss)]
+ [comp_d cal_en_d rst_n_d clk_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* CALIBRATION LOGIC
* The 200 ps output delay stands in for the clock-to-output time of the flops.
acal [comp_d cal_en_d rst_n_d clk_d]
+ [cal_done_d latch_clk_d cal_short_d code5_d code4_d code3_d code2_d code1_d code0_d] logic_core
.model logic_core d_cosim simulation="$ROOT/build/cosim/dasla_cal_cosim.so" delay=200p

* OUTPUT BRIDGES
* The bridge edges are set to 100 ps because XSPICE defaults to 1 ns, and the
* buffers below give the analog blocks CMOS edges and drive from the supply.
abridge_out [cal_done_d latch_clk_d cal_short_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [%vd(cal_done_a vss) %vd(latch_clk_a vss) %vd(cal_short_a vss) %vd(code5_a vss) %vd(code4_a vss)
+ %vd(code3_a vss) %vd(code2_a vss) %vd(code1_a vss) %vd(code0_a vss)] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=100p t_fall=100p

* OUTPUT BUFFERS
xbuf_done  cal_done_a  vss vss vdd vdd cal_done  sky130_fd_sc_hd__buf_2
xbuf_latch latch_clk_a vss vss vdd vdd latch_clk sky130_fd_sc_hd__buf_2
xbuf_short cal_short_a vss vss vdd vdd cal_short sky130_fd_sc_hd__buf_2
xbuf_code5 code5_a     vss vss vdd vdd code5     sky130_fd_sc_hd__buf_2
xbuf_code4 code4_a     vss vss vdd vdd code4     sky130_fd_sc_hd__buf_2
xbuf_code3 code3_a     vss vss vdd vdd code3     sky130_fd_sc_hd__buf_2
xbuf_code2 code2_a     vss vss vdd vdd code2     sky130_fd_sc_hd__buf_2
xbuf_code1 code1_a     vss vss vdd vdd code1     sky130_fd_sc_hd__buf_2
xbuf_code0 code0_a     vss vss vdd vdd code0     sky130_fd_sc_hd__buf_2

.ends dasla_logic

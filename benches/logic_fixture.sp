* Calibration logic with its 10 MHz bench clock, reset and enable.
* Every control input comes through 50 ohm with 200 ps edges.
.include $ROOT/spice/dasla_logic.sp

vclock clock_source 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
vreset reset_source 0 pwl(0 0 20n 0 20.2n {vdd})
venable enable_source 0 pwl(0 0 60n 0 60.2n {vdd})
rclock clock_source CLK 50
rreset reset_source RST_N 50
renable enable_source CAL_EN 50

xlogic VDD 0 CLK RST_N CAL_EN COMP CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CAL_SHORT LATCH_CLK CAL_DONE dasla_logic
ccal_done CAL_DONE 0 5f

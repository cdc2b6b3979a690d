* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* CLOCK, RESET AND ENABLE FROM 50 OHM SOURCES
* The including deck writes vreset and venable, and instances the model between
* inp, inn and outp, outn.
vclock clock_source 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
rclock clock_source clk 50
rreset reset_source rst_n 50
renable enable_source cal_en 50

* LOGIC
xlogic vdd vss clk rst_n cal_en comp code5 code4 code3 code2 code1 code0
+ cal_short latch_clk cal_done dasla_logic

* LOGIC LOADS
cload5 code5 0 20f
cload4 code4 0 20f
cload3 code3 0 20f
cload2 code2 0 20f
cload1 code1 0 20f
cload0 code0 0 20f
cload_short cal_short 0 50f
cload_latch latch_clk 0 20f
cload_done cal_done 0 10f

* COMPARATOR
* comp follows the sign of the model's output while latch_clk is high and
* holds it otherwise, as the StrongARM latch with its SR latch does.
bdecide decision 0 v = v(outp) > v(outn) ? {vdd} : 0
bhold 0 comp i = v(latch_clk) > {vdd/2} ? 1m*(v(decision) - v(comp)) : 0
chold comp 0 1p
rhold comp 0 1G

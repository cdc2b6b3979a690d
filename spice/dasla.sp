* DASLA analog top

.subckt dasla VDD VSS INP INN OUTP OUTN IREF CAL_SHORT CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 LATCH_CLK COMP LOS

* BIAS AND REFERENCE
xbias VDD VSS IREF vbn dasla_bias
xref VDD VSS vsw tap_hi tap_lo vpg dasla_ref

* INPUT STAGE AND TRIM
xinput VDD VSS INP INN CAL_SHORT vbn x1p x1n dasla_input
xdac VDD VSS vbn tap_hi tap_lo CAL_SHORT CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 x1p x1n dasla_dac

* GAIN CORE
xcore VDD VSS vbn x1p x1n x3p x3n midp midn dasla_core

* OUTPUT
xswing VDD VSS vbn vsw vtail vcas rp dasla_swing
xdriver VDD VSS vtail vcas vsw x3p x3n OUTP OUTN rp dasla_driver
xlatch VDD VSS LATCH_CLK OUTP OUTN COMP dasla_latch

* LOSS OF SIGNAL
xlos VDD VSS vbn CAL_SHORT midp midn LOS vpg dasla_los

.ends dasla

# DASLA

DASLA is a 2.5 Gb/s limiting amplifier IP in SKY130 (sky130A, 1.71 to 1.89 V, -40 to 85 C). It sits between a TIA and a CDR, takes 10 to 500 mVpp differential at a common mode of 1.1 to 1.3 V, and drives a limited 300 to 500 mVpp differential signal into 50 fF per side. At start-up it shorts its own input, finds a 6-bit trim code by successive approximation and then releases the input.

```
            IREF 100 uA
                |
           [dasla_bias] --- vbn to every tail, the DAC and the swing loop

           [dasla_ref] --- vsw ------------------------------------------> [dasla_swing]
             bandgap                                                            | vtail, vcas
                                                                                v
 INP --+--[dasla_input]--x1--[dasla_core: CH1 -- mid -- CH2]--x3--[dasla_driver]--+-- OUTP
 INN --+   50 ohm terms,  |                                                       +-- OUTN  (50 fF each)
           cal switches,  |                                                       |
           lvt pair       [dasla_dac] <-- code[5:0], cal_short              [dasla_latch]
                          ^           <-- tap_hi, tap_lo from dasla_ref           | comp
                          |          cal_short, latch_clk                         v
                          +---------------------------------------------- [dasla_cal] <-- CLK 10 MHz, RST_N, CAL_EN
                                                                                      --> CAL_DONE
```

## Results

The whole chain is transistors at every corner of the specification (tt, ss_cold, ss_hot, ff_cold, ff_hot), at both supply ends and both ends of the common-mode range where a row has `at` points. The gain core (dasla_core), the output driver with the swing loop's replica (dasla_driver) and the input stage (dasla_input) are drawn, and every whole-chain bench simulates their extraction (capacitance only). The trim DAC (dasla_dac) is drawn and checked on its own, but the chain still simulates its schematic (see "Drawn trim DAC"). The other leaf blocks are xschem schematics with estimated wire loads, and the calibration logic runs as RTL through d_cosim with the kit's standard cells as its output buffers. The datasheet, `doc/datasheet.md`, gives every row with its minimum, typical and maximum over the corners and the run behind it. Three runs made the figures below:

- **ext**: `signoff run signoff/dasla.toml` in `.ci/run` on a clean clone of this tree (17 min 0 s, 111.2 CPU minutes), every bench at every corner and `at` point, 20 mismatch draws a corner for cal, dc_offset and settled, at ss_cold, ff_cold, tt and ff_hot for startup and at tt and ff_hot for los. The loss-of-signal detector is in the top of every chain bench. `make datasheet-runs` repeats the same benches with the same seeds.
- **sch**: `signoff sim signoff/dasla.toml ac prbs --schematic` in `make datasheet-runs` of this tree, where the core, the driver and the input stage are their schematics, without the wire estimates that the drawn blocks' schematics have lost. The margins we hold before extraction are judged here.
- **core** and **driver**: `signoff run signoff/dasla_core.toml` and `signoff run signoff/dasla_driver.toml` in the same CI run, each drawn block alone (DRC, LVS, extraction and its own AC row). The drawn input stage's and DAC's own figures are in their sections, from `signoff run signoff/dasla_input.toml` and `signoff/dasla_dac.toml` (extracted) and `signoff sim ... --schematic` (schematic).

| Figure | Limit | Extracted core (ext) | Schematic (sch) | Design target |
|---|---|---|---|---|
| Small-signal gain | 32 dB min | 35.52 dB (ff_hot, 1.71 V, vicm 1.3 V) to 48.29 dB | 34.22 to 47.63 dB | 35 dB min on the schematic, missed by 0.78 dB (ff_hot) |
| -3 dB bandwidth | 1.7 GHz min | 1.820 GHz (ss_hot, 1.71 V, vicm 1.1 V) to 2.872 GHz | 2.228 to 3.536 GHz | 1.8 GHz extracted, met |
| Peaking of each Cherry-Hooper stage | 1 dB max | 0.00 dB | 0.00 dB | 0.5 dB max, met |
| Output swing, 10 and 500 mVpp in | 300 to 500 mVpp | 367.6 (ff_hot, 1.71 V, 10 mVpp) to 431.2 mVpp (ss_hot, 1.89 V, 500 mVpp) | 353.9 to 433.2 mVpp | 320 to 480 mVpp, met |
| Settled amplitude at the eye centre | | 367.3 to 390.7 mV | 353.4 to 389.4 mV | 320 to 480 mV, met |
| Settled level by DC, 20 draws a corner, both supplies | | 358.0 (ff_cold, 1.71 V, draw 11) to 409.6 mV (ss_hot, 1.89 V) | | 320 to 480 mV, met |
| Settled level by DC without mismatch | | 378.0 (ff_cold, 1.71 V) to 388.2 mV (ss_hot, 1.89 V) | | 360 to 400 mV at both supplies, met |
| Edge overshoot over the settled level | stretch, 12% max | 0.1 to 11.0% (ss_hot, 1.89 V, 500 mVpp) | 0.1 to 11.7% | met |
| Least Vds - Vdsat over the 88 devices meant to be saturated | | 59.8 mV (a threshold device of the LOS rectifier, ss_cold, 1.71 V, vicm 1.3 V) | | 50 mV min, met |
| Driver and replica stacks fully switched, least Vds - Vdsat | | 91.8 mV (ss_cold, 1.71 V) | | 50 mV min, met |
| The same, 20 draws a corner, both supplies | | 74.6 mV (ss_cold, 1.71 V, draw 10) | | 50 mV min, met |
| Swing loop phase margin | | 66.5 degrees (ff_cold, 1.71 V) | | 60 degrees min, met |
| Trim DAC replica loop phase margin | | 71.3 degrees (ss_cold, 1.89 V) | | 60 degrees min, met |
| Reference loop phase margin | | 78.9 degrees (ff_cold, 1.71 V) | | 60 degrees min, met |
| DC solutions of the reference loop | | 1 at every corner and supply | | exactly 1, met |
| Reference start-up, VDD at 90% to I_ref within 1%, ramps of 100 ns, 1 us and 100 us | | 1.84 us (ss_cold, 1.71 V); 1.87 us at most over 40 draws at ss_cold and ff_cold | | 5 us max, met |
| Reference start-up released from its zero-current state, supply steady | 5 us max | 1.85 us (ss_cold, 1.71 V); 1.35 us at most over 40 draws at tt and ff_hot | | 5 us max on the draws, met |
| Deterministic jitter at 10 mVpp | 60 ps max | 0.79 ps (ss_cold) | 0.28 ps | |
| Deterministic jitter at 10 mVpp with 1.0 mV at the pins | | 38.0 ps (ss_cold) | 31.0 ps | 60 ps max, met |
| Bit errors after calibration, PRBS7 at 10 mVpp | 0 | 0 at every corner | | |
| Untrimmed offset, sigma of 20 draws | stretch, no limit | 2.36 to 2.38 mV | | |
| Trimmed offset, 20 draws a corner | 1.5 mV max | 0.453 mV (ff_hot, draw 7) | | |
| Trimmed offset read again at the other end of the temperature range | | 0.698 mV (ff_cold, draw 11), none of 100 draws over 1.0 mV | | 1.0 mV max, met |
| Input-referred trim step, change over -40 to 85 C | | -2.73 to +3.07% | | 3.5% max, met |
| Input-referred trim step, change from 1.71 to 1.89 V | | +0.79 to +1.30% | | 3.5% max, met |
| Final trim code, 20 draws a corner | 1 to 62 | 25 to 43 | | |
| Calibration time | 2 us max | 1.39 us | | |
| Supply power, tt | 30 mW max | 28.31 mW, 0.39 mW of it the loss-of-signal detector | | 29 mW max, met |
| Input-referred noise to 2 GHz, tt | 400 uVrms max | 111 uVrms | | |
| Half-LSB calibration step at code 32 | 0.4 to 0.6 LSB | +0.499 to +0.500 LSB | | |
| Model bandwidth against the chain | 10% max | 1.36 to 1.73% | | |
| Core alone, -3 dB bandwidth (core) | 2.5 GHz min | 2.85 GHz (ss_hot) | | |
| Core area (core) | | 9624 um2, 143.26 x 67.18 um | | |
| Driver alone, -3 dB bandwidth (driver) | | 7.63 GHz (ss_hot) | | 6 GHz min, met |
| Driver area (driver) | | 3034 um2, 53.18 x 57.05 um | | |
| LOS assert level at the pins | | 4.54 (ss_cold) to 5.62 mVpp | | 3.5 to 7 mVpp, met |
| LOS deassert level at the pins | | 6.96 to 8.41 mVpp (ff_cold) | | 9.5 mVpp max, met |
| LOS hysteresis | | 2.91 (tt) to 3.98 dB | | 2 to 6 dB, met |
| LOS levels over 20 draws at tt and ff_hot | | assert 3.24 to over 8 mVpp, deassert 5.94 to 10.16 mVpp, hysteresis 2.15 to 6.37 dB (ff_hot) | | the rows above on every draw, missed (`signoff/pending`) |
| LOS assert and deassert time after a 10 dB step | | 46 ns (ss_hot) and 26 ns (ss_cold) at most | | 1 us max, met |
| LOS edges after calibration, PRBS7 at 10 mVpp; 72 identical bits at tt | | 0 at every corner; 0 | | 0, met |
| LOS valid after CAL_DONE, data arriving 298.7 ns after it | | 322.8 to 334.9 ns (ss_cold) | | |

The replica-bias loop holds the settled level at twice V_sw, and V_sw is a copy of the bandgap reference's current in a resistor of the same kind as its own, so the level no longer follows VDD: 383.9 mV at 1.71 V and 385.1 mV at 1.89 V by DC at tt, 378.0 to 388.2 mV over the corners and both supplies without mismatch, where the VDD ratio gave 360 and 398 mV at tt. Over 20 draws a corner it spreads by 9.9 to 10.8 mV sigma, and the least and greatest draws keep 38.0 and 70.4 mV inside the design window. The VDD-ratio design gave 9.6 mV sigma at ss_cold, 1.71 V, on draws that fell on other devices. The input-referred trim step now changes by +0.79 to +1.30% from 1.71 to 1.89 V, against +11.6 to +12.4% with the taps on a VDD string, and by -2.73 to +3.07% from one end of the temperature range to the other (-1.83 to +2.12% before the input stage was drawn). The residual read again at the other end of the temperature range is 0.698 mV at most.

Every device meant to be saturated, 88 of them with the reference's and the loss-of-signal detector's, keeps at least 59.8 mV over its saturation voltage (a threshold device of the detector's rectifier at ss_cold, 1.71 V, vicm 1.3 V; the trim DAC's loop amplifier tail, least before the detector was listed, keeps 62.2 mV); listing them all found three devices out of saturation, which are mended (failure notes, "Trim DAC loop amplifier tail in triode", "Reference amplifier tail out of saturation at ss_hot" and "Tap copy of the reference at the edge of triode at ff_hot"). The driver and the swing replica take their cascode gate from one line, so their tails differ by 3.2 to 3.4 mV sigma in Vds over the settled bench's draws, and both stacks keep at least 74.6 mV on every draw. Supply power is 28.31 mW at tt, of which the reference takes about 0.07 mW and the loss-of-signal detector 0.39 mW. The untrimmed offset is 2.36 to 2.38 mV sigma, and the trim range covers every draw with at least 19 codes to spare. `signoff/pending` holds the 'tool:' row for the drawn driver's resistor bodies (see "Drawn output driver") and the three draw rows of the loss-of-signal detector (see "Loss of signal").

The extracted core gives more gain than its schematic, 35.24 (ext) against 34.22 dB (sch) at ff_hot, 1.71 V, vicm 1.3 V. Magic writes no nrd or nrs, so the kit's models give each extracted finger their default of 0.14/W squares of source and drain diffusion, where the xschem symbols write 0.29/W, and the extraction lists every finger as a device of its own. The chain's benches simulate that netlist with each set of parallel fingers merged into one kit instance (`layout/merge_fingers.py`), which keeps each finger's width and so the same squares. A copy of the schematic's ac run at that point with each Cherry-Hooper finger split out gave +0.17 dB, and with nrd and nrs at 0.14/W as well it gave the extracted figure to 0.01 dB (plain ngspice on copies of the `signoff sim signoff/dasla.toml ac --corner ff_hot` run decks of the tree before the reference, 33.93 and 34.81 dB).

The input pair's source sits at 0.297 V at ss_cold (1.71 V, vicm 1.1 V, ext), 3 mV under the 0.3 V that the plan asks for, because its tail carries 3 mA. That tail still keeps 144 mV above its saturation voltage there (headroom bench, same run).

The crossings outside CI are in `doc/crossings.md`, written by `make crossings` (2 min 57 s between the first and last file of its run folders, 8 cores) on the present design: ac, prbs, the trim DAC, the reference's loop and its start-up at each process against the other resistor corner, and cal at the skewed processes. Every figure there is within the specification's limits, and every project row is met: the least gain is 34.63 dB (ss with low resistors, 85 C, 1.71 V), the greatest overshoot 10.4%, trim_drift 0.418 mV at most over the 8 calibrations of the skewed processes, the trim step's change with temperature 3.42% at most (ff with high resistors, of the 3.5% allowed) and with supply 1.12%, and the reference starts in 1.69 us at most on the ramps and 1.66 us from its zero-current state, with one DC solution everywhere.

![Eye at the output after calibration, PRBS7 at 10 mVpp, tt, extracted core](doc/link_eye.png)

The eye above is drawn by `make datasheet-runs` (doc/plots.py) from the datasheet run's link bench at tt, with the core extracted. It shows two PRBS7 patterns after the search, folded on the 400 ps unit interval.

![Layouts of dasla_core, dasla_driver, dasla_input and dasla_dac](doc/dasla_layout.png)

The plot shows, from the left, the core, the driver, the input stage and the trim DAC, each written by `make layout` (layout/*.tcl, Magic) and plotted by `make layout-png` (layout/plot.py, KLayout). In the core, CH1 is on the left and CH2 on the right. Each stage has its load and feedback resistors at the top as res_high_po columns 5.73 um wide, each half in one snake from vdd to vdd with a dummy at its outer end, its two pairs in common centroid with end dummies below them, and its two tails interdigitated in four rows at the bottom. The right half of each stage's routing is the mirror image of the left.

The calibration logic is taken from `rtl/dasla_cal.sv` to a routed GDS by the stock OpenROAD flow on sky130hd (`flow/`, `make flow`), at a 10 MHz clock with 5% early and late derates. The flow repairs and reports the kit's slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners together. The signoff bench `flow` runs the same script in its own folder and prints the routing violations of the detailed router and the worst slack of the two corners. The figures below are from `make flow`, which took about one minute on two cores.

| Figure | Limit | slow | fast |
|---|---|---|---|
| Routing violations | 0 | 0 | |
| Setup slack | 0 ns min | 27.035 ns | 28.789 ns |
| Hold slack | 0 ns min | 0.648 ns | 0.164 ns |
| Standard cells, without fill and taps | | 150 | |
| Die | | 58.63 x 58.63 um | |

The setup slack is set by latch_clk, which is launched at the falling clock edge and so has half a period less the 20 ns output delay. The worst hold path is the enable synchroniser at the fast corner. The flow's own `make lvs` fails as installed on sky130hd, so the flow stops at its final report and the GDS has no LVS.

![Routed calibration logic](doc/dasla_cal_routed.png)

The plot above is written by `make flow-png` (layout/plot.py) from the flow's GDS. It shows the layers up to met3, so the met4 and met5 power straps are left out.

## Noise

The noise bench (`benches/noise.sp`) integrates the differential output noise of the whole chain to 2 GHz in `.noise` and divides it by the midband gain. Every resistor of the chain makes its thermal noise there. The kit's combined models, which signoff and the corner headers load, build res_high_po_5p73 from the generic-width res_high_po, whose head and body are linear resistors, so the extracted core's loads are counted like any other. At tt the res_high_po_5p73 loads of the input stage and core give 9.8% of the chain's output noise power, and 9.9% of that of the input stage and core in the model fit (per-device summaries of `.noise` in plain ngspice runs of copies of the noise and model benches' tt decks).

The kit's other library, libs.tech/ngspice, has a behavioural res_high_po_5p73 whose value depends on v(r0, r1), and it makes no noise (6.6e-14 V/rtHz from a lone 520 ohm instance). No deck of this project loads that library. `tests/cases/resistor_noise.sp` checks that res_generic_po, res_high_po_5p73 and the generic-width res_high_po each give 4kTR within 5% at tt, with R read from the operating point. A noise-only copy beside a res_high_po_5p73 doubles its noise power there and fails the check, so the benches add none: the noise row reads 113.97 uVrms at tt (ext run), the same as before the check, and the model's fitted input density and eye are as given under "Model".

## Model

`model/dasla_la.va` is a continuous-time Verilog-A model of the chain, compiled by OpenVAF (`make model`). The pin difference, shorted while cal_short is high, is summed with the input-referred offset, the trim step of each code away from 32 and the half-LSB step of the calibration unit. A gain stage with the first pole drives a tanh limit, which drives the second pole and the outputs. A white noise density sits at the input for `.noise`. Transient noise comes from a seeded source in the testbench.

| Parameter | Meaning | Fitted from |
|---|---|---|
| gain | small-signal differential gain | product of the block gains at 10 MHz |
| fp1, fp2 | the two poles | the product of the three block responses down to -6 dB |
| vlim | differential peak of the limited output | DC sweep of the driver |
| lsb | input-referred trim step | first-stage loads at codes 0 and 63 over the input stage's gain |
| vn | input noise density | `.noise` of the input stage and core, referred to the pins |
| vcm | output common mode | operating point of the driver |
| vos | input-referred offset | zero in the fit; set by the residual spread |

The model bench (`benches/model.py`) fits these at each corner from three block decks on the signoff netlist, each block loaded by its next stage, so the core's extraction is what it characterises. It writes the model card into its run folder, runs the model's AC, and only then the whole chain's transistor AC for the comparison. The figures below are from the model bench in the ext run, the clean-clone CI (model against the extracted chain).

| Corner | Model gain | Chain gain | Model bandwidth | Chain bandwidth | Error | Poles | Limit | LSB | Noise |
|---|---|---|---|---|---|---|---|---|---|
| tt | 42.00 dB | 42.00 dB | 2.280 GHz | 2.321 GHz | 1.78 % | 3.55 GHz twice | 192.4 mV | 0.661 mV | 2.76 nV/rtHz |
| ss_cold | 47.32 dB | 47.32 dB | 1.985 GHz | 2.022 GHz | 1.86 % | 3.09 GHz twice | 191.9 mV | 0.644 mV | 2.48 nV/rtHz |
| ss_hot | 42.21 dB | 42.21 dB | 1.892 GHz | 1.928 GHz | 1.86 % | 2.95 GHz twice | 193.6 mV | 0.644 mV | 3.30 nV/rtHz |
| ff_cold | 40.56 dB | 40.56 dB | 2.823 GHz | 2.879 GHz | 1.94 % | 4.40 GHz twice | 189.4 mV | 0.651 mV | 2.14 nV/rtHz |
| ff_hot | 35.26 dB | 35.26 dB | 2.520 GHz | 2.556 GHz | 1.42 % | 3.92 GHz twice | 192.2 mV | 0.671 mV | 3.18 nV/rtHz |

The swing loop holds the limit at 189 to 194 mV over the corners (model runs of the clean-clone CI), where a fixed tail gave 145 to 219 mV. The product of the block responses matches the chain within 0.1 %, and the 1.4 to 1.9 % error is what two poles leave of a chain with more of them. The project row model_gain holds the fitted gain to 32 dB, so that a slip in a schematic block shows in the model. The planted slip draws each of the four parallel loads on each side of the input stage at the length of a single 200 ohm load, and the fit then gives 23.3 to 36.3 dB, under 32 dB at four corners (faults check of the ext run).

The model eye bench (`benches/model_eye.py`) fits the model at tt, adds a trrandom source with a fixed seed at the input, sized from the fitted density over the model's bandwidth (134 uVrms), and sends a 2^15-1 PRBS at 10 mVpp and 2.5 Gb/s for 13.1 us. It gives 0.965 UI of eye opening at tt (ext run, model), the same as before the resistor noise check, since the fitted density (2.76 nV/rtHz at tt) is unchanged.

`make model-spread` calibrates the model 200 times at tt, with offsets drawn from the untrimmed sigma that dc_offset measures there (2.655 mV), through the RTL in d_cosim. No draw is left over 1.5 mV or on an end code, and the greatest residual is 0.328 mV, half the model's LSB of 0.661 mV. The run took about 5 min with two simulations at a time (file times of its run folders). The table and histogram are in `doc/model_spread.md`.

## Swing loop

The driver's tail current is set by a replica-bias loop, whose amplifier is in dasla_swing and whose replica is drawn beside the driver in dasla_driver. The replica is a quarter of the driver's half-circuit: a pair device held on, four of the driver's load resistors in series, a 12-finger tail and a quarter of the cascode. An amplifier drives the common tail gate vtail until the replica's load drop equals V_sw, so the driver's fully switched output is I_t R_L = V_sw on each side and the settled differential level is 2 V_sw, whatever the resistor corner. V_sw comes from dasla_ref as vsw = VDD - V_sw, about 190 mV (see "Reference" below), and the replica's pair device takes its gate from vsw, which lies within 50 mV of CH2's high output level at every corner, so its tail and cascode see the driver's Vds.

dasla_swing also makes the cascode gate line vcas, which serves the replica's cascode and the driver's, so that both tails sit at one Vds under mismatch. The line is a narrow diode (four fingers of W 0.48 um, L 1.5 um) fed through a PMOS mirror by one 8 um tail finger on vtail, 1/48 of the driver tail, with a 40 x 40 um MIM capacitor. The driver has no bias devices of its own.

The amplifier is a symmetric OTA: a regular-threshold NMOS pair on rp and vsw with a 20 uA tail, pfet_01v8_lvt diode loads and mirrors, and an NMOS mirror to the output. Its output is the tail gate line, which with a 30 x 30 um MIM capacitor holds the dominant pole. The loop gain is 45.8 to 48.8 dB.

| Figure | Bench | Least | Greatest | Design target |
|---|---|---|---|---|
| Settled level by DC, every draw | settled, 20 draws at 5 corners and 2 supplies | 358.0 mV | 409.6 mV | 320 to 480 mV |
| Settled level by DC, no mismatch | settled, 5 corners and 2 supplies | 377.4 mV | 388.1 mV | 360 to 400 mV |
| Least Vds - Vdsat, driver and replica tails and cascodes, fully switched | settled, 5 corners, 2 supplies, 2 common modes | 91.8 mV | | 50 mV min |
| The same on every draw | settled, 20 draws at 5 corners and 2 supplies | 74.6 mV | | 50 mV min |
| Driver tail less replica tail, Vds, fully switched | settled, 20 draws a corner and supply | 3.2 to 3.4 mV sigma | 8.2 mV | |
| Least Vds - Vdsat, driver tail and cascode, balanced | headroom, 5 corners, 2 supplies, 2 common modes | 73.1 mV | | 50 mV min |
| Loop phase margin | swing_loop, 5 corners, 2 supplies | 67.3 degrees | 72.3 degrees | 60 degrees min |
| Loop unity-gain frequency | swing_loop | 12.3 MHz | 21.9 MHz | |

All figures in the table are from the ext run. The loop is not self-biased: its amplifier's tail comes from vbn, and with vtail low the replica carries no current, so rp sits above vsw and the amplifier pulls vtail up. The startup bench ramps VDD with IREF arriving after it and shows vtail at the end of each ramp within 0.24 mV of its DC operating point at every corner, supply and draw (see "Reference").

The swing_loop bench (`benches/swing_loop.py`) copies dasla_swing from the simulated netlist, moves the gate of the amplifier's replica-side input (XMIR) from rp to a new port, and closes the loop for DC through 1 kH while 1 F carries the AC drive onto that gate. The driver and its replica hang on vtail and vcas, the driver fully switched from fixed CH2 levels. The settled bench (`benches/settled.sp`) takes two DC points of the whole chain at +100 and -100 mV at the pins, each the operating point that opens a transient as in the DC null search, and prints their difference, the least headroom of the stack and the difference of the two tails' Vds.

## Reference

dasla_ref is a Banba bandgap on sky130_fd_pr__pnp_05v5_W3p40L3p40 at 1:8 (eight separate instances), whose branch current is I_ref = V_BE / R1 + V_T ln 8 / R2, about 6 uA at tt. Copies of I_ref flow in res_high_po resistors of the generic width, the same kind as R1 and R2, so each output is a resistor ratio times a flat voltage:

| Port | Use | Level (ref_loop and startup benches, ext run) |
|---|---|---|
| vsw | swing loop reference, VDD - V_sw | V_sw 188.1 to 192.6 mV over corners and supplies, 186.0 to 192.8 mV over the draws |
| tap_hi, tap_lo | trim DAC's replica pair | 70.3 to 73.6 mV apart, tap_lo about 1.09 V from ground |

The amplifier is an nfet_01v8_lvt pair (80/8 um) with pfet_01v8_lvt loads on a 64/8 um tail, and its output is the mirror gate vpg with a 30 x 30 um MIM capacitor to VDD. The five pfet copies (64/4 um) and the vsw sink carry 0.3 V of res_high_po degeneration, so their match is set by the resistors. The taps stand on ground, so their level is flat too and the replica pair in dasla_dac sees the same common mode at both supply ends. The block draws about 40 uA, 0.07 mW at tt.

While the pnps are off, va and vb both sit on R1 and differ by under 1 mV, so the amplifier alone cannot tell which way to go, and with no current in the mirror its own tail is off as well. The start-up therefore watches both the mirror's current and the 1x pnp's emitter. The sense device MSS has its gate at V_BE of a small pnp (QS) plus a V_GS and its source on va, and its drain sk is pulled up by MSL, a 1/64 copy of the amplifier tail's mirror device MPX on MPX's own degeneration. With no current in the mirror MSL carries none, MSS holds sk at va, and an inverter turns on MSP, which pulls vpg down and so turns the mirror on. Once MSL carries more than MSS can sink, MSP lets go, and MSS passes MSL's current into va. That keeps va above vb, so the amplifier goes on turning the mirror on, until va nears the V_BE-derived level and MSS turns off. The degeneration bounds MSL's current as it bounds every other copy. Settled, MSP carries at most 5 pA and MSS 3 to 31 nA into va, about 0.5% of I_ref at most.

The ref_loop bench (`benches/ref_loop.py`) opens the loop at the mirror gates in a copy of dasla_ref taken from the simulated netlist, with a dummy of each pfet on vpg, for the loop gain; then it sweeps the mirror gates from 0 to VDD in 2 mV steps and counts the points where the amplifier returns the swept voltage, which are the DC solutions of the closed loop with the start-up in place. The startup bench (`benches/startup.sp`) ramps VDD from 0 in 100 ns, 1 us and 100 us over dasla_bias, dasla_ref, dasla_swing, the driver and dasla_dac, with IREF arriving 0.5 us after VDD, and reads I_ref from the drop on the 1x branch's degeneration resistor. It also releases the reference from its zero-current state. With VDD and IREF steady, a switch holds vpg at VDD for the operating point, where I_ref is under 0.2% of its DC value, and opens at 100 ns. A reference still more than 1% off at the end of a run is given the whole time after VDD at 90%, or after the release, which fails the row.

| Figure | Bench | Result | Target |
|---|---|---|---|
| Loop phase margin | ref_loop, 5 corners, 2 supplies | 78.9 to 81.4 degrees, unity gain 0.16 to 0.29 MHz | 60 degrees min |
| DC solutions of the loop | ref_loop, 5 corners, 2 supplies | 1 | 1 |
| Start-up, VDD at 90% to I_ref within 1%, ramps of 100 ns, 1 us and 100 us | startup, 5 corners, 2 supplies | 1.03 to 1.84 us | 5 us max |
| The same, 20 draws at ss_cold and at ff_cold | startup | 1.45 to 1.87 us | 5 us max |
| Release from the zero-current state to I_ref within 1%, supply steady | startup, 5 corners, 2 supplies | 1.01 to 1.85 us | 5 us max |
| The same, 20 draws at tt and at ff_hot | startup | 1.14 to 1.35 us | 5 us max |
| Swing loop and trim replica at the end of each ramp | startup, every run | vtail within 0.24 mV, the DAC's vbt within 0.6 mV of the DC operating point | |
| Trim step change from 1.71 to 1.89 V | dac, 5 corners | +0.79 to +1.30% | 3.5% max |
| Trim step change over -40 to 85 C | dac, 5 corners | -2.73 to +3.07% | 3.5% max |
| V_sw mismatch, sigma | 30 instances in one plain ngspice run at tt, with 32/8 um copies | 0.50% | |

The figures are from the ext run but the last. On the 100 us ramp I_ref is within 1% before VDD reaches 90%, and the 100 ns ramp takes longest at every corner and supply. The V_sw mismatch is 1.5% at 3 sigma, above the 1% we aimed for. Most of it is the pair's offset, which moves V_sw by about 0.9% a millivolt through the PTAT half of I_ref. That run was made with mirror copies of 32/8 um, the same gate area as the present 64/4 um, and was not repeated (failure notes, "Tap copy of the reference at the edge of triode at ff_hot").

## Capacitance of the gain path

The node_caps bench injects a differential AC current into each node pair of the gain path in turn and reads each side's capacitance from the imaginary part of its admittance at 2 GHz, near the chain's bandwidth. The figure includes the Miller part of the next stage, and at the Cherry-Hooper outputs it also shows the phase of their feedback loops, so it moves with frequency (mid reads 76 fF at 100 MHz and 100 fF at 5 GHz). The project's stretch rows print it at ss_hot, 1.71 V, vicm 1.1 V, the point of least bandwidth.

Every resistor of the input stage and of the drawn core is res_high_po, whose kit model carries its body capacitance to the substrate (106 aF/um2 over w(l + 2.08) um2, half at each end), so the extracted core and the input stage's schematic count their bodies without help; Magic adds the contact heads on top. The other schematic leaves (terminations, bias and DAC) use res_generic_po, which the kit models with no capacitance, and carry half of each body as a capacitor at each end (106 aF/um2 and 16 aF/um of edge, Magic's poly values).

| Node, each side | Main loads | ext run of the tree before the drawn driver; this tree's CI after the semicolon |
|---|---|---|
| x1, input stage output | CH1 transconductor gate and Miller, input pair drains, DAC outputs, four res_high_po load bodies, wire estimate | 196.5 fF; 210.4 fF with the drawn input stage |
| mid, between the Cherry-Hooper stages | CH2 transconductor gate, CH1 transimpedance drains, feedback and load bodies, the loss-of-signal tap's gates | 92.3 fF; 97.4 fF with the tap |
| x3, core output | driver pair gate and Miller, CH2 transimpedance drains | 84.8 fF; 99.1 fF with the drawn driver |
| driver output | 50 fF CDR load, latch input, 6 x 6 um filter capacitor, driver drains, load body | 204.8 fF; 222.0 fF with the drawn driver |
| Chain bandwidth at that point | | 1.921 GHz; 1.820 GHz with the drawn driver, the tap and the drawn input stage |

The trim DAC's gm replica and the reference add nothing on x1, because the DAC's outputs are as they were, and the swing loop and the cascode line hang on the tail and cascode gates, away from the signal. Against the tree before the reference and the cascode line, x1 gained 0.1 fF, x3 0.6 fF and the driver output 1.1 fF, and the least bandwidth fell from 1.924 to 1.921 GHz, so the 1.8 GHz floor keeps 121 MHz. The res_high_po loads had added 8.2 fF on x1, 3.9 fF on mid and 2.5 fF on x3 against the res_generic_po loads with their bodies counted, and raised the least bandwidth from 1.896 to 1.924 GHz; the loads fall less with temperature than res_generic_po, which lowers the gain at the hot corners (failure notes, "Load resistor mismatch behind the offset's drift").

The loss-of-signal tap hangs the gates of a 4/0.15 um lvt pair on mid. The node_caps and ac benches at the point of least bandwidth, run on the tree just before and just after the placement, gave 92.69 and 97.32 fF on each side of mid and 1.883 and 1.872 GHz, so the tap costs 4.6 fF a side and 11 MHz. The clean-clone CI with the drawn driver and the present detector gave 97.42 fF and 1.871 GHz; with the drawn input stage as well it gives 97.74 fF and 1.820 GHz, 20 MHz over the 1.8 GHz floor (section "Drawn input stage").

## Drawn output driver

dasla_driver now holds the CML driver and, beside it, the swing loop's replica half-circuit: the four series loads, the replica pair device, its cascode and its 12-finger tail. The replica moved out of dasla_swing so that one layout can match it to the driver, because their load and tail match sets the output swing. dasla_swing keeps the loop amplifier, the cascode gate line and their capacitors, and takes the replica's output rp as a port. `layout/dasla_driver.tcl` draws the cell with Magic (`make layout`), 53.18 x 57.05 um (3034 um2), on the right of the plot above.

- The driver tail (48 fingers of 8/0.5 um) and the replica tail (12 fingers) share one row of 30 two-finger units, in groups of four driver units around one replica unit (AABAA), so both tails have their centroid on the row's axis. The row has a dummy finger at each end, on vss.
- The driver pair is one row of 5 um fingers in ABBA common centroid, 12 fingers a device, with end dummies. Its routing is drawn for the left half and mirrored, as in the core.
- The driver's cascode sits on the axis. The replica's cascode and pair device stand on an axis of their own to the right, with end dummies, and one column joins the replica's tail, cascode, pair and top load.
- The six load segments (res_generic_po, 4 x 8 um) form one bank in the order r1, RLN, r2, r3, RLP, r4 with a dummy at each end, so the driver's two loads and the replica's four share one centroid. The replica's series connections cross the loads' bottom heads in metal2.
- The end dummies of the pair and cascode rows are held off: each has its gate and outer diffusion on vss and shares only its inner diffusion with the row. The schematic carries them as MDP, MDC, MDRC, MDRP and MDRQ, so that LVS matches them (see "Double-counted junction on the driver's common source" in `doc/failures.md`).
- A 6 x 6 um MIM filter capacitor sits on each side of the cascodes, its top plate taken up in metal4 to its output bus.
- Every port is labelled in the top cell, and so are t, s, tr and sr. The settled and headroom benches read each device of the two stacks from one finger of its size, held at that device's nets by controlled sources outside the chain, because extraction renumbers the devices (as for the core's tails).

The driver's wire estimates and load-body capacitors are gone from its schematic, which is the netlist that LVS compares. `signoff/dasla_driver.toml` holds DRC, LVS and one row on the drawn block alone. Its bench (`benches/driver_ac.sp`) feeds the driver from 200 ohm a side at CH2's output common mode into 50 fF a side, with the tail set by one 8 um tail finger at 40 uA and the cascode gate by the swing cell's diode at 40 uA, and holds the -3 dB bandwidth to 6 GHz, the driver's budget at ss_hot in the plan. The bench has no latch or route after the driver. `signoff run signoff/dasla_driver.toml` ends in SIGNOFF PASS, with zero DRC errors and an LVS match:

| Corner | -3 dB bandwidth, extracted | Gain, extracted | -3 dB bandwidth, schematic | Replica drop at the fixed tail, extracted |
|---|---|---|---|---|
| tt | 10.15 GHz | 1.11 dB | 11.89 GHz | 171.6 mV |
| ss_hot | 7.63 GHz | 1.89 dB | 8.82 GHz | 213.8 mV |
| ff_cold | 13.46 GHz | 0.48 dB | 16.00 GHz | 137.8 mV |

The schematic column is `signoff sim signoff/dasla_driver.toml driver_ac --schematic`, the driver without wire loads. Every whole-chain bench simulates the driver's extraction as well as the core's. The figures below come from `signoff sim signoff/dasla.toml BENCH --corner CORNER -j 2` on three trees: the driver's schematic with its wire and body estimates, the first drawn driver (tails of 2 um fingers, end dummies on their row's source), and the present one (tails of 8 um fingers, end dummies held off).

| Figure | Bench and point | Schematic | Drawn, 2 um tails | Drawn, 8 um tails |
|---|---|---|---|---|
| Least -3 dB bandwidth | ac, ss_hot, 1.71 V, vicm 1.1 V | 1.921 GHz | 1.883 GHz | 1.883 GHz |
| Gain at that point | ac | 42.01 dB | 42.12 dB | 42.13 dB |
| x3, each side | node_caps, same point | 84.8 fF | 98.9 fF | not rerun |
| Driver output, each side | node_caps, same point | 204.8 fF | 222.0 fF | not rerun |
| Settled level without mismatch, 1.71 and 1.89 V | settled, tt | 383.59 and 384.76 mV | 383.60 and 384.77 mV | 383.92 and 385.08 mV |
| Settled level, 20 draws at each supply | settled, tt | 368.5 to 415.2 mV, 12.7 mV sigma | 362.9 to 397.1 mV, 8.7 mV sigma | 363.3 to 410.1 mV, 11.5 mV sigma |
| Driver and replica stacks, least Vds - Vdsat, without mismatch and over the draws | settled, tt | 117.3 and 105.4 mV | 118.1 and 97.8 mV | 124.8 and 113.3 mV |
| Least Vds - Vdsat over the 69 devices | headroom, ss_cold, four points | 62.2 mV (trim DAC loop amplifier tail) | 62.2 mV (the same) | 62.2 mV (the same) |
| Driver tail, Vds - Vdsat, 1.89 V, vicm 1.1 V | headroom, ss_cold | 88.4 mV | 96.1 mV | 97.6 mV |
| Swing loop phase margin, 1.71 V | swing_loop, tt | 69.87 degrees | 69.49 degrees | 69.14 degrees |
| Swing, 1.89 V, 500 mVpp | prbs, ss_hot | 426.2 mVpp | 442.4 mVpp | 431.1 mVpp |
| Edge overshoot, same point | prbs, ss_hot | 9.7% | 13.8% | 10.95% |

The schematic column's swing and overshoot come from the ext run. In the headroom bench at ss_cold, over its four points, the 8 um tails leave at least 83.6 mV on the driver tail, 202.2 mV on its cascode, 90.6 mV on the replica tail and 342.9 mV on the replica cascode (all at 1.71 V). The loop sets vtail to 0.755 V at tt (swing_loop). An 8 um finger falls in the kit's widest bin and carries more current than four 2 um fingers at one gate voltage, so the swing cell's source for the cascode gate line is one 8 um finger as well, and its ratio to both tails stays exact.

The least bandwidth keeps 83 MHz over the 1.8 GHz floor, against 121 MHz with the schematic. The first extraction put 14 fF more on each side of x3 (the input buses, which run to the left edge, the pair's gate joins and the crossings of the drain columns over the input buses) and 17 fF more on each output (the output buses to the right edge, the drain columns, the capacitor straps) than the 10 fF estimate. The tails and dummies do not touch these nets, and node_caps was not rerun. Each change of the device count changes the order of the mismatch draws, so the three sets of draws fall on different devices.

The first drawn driver raised the overshoot from 9.7% to 13.8%. Plain ngspice runs of copies of its prbs deck traced the rise to the junction area of s, the pair's common source:
- the extracted driver without any of its wiring capacitance gives 13.8%, and with the wire and body estimates of the old schematic added back 13.6%, so the wiring is not the cause;
- the driver's schematic in place of its extraction gives 9.6%, and the same with the pair, tails and cascodes split into single fingers 9.3 to 9.7%;
- the extraction without the pair row's two end dummies gives 9.8%, and without the cascode's end dummies 13.8%.

Each end dummy had its gate, drain and source on its row's source net, and the extraction gives such a device the junction area of the whole net (37.75 um2 on s, 78.38 um2 on t) on top of the share that every finger already carries. The end dummies of the pair and cascode rows are now held off on vss, so that each shares only its inner diffusion with the row, and the extraction gives s 34.65 um2 (flat extraction of `signoff run signoff/dasla_driver.toml`). The overshoot then reads 10.95%, under the 12% stretch target. What holds it 1.3 points over the schematic's was not run apart. The core's extraction has the same pattern on ch1_s1, ch1_s2, ch2_s1 and ch2_s2 (41.15 um2 on one dummy each), and the core is left as drawn.

Every extracted finger is a device of its own, evaluated at every Newton iteration. The cost below is one dc_offset run at tt (sample 1) from `signoff sim signoff/dasla.toml dc_offset --corner tt --samples 2 -j 2`, rerun by hand with `/usr/bin/time ngspice -b run.sp` in a copy of the run folder with a `.spiceinit` holding `set ngbehavior=hsa` and `set num_threads=1`, one run at a time, with other runs sharing the machine. The schematic row is the same folder with the extracted driver replaced by its schematic netlist.

| Driver in the chain | Subcircuit instances in the chain | Newton iterations | CPU-s, three runs |
|---|---|---|---|
| Schematic (with the held-off dummies) | 677 | 3852 | 6.57, 7.26, 9.48 |
| Drawn, 8 um tails | 774 | 4110 | 8.52, 9.91, 9.94 |
| Drawn, 2 um tails | 960 | | 13.63, 14.71, 21.79 |

The 8 um tails take the extracted driver from 293 to 107 MOS devices and the run from a median of 14.7 to 9.9 CPU-s. The extracted driver still adds about 30% to the chain's run (least 8.52 against 6.57 CPU-s, medians 9.91 against 7.26), against a 15% target: 97 more instances and 7% more iterations. The spread between repeats of one folder is as large as that difference, so these figures are only a guide. Merging the cascode fingers to 20 um would save five devices and make the cell 10 um taller, and was not done. These figures are from the unmerged extraction; the chain now simulates both drawn blocks with their parallel fingers merged into single kit instances, 30 in all (section CI).

Magic extracts only the contact heads of a res_generic_po and the kit's model has no body capacitance, so the drawn driver's load bodies are missing from every extracted run. This stands as a 'tool:' row in `signoff/pending`. `make bodies` stands in for it: it runs the ac bench at ss_hot, 1.71 V, vicm 1.1 V into `build/bodies/signoff`, reruns that deck in plain ngspice once as it is and once with half of each body of the extracted driver at each end (106 aF/um2 and 16 aF/um of edge, 30.2 fF over the eight segments with the dummies), and writes `build/bodies/bodies.txt`. It gave 1.881 GHz with the bodies against 1.883 GHz without them, and 42.12 dB both times (`make bodies`, 67 s, on the driver with 2 um tails, whose load bank is the same).

## Drawn input stage

`layout/dasla_input.tcl` draws dasla_input, 67.20 x 85.19 um (5725 um2), second from the right in the plot above.

- The 20 x 20 um MIM capacitor sits on the axis at the bottom, with a 10 x 10 um res_generic_po termination on each side. Both terminations take their cm head to one bus, so the two halves share one centre node.
- The 110-finger tail (2/0.5 um fingers, the bias cell's unit) fills five rows of 22, centred under the pair.
- The lvt pair is one row in ABBA common centroid, 12 fingers of 5 um a device, with its end dummies held off on vss (MDP in the schematic, so that LVS matches them). Its routing is drawn for the left half and mirrored.
- The series switches (10 fingers of 10 um) and the hold switches stand mirrored on each side of the tail, one n-well a side.
- The eight load segments form one bank in the order NPPNNPPN, with a dummy at each end.
- inp, inn and vbn are pinned on the bottom edge, cal_short on the left and the outputs on the right. The cal_short inverter sits left of the tail and is not mirrored.

The schematic that LVS compares has lost its wire estimates and its termination-body capacitors; the terminations are res_generic_po, so the 'tool:' row for resistor bodies covers them. `signoff run signoff/dasla_input.toml` ends in SIGNOFF PASS with zero DRC errors, an LVS match and a planted fault that LVS catches (a hold switch returned to its pin). Its bench (`benches/input_ac.sp`) drives the stage from 50 ohm a side and loads each output with 100 fF, x1's capacitance less the 93 fF that the extracted stage puts there itself, and holds the -3 dB bandwidth to 3 GHz, which with the core's 2.5 GHz and the driver's 6 GHz keeps the chain near its 1.8 GHz target.

| Corner | -3 dB bandwidth, extracted | Gain, extracted | -3 dB bandwidth, schematic | Gain, schematic |
|---|---|---|---|---|
| tt | 4.27 GHz | 8.64 dB | 4.93 GHz | 8.44 dB |
| ss_hot | 3.63 GHz | 8.94 dB | 4.18 GHz | 8.84 dB |
| ff_cold | 5.73 GHz | 8.26 dB | 6.54 GHz | 7.93 dB |

The schematic columns are `signoff sim signoff/dasla_input.toml input_ac --schematic`. In the chain, the extracted stage puts 210.4 fF on each side of x1 against 196.5 fF with the schematic and its estimates, and the least bandwidth falls from 1.871 to 1.820 GHz (node_caps and ac at ss_hot, 1.71 V, vicm 1.1 V). The input-referred trim step's change over temperature grew from 2.12 to 3.07 % at ff_cold, 0.43 points inside its row. The trim replica is still a schematic device while the pair it copies is now extracted; what moves the step was not run apart. The headroom bench reads the drawn tail from a copy of one finger held at its nets.

## Drawn trim DAC

`layout/dasla_dac.tcl` draws dasla_dac, 155.01 x 87.41 um (13549 um2), on the right of the plot; the 40 x 40 um bias capacitor takes about 40 % of it.

- The 78 unit sinks stand in a 9 x 9 common-centroid array with bit 0 at its centre. Each bit is 2^k units placed symmetrically about the centre, so every bit's centroid is there. The fixed unit, the half-LSB unit, the replica's 13 reference units and three dummy units are in the array too, with a dummy row above and below and a dummy finger at each row end. A unit is two fingers of 0.85/4.2 um.
- Each bit's thick-oxide cascode, its outp switch and its outn switch (PMOS, in one well on outn) stand on the bit's own axis, joined by one column. The two switches are of different kinds in the schematic, so they cannot be mirror images.
- The gm replica pair is ABBA with four 0.94 um fingers a side, to the right of the array, beside the loop amplifier's pair, tails, lvt loads and mirror.

`signoff run signoff/dasla_dac.toml` ends in SIGNOFF PASS with zero DRC errors, an LVS match against the schematic without its wire estimates (`build/netlist/dasla_dac_drawn.spice`, `make netlists`) and a planted fault that LVS catches (bit 0's switch left open). Its bench (`benches/dac_block.sp`) fixes the taps at 1.09 and 1.162 V, holds both outputs 0.3 V under the supply and reads the step from code 32 to 33 and the span from code 0 to 63 over 63 steps, held to 0.98 to 1.02:

| Corner | Step 32 to 33, extracted | Span ratio, extracted | Step, schematic | Span ratio, schematic |
|---|---|---|---|---|
| tt | 10.368 uA | 0.99961 | 10.642 uA | 0.99993 |
| ss_hot | 8.886 uA | 0.99843 | 9.267 uA | 1.00020 |
| ff_cold | 12.100 uA | 0.99967 | 12.203 uA | 0.99959 |

The chain still simulates the DAC's schematic with its wire estimates. With the DAC's extraction in every chain bench as well as the input stage's (`signoff sim signoff/dasla.toml headroom dac dac_loop ac node_caps`), x1 rose to 236 fF a side and the least bandwidth fell to 1.705 GHz, 5 MHz over the specification's limit; trim_step_drift reached 3.10 %, the DAC loop's phase margin 63.4 degrees, and the replica tail kept only 43.7 mV over its saturation voltage at ss_hot. The output buses that run the array's width to outp and outn, and the replica pair's 0.94 um fingers (a copy of the schematic with only those fingers split gave a 5 % smaller step at tt), are what must change before the DAC joins the chain. That stands in `signoff/pending`.

## Logic bench

The logic bench (`benches/logic.py`) has two parts that share no results. The first runs dasla_cal through d_cosim around the model with a typical parameter set, in one transient of 201 cases: an offset on every half-LSB boundary and 0.05 LSB to either side, offsets beyond both end codes, restarts and a fall of cal_en during a search, and resets during a search. The bench computes each expected code from the offset it applied, and accepts either neighbour exactly on a boundary. It counts a case as failed when its code or cal_done is wrong, when cal_short or latch_clk is still high when it reads them, or when a reset leaves an output wrong. The second part is a reset test in Icarus Verilog, run once on the RTL and once on a netlist that the bench maps to sky130_fd_sc_hd with Yosys, simulated with the kit's cell models. It counts every output bit still unknown after reset, with rst_n, cal_en and comp unknown at the start and the clock stopped or running. `signoff sim signoff/dasla.toml logic` gives 0 failures and 0 unknown outputs in about 80 s.

The d_cosim wrapper passes rst_n to the Verilated core as a level, so a reset held low from time zero sets every flop before the first clock edge.

## Pins and interface

The datasheet's pin table, electrical interface, supply power, timing and curves come from runs of their own until `make datasheet-runs` is repeated with the two new benches in its list, after which `doc/datasheet.py` takes the interface rows from the extracted run.

- `benches/pins.sp` runs the whole chain (core extracted) at each corner: the output common mode and differential output impedance, the differential input resistance (also with CAL_SHORT high) and capacitance, the IREF pin voltage at 90, 100 and 110 uA, and one 15 ns transient for the 20 to 80% output edges into 50 fF at 10 and 500 mVpp. It takes 20 to 38 s a run (mean 26 s over the five corners).
- `benches/logic_pins.sp` simulates the first cells behind CLK, RST_N and CAL_EN in the routed logic (clkbuf_8 and clkdlybuf4s15_1) for their thresholds, and the CAL_DONE drivers (buf_2 of the simulated logic and the routed clkdlybuf4s15_1) forced 10 and 200 mV from each rail. It takes 2 to 4 s a run.
- The project row power_corners runs the power bench at every corner and both supply ends (9 to 20 s a run). Power reaches 34.14 mW at ff_hot, 1.89 V (clean-clone CI, detector in place). The specification limits it at typical only, where it is 28.26 mW.

Every new row is a stretch row without limits. The figures are in the datasheet (run pins, `make datasheet-pins`): output common mode 1.61 to 1.70 V, output impedance 160 to 239 ohm, edges 35 to 66 ps at 10 mVpp and 21 to 32 ps at 500 mVpp, input resistance 80 to 118 ohm and capacitance 238 to 254 fF between the pins, IREF at 1.06 to 1.16 V with 2.2 to 3.2 kohm incremental resistance, logic thresholds 0.75 to 0.82 V. The CAL_DONE cells are weak: 33 to 89 uA out at 0.2 V below VDD.

`make timing` draws `doc/timing.png` from the startup bench (every corner and supply end) and the link bench at tt, both of which now write their traces, and puts the waits after power-up into `doc/runs/timing`. The reference and both loops settle within 1.91 us of VDD at 90% on the 1 us ramp (ss_cold, 1.71 V) with IREF applied 0.5 us after the ramp. `make curve-swing` and `make curve-temperature` draw the swing against input amplitude (1 to 500 mVpp, 29 prbs runs of about 50 s) and the gain and bandwidth from -40 to 85 C at tt. `make clock-stop-check`, part of `make test`, stops CLK after CAL_DONE in a d_cosim run of the logic and checks that no output moves.

## CI

`.ci/run` builds the netlists, the layout, the merged extraction and the logic, runs `make test`, then `signoff run` on every configuration in `signoff/` (the chain and each drawn block), prints `signoff/pending`, its own time and the CPU time of every process it waited for. On a clean clone of this tree it took 17 min 0 s and 111.2 CPU minutes on this machine's 8 cores, with no other job running. `dasla` ends in SIGNOFF OPEN, whose only failures are the three draw rows of the loss-of-signal detector and the input stage's tail fault in `signoff/pending`, and the four drawn blocks in SIGNOFF PASS. At that rate a machine of 2 cores would take a little under an hour.

The chain simulates each drawn block's extraction with its parallel fingers merged into one kit instance (`make merged`, `layout/merge_fingers.py`): 408 core fingers become 17 instances and 107 driver fingers 13, with m and mult set to the finger count and each finger's width kept, so the kit's mismatch scales with the whole area as it did per finger. Netgen matches the merged netlist to the schematic, and the ac bench at tt and ff_hot gave the same figures to five digits as the unmerged netlist. A cal run at tt fell from about 47 to 16 CPU-s and a prbs run from about 86 to 19 CPU-s. Merging also changes which device each mismatch draw falls on, so the draws of this run are not those of the runs before it.

The runs below are those of that CI run. The time column is the sum over each bench's run folders of the time from the start of the command to its last file, scaled by 0.973 so that the whole table adds up to the measured CPU time less 2.1 minutes for `make test` (its CPU time on a separate clean clone of an earlier tree). Runs that share the 8 cores with more than 8 others take longer than their CPU time, so the column is an estimate per bench and exact only in total.

| Bench | Runs | Wall per run | CPU time |
|---|---|---|---|
| cal | 100 (20 draws, 5 corners, each with a second DC search at the other temperature) | 15.3 s | 24.9 min |
| startup | 90 (10 at the corners, 20 draws at each of ss_cold, ff_cold, tt and ff_hot), each with three ramps and a release from zero current | 9.6 s | 14.0 min |
| los | 45 (5 corners, 20 draws at tt and ff_hot; a chain run and 10 block runs each, 11 at the corners) | 18.0 s | 13.1 min |
| prbs | 30 (20 swing points, 5 jitter points, 5 jitter points with offset) | 26.9 s | 13.1 min |
| settled | 220 (20 draws at 5 corners and 2 supplies, and 20 headroom points) | 2.1 s | 7.4 min |
| dc_offset | 100 (20 draws, 5 corners) | 4.2 s | 6.8 min |
| ref_loop | 10 | 18.3 s | 3.0 min |
| link | 5 | 35.5 s | 2.9 min |
| logic, flow | 1 each | 88 and 75 s | 2.6 min |
| model, model_eye | 5 and 1 | 19 and 62 s | 2.6 min |
| power, ac, headroom | 11, 20, 20 | 1.9 to 4.4 s | 2.1 min |
| dac | 5 | 20.7 s | 1.7 min |
| pins, logic_pins | 5 each | 10.8 and 4.3 s | 1.2 min |
| los_cid, dac_loop, swing_loop, noise, node_caps | 1, 10, 10, 1, 1 | 0.7 to 16 s | 0.6 min |
| faults | the calibration-step row (5 runs), the two model rows (5 each), the logic bench (1) and the LOS hysteresis row (5); the input stage's tail fault runs none (`signoff/pending`) | | 12.4 min |
| dasla_core, dasla_driver, dasla_input and dasla_dac configurations | DRC, LVS, extraction, 3 block runs each, and their planted LVS faults | | 0.8 min |

The loss-of-signal work costs about 17 CPU minutes of it, within the 20 budgeted: the los bench (13.1), its planted fault (3.2), los_cid (0.3) and the longer link run (about 0.6). The los bench leaves its timing run out on mismatch draws, where no row reads it, which took it from 17.8 CPU minutes in an earlier CI run.

## Sign-off

The project is judged by the machine's `signoff` command, which this project needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

## Set-up and use

On a fresh machine with the tools of this workplace (ngspice 45, xschem, Verilator, the sky130A PDK under `PDK_ROOT`, `signoff`), two commands do all the set-up. Apart from installing the measurement package with pip, both write only under `build/`. When `PDK_ROOT` is not set, make takes the kit from `/opt/pdk` and prints a one-line notice saying so.

The main job calibrates the chain at the typical corner and then limits PRBS7 at 10 mVpp:

```
make link
```

The output of `signoff sim` goes to `build/link/signoff_sim.log` and the eye diagram to `build/link/link_eye.png`. The summary printed at the end (benches/link_post.py) is read from the run folder:

| Line | Meaning |
|---|---|
| pin amplitude | differential input at INP and INN during the data (mVpp) |
| final code | trim code held by the logic after the search |
| calibration time | CAL_EN rising to CAL_DONE rising, both read at 0.9 V (us) |
| bit errors | received bits against the sent PRBS7 over the compared window, 1800 to 1900 ns |
| eye height | lowest one less highest zero at the best phase, over the same window (mV) |
| eye width | unit interval less the peak-to-peak spread of the zero crossings (UI and ps) |

The sign-off row `link` reads the bit errors that the bench's own post command prints. When the run fails, the tail of the log is printed.

The tests (the measurement package, the block decks, the Verilator bench of the logic and a calibration search through d_cosim):

```
make test
```

A block deck that fails names its log in `build/tests/` and shows its end, and a failed `make cosim-check` does the same with `build/cosim/logic_cosim.log`.

`make model-spread` repeats the model's residual spread, and `make datasheet-runs` followed by `make datasheet` repeats the datasheet's runs and writes `doc/datasheet.md` from their tables in `doc/runs/`. `make flow` routes the calibration logic in `build/flow` and prints its figures, and `make flow-png` plots the result. `make check` runs the sign-off alone, and `make help` lists every target with its cost and what it writes. A wrong `PDK_ROOT` stops the build at once with the kit path it looked for, and a netlist whose symbols the kit's xschem library lacks (IS MISSING) is an error, not a target. When xschem fails, make prints its command, exit status and the end of its log in `build/netlist/`. `make flow` needs `FLOW_HOME` set to the flow folder of the OpenROAD flow scripts. `.ci/run` installs what it uses, runs `make test`, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` and its own time.

## Blocks

| Cell | Ports | Contents |
|---|---|---|
| dasla_bias | vdd vss iref vbn | degenerated NMOS mirror from IREF (Mdeg four times Mref over a poly resistor) with a PMOS turnaround into a cascoded reference of four tail units, whose drain an lvt cascode and weak diode hold at 0.33 to 0.49 V among the tails' drains, one gate line for every tail; its current rises where the poly loads fall and where the devices run hot, which narrows the gain spread |
| dasla_input | vdd vss inp inn cal_short vbn outp outn | 50 ohm terminations to a decoupled centre, series and shunt calibration switches, nfet_01v8_lvt pair, 200 ohm loads of four res_high_po 5.73 x 12.43 um in parallel, 110-unit tail (3 mA at tt), drawn in `layout/dasla_input.tcl` |
| dasla_dac | vdd vss vbn tap_hi tap_lo cal_short code5..code0 outp outn | six binary-weighted cascoded sinks steered to outp or outn, a fixed unit on outn (code 32 is zero), a half unit on outn while cal_short is high; the sinks' gate comes from a gm replica of the input pair driven by the reference's taps, so the input-referred step holds over temperature and supply, drawn in `layout/dasla_dac.tcl` |
| dasla_ch | vdd vss vbn inp inn outp outn s1 s2 | modified Cherry-Hooper stage: lvt transconductance pair on 525 ohm loads into an lvt transimpedance pair with 1.5 kohm feedback and 400 ohm loads, all res_high_po 5.73 um wide; s1 and s2 are the two tail sources, brought out only so that benches probe them by name |
| dasla_core | vdd vss vbn inp inn outp outn midp midn | two dasla_ch, with midp and midn between them brought out for the loss-of-signal tap, drawn in `layout/dasla_core.tcl` |
| dasla_driver | vdd vss vtail vcas vsw inp inn outp outn rp | CML pair, 99 ohm loads, cascoded 48-finger tail on vtail, cascode gate on vcas from dasla_swing, 6 x 6 um MIM filter capacitors at the outputs; beside it the swing loop's replica half-circuit at 1/4 of the driver (pair device on vsw, four driver loads in series, 12-finger tail and cascode) with its load output rp; drawn in `layout/dasla_driver.tcl` |
| dasla_swing | vdd vss vbn vsw vtail vcas rp | a loop amplifier that drives vtail until the replica's load drop, vdd - rp, equals V_sw = vdd - vsw, and the cascode gate line vcas for the replica and the driver: a narrow diode (four fingers of W 0.48 um, L 1.5 um) fed through a PMOS mirror by one 8 um tail finger on vtail, with a 40 x 40 um MIM capacitor |
| dasla_ref | vdd vss vsw tap_hi tap_lo vpg | Banba bandgap on the kit's pnp at 1:8 with a start-up, giving vsw and the trim replica's taps; vpg is its mirror gate line, for the copy of I_ref in dasla_los |
| dasla_latch | vdd vss clk inp inn comp | StrongARM latch with a NOR SR latch that holds comp through reset |
| dasla_los | vdd vss vbn cal_short inp inn los vpg | loss-of-signal detector on mid, hand-written in `spice/dasla_los.sp` (`doc/los.md`) |
| dasla | VDD VSS INP INN OUTP OUTN IREF CAL_SHORT CODE5..CODE0 LATCH_CLK COMP LOS | analog top, `spice/dasla.sp` |
| dasla_cal | clk rst_n cal_en comp, code[5:0] cal_short latch_clk cal_done | successive-approximation search, `rtl/dasla_cal.sv` |

A higher code lowers V(OUTP) - V(OUTN). While cal_short is high the extra half unit on outn raises V(OUTP) - V(OUTN) by half an LSB, so the search ends on the code nearest to zero offset.

The logic loads code 100000 at every start, holds the input shorted for three cycles before the first trial and releases it for two cycles at the end. With two synchronising flip-flops on cal_en the search takes 14 cycles, 1.4 us at 10 MHz. The plan allows two cycles of settling before the first trial. The third cycle is what makes the total 14 cycles as planned.

## Trim over temperature and supply

The input-referred trim step is 2 I_u / gm of the input pair. With I_u a fixed copy of the bench reference it followed 1/gm and rose about 16 % from -40 to 85 C, while the threshold part of the offset stays put, so a code found cold no longer held hot. The DAC units take their gate, vbt, from a gm replica of the input pair inside dasla_dac:

- dasla_ref gives two taps 72 mV apart, copies of its current in res_high_po standing on ground, so their difference moves neither with temperature nor with VDD. With the taps on a VDD string, as built before, the step rose 11.6 to 12.4% from 1.71 to 1.89 V.
- A replica pair of the input pair's own device and finger (nfet_01v8_lvt, 3.75/0.15 um a side, 1/16 of the input pair) runs at the input pair's current density from a 7-unit tail on vbn, so its gm is gm/16 at every corner and temperature. The taps drive its gates.
- lvt PMOS loads (30/1 um) copy the high-side current onto the low side, and 13 DAC-sized units take the difference. A loop amplifier holds both replica drains at one voltage and drives vbt, so the output load is an exact copy of the diode. Its inputs sit one lvt diode under VDD (0.74 V at ss_cold, 1.71 V), so it has a wide lvt pair near weak inversion, a short narrow tail (L 0.5 um, Vdsat 0.15 V at ss_cold) and an lvt PMOS mirror, which keep the tail at least 62.2 mV over its saturation voltage (headroom bench, ext run). The sink gates (about 5 pF) and a 40 x 40 um MIM capacitor on vbt give the loop its dominant pole. The dac_loop bench (`benches/dac_loop.py`) breaks the loop at the reference units' gates in a copy of dasla_dac taken from the simulated netlist, and the project row dac_loop_stability holds its phase margin to 60 degrees at every corner and both supplies. The ext run gives 44.3 to 52.9 dB of loop gain and 71.3 to 79.9 degrees of phase margin, with unity gain at 5.7 to 11.2 MHz. The loop has one operating point: with vbt low the replica's output drain rises and the amplifier lifts vbt, and with vbt high that drain falls and the amplifier pulls vbt down.

One unit is then gm x 72 mV / 208, and the step is about 72 mV / 104 whatever gm does. The replica adds nothing on x1, because the DAC's outputs are as they were. It draws 281 uA at tt (0.51 mW). Its own offset (about 8 mV sigma against 72 mV) spreads the step by about 14 % sigma from part to part (20 mismatch draws of a scratch deck at tt, with the VDD taps), which the trim range covers, but it does not drift.

The figures below are from the dac bench in the ext run (the schematic of the bias, reference, input stage and DAC, no mismatch). It reads the step at the corner, then at 1.71 and 1.89 V at the corner's temperature, and then at the other end of the temperature range.

| Corner | Step at the corner | At 1.71 V | At 1.89 V | Change with supply | Step at the other end | Change with temperature |
|---|---|---|---|---|---|---|
| tt (1.8 V, to 85 C) | 0.661 mV | 0.657 mV | 0.663 mV | +1.00 % | 0.663 mV | +0.33 % |
| ss_cold (to 85 C) | 0.644 mV | 0.644 mV | 0.650 mV | +0.87 % | 0.657 mV | +1.94 % |
| ss_hot (to -40 C) | 0.644 mV | 0.644 mV | 0.649 mV | +0.89 % | 0.632 mV | -1.78 % |
| ff_cold (to 85 C) | 0.651 mV | 0.651 mV | 0.657 mV | +0.91 % | 0.664 mV | +2.12 % |
| ff_hot (to -40 C) | 0.671 mV | 0.671 mV | 0.680 mV | +1.33 % | 0.659 mV | -1.83 % |

The project rows trim_step_supply and trim_step_drift (the dac bench, each within 3.5 %), trim_drift (the cal bench reads the residual again by DC at the other end of the range with the draw and the held code kept, at most 1.0 mV) and jitter_offset (prbs at 10 mVpp with 1.0 mV of DC offset at the pins, at most 60 ps) hold the result. The step's change over temperature is larger than with the VDD taps (-1.12 to +1.26 %), and grew again with the reference's 64/4 um copies (failure notes, "Tap copy of the reference at the edge of triode at ff_hot"); what moves it was not run apart. It stays within the row with 1.4 points to spare.

The cal bench's second reading and the offset jitter row, from the ext run (20 draws a corner, core extracted):

| Corner | Moves to | Residual, 20 draws | Residual at the other end | Final codes | Jitter, 10 mVpp with 1.0 mV offset |
|---|---|---|---|---|---|
| tt | 85 C | 0.004 to 0.372 mV | 0.018 to 0.371 mV | 26 to 43 | 31.9 ps |
| ss_cold | 85 C | 0.016 to 0.354 mV | 0.029 to 0.567 mV | 25 to 43 | 38.0 ps |
| ss_hot | -40 C | 0.007 to 0.417 mV | 0.023 to 0.614 mV | 26 to 43 | 37.7 ps |
| ff_cold | 85 C | 0.002 to 0.381 mV | 0.007 to 0.698 mV | 25 to 43 | 26.0 ps |
| ff_hot | -40 C | 0.000 to 0.453 mV | 0.015 to 0.626 mV | 26 to 42 | 29.9 ps |

No draw misses trim_drift. With res_generic_po loads (an earlier tree), 8 of 100 draws did (1.394 mV at most, ff_hot draw 2), although the trim step moved by at most 1.4%. The kit draws a transistor's mismatch only as a threshold shift, which moves a pair's offset by the same voltage at every temperature, and a resistor's as a change of its value. A load mismatch dR/R makes an offset of (dR/R)(I/gm), and I/gm grows with temperature at a fixed tail current, so the loads' share of the offset grew by about a third from -40 to 85 C. Rerunning copies of dc_offset runs with the mismatch of one group of devices taken out showed that the first-stage loads of CH1 and the input stage's loads gave nearly all of the drift (failure notes, "Load resistor mismatch behind the offset's drift"). Those loads, and the rest of the Cherry-Hooper loads, are now res_high_po 5.73 um wide, whose pair mismatch is 0.56% for the 525 ohm loads against 2.0% before and 0.23% for the input stage's four parallel loads against 1.07%. Over 40 draws at ff_hot, the drift of the offset at code 32 from -40 to 85 C fell from 0.472 to 0.227 mV sigma (1.512 to 0.555 mV at worst), and the untrimmed offset from 3.71 to 3.09 mV sigma.

Adding the mismatch instances of the DAC's replica, the swing cell and the reference changed the order of the mismatch draws, so each draw number names a different set of devices than in earlier runs.

## Loss of signal

dasla_los (`spice/dasla_los.sp`, notes in `doc/los.md`) sits in the SPICE top on midp and midn of dasla_core, between the two Cherry-Hooper stages, takes vpg from dasla_ref and CAL_SHORT from the logic, and drives the top's LOS port, high when the signal is lost. A 4/0.15 um lvt pair buffers mid, a 1 pF and 600 kohm coupling (600 ns) removes the TIA's offset and the trimmed residual, and four matched devices on one tail compare the coupled signal with a DC threshold. The threshold is a step from a copy of the reference's current driven through replicas of the input pair and of CH1's transconductor at their current per square, so it follows gm and I R as the gain from the pins to mid does; LOS selects four units of the step (assert) or six (deassert) through transmission gates. A 22 ns filter, a current comparator and a transimpedance inverter give a CMOS output. While CAL_SHORT is high LOS is forced high and the coupled nodes are held at their bias, because every code step of the search moves mid like a signal.

Spread budget at the pins, written beside the devices in the netlist: the replica leaves about +/-0.7 dB of tracking over the corners, and detector and replica mismatch were budgeted at +/-0.8 dB at 3 sigma. The corners meet it: the los bench (clean-clone CI, core, driver and input stage extracted) gives assert levels of 4.54 to 5.62 mVpp, deassert levels of 6.96 to 8.41 mVpp and 2.91 to 3.98 dB of hysteresis, while the gain from the pins to mid spans 6.1 dB; LOS follows a 10 dB step within 46 ns, and the detector draws 0.39 mW at tt. The mismatch does not: by the hand budget in the netlist it is about 13% of the threshold at 1 sigma, three times the budget, from the two replica pairs and the rectifier, and 20 draws at tt give assert levels of 3.66 to 6.36 mVpp (0.73 mVpp sigma), and at ff_hot from 3.24 to over 8 mVpp. The three draw rows stay in `signoff/pending` with three recorded designs (failure notes, "Loss-of-signal detector: mismatch spread over its budget"); closing them needs the detector's own offset trimmed.

In place, the tap adds 4.6 fF to each side of mid (section "Capacitance of the gain path"). In the link bench LOS is high throughout calibration, falls 24 to 36 ns after the data arrives, 323 to 335 ns after CAL_DONE, and makes no edge after it at any corner; 72 identical bits each way at 10 mVpp leave it low at tt (los_cid). Before the first search LOS is not valid, since reset moves the code and so mid; the datasheet's timing diagram shows it.

## 5 Gb/s range

The 5 Gb/s mode behind a RATE pin is not built yet. Its targets are at least 28 dB and 3.5 GHz at every corner, the same swing window and at most 45 mW at tt, with the 2.5 Gb/s mode keeping every present figure and at least 1.8 GHz at ss_hot, 1.71 V, vicm 1.1 V. A per-stage study from block benches (`doc/rate.md`, `benches/rate_stages.py`, core and driver extracted, every stage loaded by the next) chose the direction. At ss_hot (gain, -3 dB bandwidth, current):

| Configuration | Input stage | CH1 | CH2 | Driver | Chain, ss_hot | Chain, ff_hot | Power, tt | 2.5 Gb/s, ss_hot |
|---|---|---|---|---|---|---|---|---|
| As built | 8.71 dB, 3.14 GHz, 2.75 mA | 15.99 dB, 3.80 GHz, 4.05 mA | 16.07 dB, 3.83 GHz, 4.02 mA | 1.36 dB, 7.52 GHz, 2.02 mA | 42.13 dB, 1.871 GHz | 35.24 dB, 2.626 GHz | 28.31 mW | |
| Loads at 1/1.5, same tails | 5.70 dB, 4.10 GHz | 10.97 dB, 4.33 GHz | 11.01 dB, 4.23 GHz | 1.38 dB, 7.53 GHz | 29.05 dB, 2.180 GHz | 22.27 dB | 28.57 mW | |
| Loads at 1/2, tails 2x | 4.68 dB, 4.72 GHz, 3.82 mA | 10.16 dB, 6.18 GHz, 7.97 mA | 10.46 dB, 6.03 GHz, 7.84 mA | 1.36 dB, 7.52 GHz | 26.66 dB, 2.717 GHz | 19.52 dB | 46.12 mW | |
| Loads 1/1.5 and tails 1.5x through 40 % pfet switches, 15 fF neutralising capacitors | 6.55 dB, 4.34 GHz, 3.50 mA | 13.44 dB, 5.18 GHz, 6.04 mA | 13.62 dB, 4.58 GHz, 5.96 mA | 1.36 dB, 7.52 GHz | 34.97 dB, 2.638 GHz | 28.05 dB, 3.632 GHz | 37.67 mW | 1.991 GHz |

Load switches alone cost the 2.5 Gb/s mode 24 to 53 fF on x1 and 23 to 36 fF on mid and x3 a side, which takes it to 1.45 to 1.61 GHz; more current at the same pair widths raises gm only as its square root. The last row is the only one that holds 28 dB at ff_hot, 45 mW and the 1.8 GHz floor together, because the neutralising capacitors (each core pair's gate to the other side's drain) cancel part of the Miller capacitance in both modes. Its 5 Gb/s bandwidth at ss_hot is 2.64 GHz, 0.86 GHz short of the target, and its ff_hot gain has 0.05 dB of margin before any extraction. The study ran on the input stage's schematic and added no wiring to the rate devices. Capacitive degeneration, active-inductor loads and more stages of lower gain were not tried.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics |
| `layout/` | Magic scripts of the drawn core, driver, input stage and trim DAC, their shared drawing procedures, the finger merge of their extraction and the plot script |
| `spice/` | analog top and the d_cosim wrapper cell of the logic |
| `rtl/`, `cosim/` | calibration logic and its d_cosim wrapper |
| `model/` | Verilog-A model of the chain |
| `flow/` | configuration, constraints and run script of the OpenROAD flow of the calibration logic, and its report reader |
| `benches/` | ngspice decks, their post-processing scripts and the stimulus and corner-header generators |
| `python/dasla_meas/` | PRBS, pin scaling, eye, swing, jitter and bit-error measurements |
| `tests/` | pytest suites, block decks in `tests/cases/`, the logic bench, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the whole chain and each drawn block), the specification's limits and the pending list |
| `doc/` | datasheet with its generator, template and run tables, design review findings, design failures, crossings, model spread, plots |

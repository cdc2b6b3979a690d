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

The whole chain is transistors at every corner of the specification (tt, ss_cold, ss_hot, ff_cold, ff_hot), at both supply ends and both ends of the common-mode range where a row has `at` points. The gain core (dasla_core) is drawn and every whole-chain bench simulates its extraction (capacitance only). The other leaf blocks are xschem schematics with estimated wire loads, and the calibration logic runs as RTL through d_cosim with the kit's standard cells as its output buffers. The datasheet, `doc/datasheet.md`, gives every row with its minimum, typical and maximum over the corners and the run behind it. Four runs made the figures below:

- **ext**: `signoff run signoff/dasla.toml` in `.ci/run` on a clean clone of this tree (CI time 22 min 59 s), every bench at every corner and `at` point, 20 mismatch draws a corner for cal, dc_offset and settled.
- **sch**: `signoff sim signoff/dasla.toml ac prbs --schematic`, where the core is its schematic without wire loads. The margins we hold before extraction are judged here.
- **core**: `signoff run signoff/dasla_core.toml` in the same CI run, the drawn core alone (DRC, LVS, extraction and its own AC row).
- **sim**: `signoff sim signoff/dasla.toml BENCH --corner CORNER` with the core extracted, on this tree after the headroom repairs of the trim DAC's loop amplifier and the cascode gate line (failure notes, "Trim DAC loop amplifier tail in triode" and "Cascode gate line moved by one unit's mismatch"). The rows marked sim come from the headroom bench at every corner and `at` point, the settled bench with 20 draws at every corner, and the swing_loop and dac_loop benches at every corner.

| Figure | Limit | Extracted core (ext) | Schematic (sch) | Design target |
|---|---|---|---|---|
| Small-signal gain | 32 dB min | 34.81 dB (ff_hot, 1.71 V, vicm 1.3 V) to 48.22 dB | 33.93 to 47.81 dB | 35 dB min on the schematic, missed by 1.07 dB (ff_hot) |
| -3 dB bandwidth | 1.7 GHz min | 1.924 GHz (ss_hot, 1.71 V, vicm 1.1 V) to 3.01 GHz | 2.173 to 3.447 GHz | 1.8 GHz extracted, met |
| Peaking of each Cherry-Hooper stage | 1 dB max | 0.00 dB | 0.00 dB | 0.5 dB max, met |
| Output swing, 10 and 500 mVpp in | 300 to 500 mVpp | 345.0 (ff_hot, 1.71 V, 10 mVpp) to 439.5 mVpp (ss_hot, 1.89 V, 500 mVpp) | 336.1 to 445.5 mVpp | 320 to 480 mVpp, met |
| Settled amplitude at the eye centre | | 344.8 to 403.2 mV | 335.7 to 402.2 mV | 320 to 480 mV, met |
| Settled level by DC, 20 draws a corner, both supplies | | 348.2 (sim; ss_cold) to 422.3 mV (ss_hot) | | 320 to 480 mV, met |
| Edge overshoot over the settled level | stretch, 12% max | 0.0 to 10.3% (ss_hot, 1.71 V, 500 mVpp) | 0.1 to 11.9% | met |
| Least Vds - Vdsat over every device meant to be saturated | | 63.2 mV (sim; trim DAC loop amplifier tail, ss_cold, 1.71 V, vicm 1.1 V) | | 50 mV min, met |
| Driver and replica stacks fully switched, least Vds - Vdsat | | 79.2 mV (sim; ss_cold, 1.71 V) | | 50 mV min, met |
| The same, 20 draws a corner, both supplies | | 61.1 mV (sim; ss_cold, 1.71 V, draw 13) | | 50 mV min, met |
| Swing loop phase margin | | 68.3 degrees (sim; ff_cold, 1.89 V) | | 60 degrees min, met |
| Trim DAC replica loop phase margin | | 71.9 degrees (sim; ss_cold, 1.89 V) | | 60 degrees min, met |
| Deterministic jitter at 10 mVpp | 60 ps max | 0.51 ps (ss_cold) | | |
| Deterministic jitter at 10 mVpp with 1.0 mV at the pins | | 36.2 ps (ss_cold) | 31.5 ps | 60 ps max, met |
| Bit errors after calibration, PRBS7 at 10 mVpp | 0 | 0 at every corner | | |
| Untrimmed offset, sigma of 20 draws | stretch, no limit | 2.94 to 3.08 mV | | |
| Trimmed offset, 20 draws a corner | 1.5 mV max | 0.515 mV (ff_hot) | | |
| Trimmed offset read again at the other end of the temperature range | | 0.606 mV (ff_hot, draw 2), none of 100 draws over 1.0 mV | | 1.0 mV max, met |
| Input-referred trim step, change over -40 to 85 C | | -1.12 to +1.26% | | 3.5% max, met |
| Final trim code, 20 draws a corner | 1 to 62 | 21 to 41 | | |
| Calibration time | 2 us max | 1.39 us | | |
| Supply power, tt | 30 mW max | 27.81 mW (sim) | | |
| Input-referred noise to 2 GHz, tt | 400 uVrms max | 114 uVrms | | |
| Half-LSB calibration step at code 32 | 0.4 to 0.6 LSB | +0.499 to +0.500 LSB | | |
| Model bandwidth against the chain | 10% max | 2.06 to 2.38% | | |
| Core alone, -3 dB bandwidth (core) | 2.5 GHz min | 2.85 GHz (ss_hot) | | |
| Core area (core) | | 9624 um2, 143.26 x 67.18 um | | |

The replica-bias loop holds the settled level at twice V_sw, so the design window is met at every corner, both supplies and both amplitudes, with at least 32 mV to spare. The edge overshoot, which had grown to 13.1% at ss_hot where the loop lowers the tail current (failure notes, "Edge overshoot grew at ss_hot"), is 10.3% at most since the Cherry-Hooper loads became res_high_po; the share of that change in it was not run apart. Every device meant to be saturated keeps at least 63.2 mV over its saturation voltage (sim), and the driver's and replica's stacks keep 61.1 mV on every draw. The trim step holds within 1.3% over temperature, and with the loads of the input stage and of both Cherry-Hooper stages drawn in res_high_po, the residual read again at the other end of the temperature range is 0.606 mV at most (trim_drift met; failure notes, "Load resistor mismatch behind the offset's drift"). Supply power rose from 26.2 to 27.72 mW (ext) with the swing loop and the trim replica, and to 27.81 mW (sim) with the cascode gate line at four tail units: the replica and the loop take about 1 mW and the trim DAC's replica 0.51 mW. The untrimmed offset is 2.9 to 3.1 mV sigma, and the trim range covers every draw with at least 20 codes to spare. `signoff/pending` is empty, and both configurations end in SIGNOFF PASS.

The input pair's source sits at 0.297 V at ss_cold (1.71 V, vicm 1.1 V, ext), 3 mV under the 0.3 V that the plan asks for, because its tail carries 3 mA. That tail still keeps 145 mV above its saturation voltage there (headroom bench, same run).

The crossings outside CI are in `doc/crossings.md`, written by `make crossings` (5 min 28 s between the first and last file of its run folders, 8 cores) on the present design. Every figure there is within the specification's limits, and every project row is met: the least gain is 34.04 dB (ss with low resistors, 85 C, 1.71 V), the greatest overshoot 9.9%, and trim_drift 0.443 mV at most over the 8 calibrations of the skewed processes.

![Eye at the output after calibration, PRBS7 at 10 mVpp, tt, extracted core](doc/link_eye.png)

The eye above is drawn by `make datasheet-runs` (doc/plots.py) from the datasheet run's link bench at tt, with the core extracted. It shows two PRBS7 patterns after the search, folded on the 400 ps unit interval.

![Layout of dasla_core](doc/dasla_core_layout.png)

The core layout is written by `make layout` (layout/dasla_core.tcl, Magic) and plotted by `make layout-png` (layout/plot.py, KLayout). CH1 is on the left and CH2 on the right. Each stage has its load and feedback resistors at the top as res_high_po columns 5.73 um wide, each half in one snake from vdd to vdd with a dummy at its outer end, its two pairs in common centroid with end dummies below them, and its two tails interdigitated in four rows at the bottom. The right half of each stage's routing is the mirror image of the left.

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

The noise bench (`benches/noise.sp`) integrates the differential output noise of the whole chain to 2 GHz in `.noise` and divides it by the midband gain. Every resistor of the chain makes its thermal noise there. The kit's combined models, which signoff and the corner headers load, build res_high_po_5p73 from the generic-width res_high_po, whose head and body are linear resistors, so the extracted core's loads are counted like any other. At tt the res_high_po_5p73 loads of the input stage and core give 9.8% of the chain's output noise power, and 9.9% of that of the input stage and core in the model fit (per-device summaries of `.noise`).

The kit's other library, libs.tech/ngspice, has a behavioural res_high_po_5p73 whose value depends on v(r0, r1), and it makes no noise (6.6e-14 V/rtHz from a lone 520 ohm instance). No deck of this project loads that library. `tests/cases/resistor_noise.sp` checks that res_generic_po, res_high_po_5p73 and the generic-width res_high_po each give 4kTR within 5% at tt, with R read from the operating point. A noise-only copy beside a res_high_po_5p73 doubles its noise power there and fails the check.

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
| tt | 41.81 dB | 41.81 dB | 2.338 GHz | 2.388 GHz | 2.06 % | 3.64 GHz twice | 190.6 mV | 0.657 mV | 2.76 nV/rtHz |
| ss_cold | 46.89 dB | 46.89 dB | 2.036 GHz | 2.079 GHz | 2.08 % | 3.17 GHz twice | 181.2 mV | 0.618 mV | 2.48 nV/rtHz |
| ss_hot | 41.75 dB | 41.75 dB | 1.945 GHz | 1.986 GHz | 2.09 % | 3.03 GHz twice | 181.6 mV | 0.613 mV | 3.30 nV/rtHz |
| ff_cold | 40.17 dB | 40.17 dB | 2.903 GHz | 2.968 GHz | 2.18 % | 4.52 GHz twice | 180.9 mV | 0.613 mV | 2.14 nV/rtHz |
| ff_hot | 34.83 dB | 34.83 dB | 2.570 GHz | 2.633 GHz | 2.38 % | 4.00 GHz twice | 181.3 mV | 0.620 mV | 3.18 nV/rtHz |

The swing loop holds the limit at 181 to 191 mV over the corners, where a fixed tail gave 145 to 219 mV. The product of the block responses matches the chain within 0.1 %, and the 2 % error is what two poles leave of a chain with more of them. The project row model_gain holds the fitted gain to 32 dB, so that a slip in a schematic block shows in the model. The planted slip draws each of the four parallel loads on each side of the input stage at the length of a single 200 ohm load, and the fit then gives 22.9 to 35.8 dB, under 32 dB at four corners (faults check of the ext run).

The model eye bench (`benches/model_eye.py`) fits the model at tt, adds a trrandom source with a fixed seed at the input, sized from the fitted density over the model's bandwidth (134 uVrms), and sends a 2^15-1 PRBS at 10 mVpp and 2.5 Gb/s for 13.1 us. It gives 0.965 UI of eye opening at tt (ext run, model).

`make model-spread` calibrates the model 200 times at tt, with offsets drawn from the untrimmed sigma that dc_offset measures there (2.98 mV), through the RTL in d_cosim. No draw is left over 1.5 mV or on an end code, and the greatest residual is 0.325 mV, half the model's LSB of 0.657 mV. The run took about 5 min with two simulations at a time (file times of its run folders). The table and histogram are in `doc/model_spread.md`.

## Swing loop

The driver's tail current is set by a replica-bias loop in dasla_swing. The replica is a quarter of the driver's half-circuit: a pair device held on, four of the driver's load resistors in series, a 48-unit tail and a quarter of the cascode. dasla_swing also makes the cascode gate line vcas, which serves the replica's cascode and the driver's, so that both tails sit at one Vds under mismatch. An amplifier drives the common tail gate vtail until the replica's load drop equals V_sw, so the driver's fully switched output is I_t R_L = V_sw on each side and the settled differential level is 2 V_sw, whatever the resistor corner. The replica's pair device takes its gate from vref, which lies within 50 mV of CH2's high output level at every corner, so its tail and cascode see the driver's Vds.

V_sw comes from dasla_ref (see "Reference" below) as vsw = VDD - V_sw, about 190 mV, so the settled level is about 380 mV at both supply ends: 381.0 mV at 1.71 V and 382.4 mV at 1.89 V by DC at tt (`signoff sim signoff/dasla.toml settled --corner tt --samples 0`). The 10 x 10 um MIM capacitor from vsw to VDD stays in dasla_swing.

The amplifier is a symmetric OTA: a regular-threshold NMOS pair on rp and vref with a 20 uA tail, pfet_01v8_lvt diode loads and mirrors, and an NMOS mirror to the output. Its output is the tail gate line, which with a 30 x 30 um MIM capacitor holds the dominant pole. The loop gain is 45 to 49 dB.

| Figure | Bench | Least | Greatest | Design target |
|---|---|---|---|---|
| Settled level by DC, every draw | settled, 20 draws at 5 corners and 2 supplies (sim) | 348.2 mV | 422.3 mV | 320 to 480 mV |
| Least Vds - Vdsat, driver and replica tails and cascodes, fully switched | settled, 5 corners, 2 supplies, 2 common modes (sim) | 79.2 mV | | 50 mV min |
| The same on every draw | settled, 20 draws at 5 corners and 2 supplies (sim) | 61.1 mV | | 50 mV min |
| Driver tail less replica tail, Vds, fully switched | settled, 20 draws at ss_cold, 2 supplies (sim) | 2.8 mV sigma | 5.6 mV | |
| Least Vds - Vdsat, driver tail and cascode, balanced | headroom, 5 corners, 2 supplies, 2 common modes (sim) | 71.1 mV | | 50 mV min |
| Loop phase margin | swing_loop, 5 corners, 2 supplies (sim) | 68.3 degrees | 73.3 degrees | 60 degrees min |
| Loop unity-gain frequency | swing_loop (sim) | 12.3 MHz | 24.0 MHz | |

The loop is not self-biased: its amplifier's tail comes from vbn, and with vtail low the replica carries no current, so rp sits above vref and the amplifier pulls vtail up. A plain ngspice transient of dasla_bias, dasla_swing and the driver with the supply ramped from 0 to 1.71 V in 1 us reached the same replica drop (180.5 mV at ss_cold, 181.0 mV at ff_hot) by 2 us. It is a scratch run and not a bench, and it was made before the cascode gates were fed from vtail; it has not been repeated since.

The swing_loop bench (`benches/swing_loop.py`) copies dasla_swing from the simulated netlist, moves the gate of the amplifier's replica-side input (XMIR) to a new port, and closes the loop for DC through 1 kH while 1 F carries the AC drive onto that gate. The driver hangs on vtail, fully switched from fixed CH2 levels. The settled bench (`benches/settled.sp`) takes two DC points of the whole chain at +100 and -100 mV at the pins, each the operating point that opens a transient as in the DC null search, and prints their difference and the least headroom of the stack.

## Reference

dasla_ref is a Banba bandgap on sky130_fd_pr__pnp_05v5_W3p40L3p40 at 1:8 (eight separate instances), whose branch current is I_ref = V_BE / R1 + V_T ln 8 / R2, about 6 uA at tt. Copies of I_ref flow in res_high_po resistors, the same kind as R1 and R2, so each output is a resistor ratio times a flat voltage:

| Port | Use | Level |
|---|---|---|
| vsw | swing loop reference, VDD - V_sw | V_sw 189 to 191 mV |
| tap_hi, tap_lo | trim DAC's replica pair | 72 mV apart, tap_lo about 1.09 V from ground |

The amplifier is an nfet_01v8_lvt pair with pfet_01v8_lvt loads, and its output is the mirror gate vpg with a 30 x 30 um MIM capacitor to VDD. Every pfet copy and the vsw sink carry 0.3 V of res_high_po degeneration, so their match is set by the resistors. The block draws about 40 uA.

While the pnps are off, va and vb both sit on R1 and differ by under 1 mV, so the start-up must carry the loop past that region. MSS compares va with V_BE of a small pnp (QS) plus a V_GS, and while va is lower, an inverter turns on MSP, which pulls vpg down. Once va is within about 50 mV of that level, MSP sees 0 V on its gate. The ref_loop bench sweeps the mirror gates with the loop open and finds exactly one DC solution at every corner and both supplies, and the startup bench ramps VDD from 0 in 1 and 100 us with IREF arriving after it.

| Figure | Bench | Result | Target |
|---|---|---|---|
| Loop phase margin | ref_loop, 5 corners, 2 supplies | 77.3 to 81.2 degrees, unity gain 0.16 to 0.31 MHz | 60 degrees min |
| V_sw over corners and supplies | ref_loop | 186.8 to 191.2 mV | |
| DC solutions of the loop | ref_loop | 1 | 1 |
| Start-up, VDD at 90% to I_ref within 1% | startup, tt and ss_cold with 3 draws | 0.86 to 1.91 us | 5 us max |
| Start-up pull once settled | startup | under 1 pA | |
| Trim step change from 1.71 to 1.89 V | dac, 5 corners | +0.94 to +2.64% | 3.5% max |
| Trim step change over -40 to 85 C | dac, 5 corners | -1.35 to +1.49% | 3.5% max |
| V_sw mismatch, sigma | 30 instances in one plain ngspice run at tt | 0.50% | |

The V_sw mismatch is 1.5% at 3 sigma, above the 1% we aimed for. Most of it is the pair's offset, which moves V_sw by about 0.9% a millivolt through the PTAT half of I_ref.

## Capacitance of the gain path

The node_caps bench injects a differential AC current into each node pair of the gain path in turn and reads each side's capacitance from the imaginary part of its admittance at 2 GHz, near the chain's bandwidth. The figure includes the Miller part of the next stage, and at the Cherry-Hooper outputs it also shows the phase of their feedback loops, so it moves with frequency (mid reads 76 fF at 100 MHz and 100 fF at 5 GHz). The project's stretch rows print it at ss_hot, 1.71 V, vicm 1.1 V, the point of least bandwidth.

Every resistor of the input stage and of the drawn core is res_high_po, whose kit model carries its body capacitance to the substrate (106 aF/um2 over w(l + 2.08) um2, half at each end), so the extracted core and the input stage's schematic count their bodies without help; Magic adds the contact heads on top. The other schematic leaves (terminations, bias, DAC, swing cell and driver) use res_generic_po, which the kit models with no capacitance, and carry half of each body as a capacitor at each end (106 aF/um2 and 16 aF/um of edge, Magic's poly values).

| Node, each side | Main loads | ext run |
|---|---|---|
| x1, input stage output | CH1 transconductor gate and Miller, input pair drains, DAC outputs, four res_high_po load bodies, wire estimate | 196.3 fF |
| mid, between the Cherry-Hooper stages | CH2 transconductor gate, CH1 transimpedance drains, feedback and load bodies | 92.3 fF |
| x3, core output | driver pair gate and Miller, CH2 transimpedance drains | 84.2 fF |
| driver output | 50 fF CDR load, latch input, 6 x 6 um filter capacitor, driver drains, load body | 203.7 fF |
| Chain bandwidth at that point | | 1.924 GHz |

The trim DAC's gm replica adds nothing on x1, because the DAC's outputs are as they were, and the swing loop hangs on the tail gate, away from the signal. The res_high_po loads added 8.2 fF on x1, 3.9 fF on mid and 2.5 fF on x3 against the res_generic_po loads with their bodies counted, and the least bandwidth rose from 1.896 to 1.924 GHz in the ext run, so the 1.8 GHz floor keeps 124 MHz; the loads fall less with temperature than res_generic_po, which lowers the gain at the hot corners (failure notes, "Load resistor mismatch behind the offset's drift").

## Logic bench

The logic bench (`benches/logic.py`) has two parts that share no results. The first runs dasla_cal through d_cosim around the model with a typical parameter set, in one transient of 201 cases: an offset on every half-LSB boundary and 0.05 LSB to either side, offsets beyond both end codes, restarts and a fall of cal_en during a search, and resets during a search. The bench computes each expected code from the offset it applied, and accepts either neighbour exactly on a boundary. It counts a case as failed when its code or cal_done is wrong, when cal_short or latch_clk is still high when it reads them, or when a reset leaves an output wrong. The second part is a reset test in Icarus Verilog, run once on the RTL and once on a netlist that the bench maps to sky130_fd_sc_hd with Yosys, simulated with the kit's cell models. It counts every output bit still unknown after reset, with rst_n, cal_en and comp unknown at the start and the clock stopped or running. `signoff sim signoff/dasla.toml logic` gives 0 failures and 0 unknown outputs in about 80 s.

The d_cosim wrapper passes rst_n to the Verilated core as a level, so a reset held low from time zero sets every flop before the first clock edge.

## CI

`.ci/run` builds the netlists, the layout and the logic, runs `make test`, then `signoff run` on `signoff/dasla.toml` and `signoff/dasla_core.toml`, prints `signoff/pending` and its own time. On a clean clone of this tree it took 22 min 59 s on this machine's 8 cores, of which `make test` took about one minute, the whole chain's spec check 20.2 min, its faults 1.8 min and the core's configuration under a minute. The runs and their cost below come from the file times of each run folder of that CI run, with 8 ngspice runs at a time (one thread a run).

| Bench | Runs | Mean per run | CPU time |
|---|---|---|---|
| ac | 20 (5 corners, 2 supplies, 2 common modes) | 3.6 s | 1.2 min |
| prbs | 30 (20 swing points, 5 jitter points, 5 jitter points with offset) | 107 s | 53 min |
| link | 5 | 67 s | 5.6 min |
| dc_offset | 100 (20 draws, 5 corners) | 7.7 s | 13 min |
| cal | 100 (20 draws, 5 corners, each with a second DC search at the other temperature) | 40 s | 67 min |
| settled | 220 (20 draws at 5 corners and 2 supplies, and 20 headroom points) | 3.7 s | 14 min |
| headroom | 20 | 2.4 s | 0.8 min |
| dac | 5 | 11 s | 0.9 min |
| swing_loop, dac_loop | 10 each | about 1 s | 0.3 min |
| power, noise, node_caps | 3 | 3 to 12 s | 0.4 min |
| model | 5 | 16 s | 1.3 min |
| model_eye | 1 | 56 s | 0.9 min |
| logic | 1 | 90 s | 1.5 min |
| flow | 1, on two cores | 74 s | 1.2 min |
| faults | the gain row (20 ac runs), the calibration-step row (5 dac runs), the model bandwidth and model gain rows (5 model runs each) and the logic bench | | 6 min |
| dasla_core.toml | DRC, LVS, extraction, 3 core AC runs and its LVS fault | | 0.2 min |

That is about 166 CPU minutes. cal and prbs are nearly three quarters of it.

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
| dasla_input | vdd vss inp inn cal_short vbn outp outn | 50 ohm terminations to a decoupled centre, series and shunt calibration switches, nfet_01v8_lvt pair, 200 ohm loads of four res_high_po 5.73 x 12.43 um in parallel, 110-unit tail (3 mA at tt), half of each termination body as a capacitor at each end |
| dasla_dac | vdd vss vbn tap_hi tap_lo cal_short code5..code0 outp outn | six binary-weighted cascoded sinks steered to outp or outn, a fixed unit on outn (code 32 is zero), a half unit on outn while cal_short is high; the sinks' gate comes from a gm replica of the input pair, so the input-referred step holds over temperature |
| dasla_ch | vdd vss vbn inp inn outp outn s1 s2 | modified Cherry-Hooper stage: lvt transconductance pair on 525 ohm loads into an lvt transimpedance pair with 1.5 kohm feedback and 400 ohm loads, all res_high_po 5.73 um wide; s1 and s2 are the two tail sources, brought out only so that benches probe them by name |
| dasla_core | vdd vss vbn inp inn outp outn | two dasla_ch with midp and midn between them, drawn in `layout/dasla_core.tcl` |
| dasla_driver | vdd vss vtail vcas inp inn outp outn | CML pair, 99 ohm loads, cascoded 192-unit tail on vtail, cascode gate on vcas from dasla_swing, 6 x 6 um MIM filter capacitors at the outputs |
| dasla_swing | vdd vss vbn vsw vtail vcas | replica half-circuit at 1/4 of the driver (pair device on vsw, four driver loads in series, 48-unit tail and cascode), a loop amplifier that drives vtail until the replica's load drop equals V_sw = vdd - vsw, and the cascode gate line vcas for the replica and the driver: a narrow diode (four fingers of W 0.48 um, L 1.5 um) fed through a PMOS mirror by four tail units on vtail, with a 40 x 40 um MIM capacitor |
| dasla_ref | vdd vss vsw tap_hi tap_lo | Banba bandgap on the kit's pnp at 1:8 with a start-up, giving vsw and the trim replica's taps |
| dasla_latch | vdd vss clk inp inn comp | StrongARM latch with a NOR SR latch that holds comp through reset |
| dasla | VDD VSS INP INN OUTP OUTN IREF CAL_SHORT CODE5..CODE0 LATCH_CLK COMP | analog top, `spice/dasla.sp` |
| dasla_cal | clk rst_n cal_en comp, code[5:0] cal_short latch_clk cal_done | successive-approximation search, `rtl/dasla_cal.sv` |

A higher code lowers V(OUTP) - V(OUTN). While cal_short is high the extra half unit on outn raises V(OUTP) - V(OUTN) by half an LSB, so the search ends on the code nearest to zero offset.

The logic loads code 100000 at every start, holds the input shorted for three cycles before the first trial and releases it for two cycles at the end. With two synchronising flip-flops on cal_en the search takes 14 cycles, 1.4 us at 10 MHz. The plan allows two cycles of settling before the first trial. The third cycle is what makes the total 14 cycles as planned.

## Trim over temperature

The input-referred trim step is 2 I_u / gm of the input pair. With I_u a fixed copy of the bench reference it followed 1/gm and rose about 16 % from -40 to 85 C, while the threshold part of the offset stays put, so a code found cold no longer held hot. The DAC units now take their gate, vbt, from a gm replica of the input pair inside dasla_dac:

- A 25-segment res_generic_po string from VDD gives two taps 72 mV apart (at 1.8 V) near 0.66 VDD. That difference is a ratio of VDD, so it does not move with temperature at a fixed supply.
- A replica pair of the input pair's own device and finger (nfet_01v8_lvt, 3.75/0.15 um a side, 1/16 of the input pair) runs at the input pair's current density from a 7-unit tail on vbn, so its gm is gm/16 at every corner and temperature. The taps drive its gates.
- lvt PMOS loads (30/1 um) copy the high-side current onto the low side, and 13 DAC-sized units take the difference. A loop amplifier holds both replica drains at one voltage and drives vbt, so the output load is an exact copy of the diode. Its inputs sit one lvt diode under VDD (0.74 V at ss_cold, 1.71 V), so it has a wide lvt pair near weak inversion, a short narrow tail (L 0.5 um, Vdsat 0.15 V at ss_cold) and an lvt PMOS mirror, which together keep the tail at least 63 mV and the pair at least 157 mV over their saturation voltages (headroom bench, sim). The sink gates (about 5 pF) and a 40 x 40 um MIM capacitor on vbt give the loop its dominant pole. The dac_loop bench (`benches/dac_loop.py`) breaks the loop at the reference units' gates in a copy of dasla_dac taken from the simulated netlist, and the project row dac_loop_stability holds its phase margin to 60 degrees at every corner and both supplies. `signoff sim signoff/dasla.toml dac_loop` gives 44 to 53 dB of loop gain and 71.9 to 80.1 degrees of phase margin, with unity gain at 5.6 to 11.2 MHz. The loop has one operating point: with vbt low the replica's output drain rises and the amplifier lifts vbt, and with vbt high that drain falls and the amplifier pulls vbt down.

One unit is then gm x 72 mV / 208, and the step is about 72 mV / 104 whatever gm does. The replica adds nothing on x1, because the DAC's outputs are as they were. It draws 281 uA at tt (0.51 mW). Its own offset (about 8 mV sigma against 72 mV) spreads the step by about 14 % sigma from part to part (20 mismatch draws of a scratch deck at tt), which the trim range covers, but it does not drift.

The figures below are from the dac bench in the ext run (the schematic of the bias, input stage and DAC, no mismatch), which reads the step at the corner's temperature and again at the other end of the range.

| Corner | Step at the corner | Step at the other end | Change | Before |
|---|---|---|---|---|
| tt (to 85 C) | 0.657 mV | 0.658 mV | +0.2 % | +15.5 % (-40 to 85 C) |
| ss_cold (to 85 C) | 0.618 mV | 0.626 mV | +1.3 % | +17.0 % |
| ss_hot (to -40 C) | 0.614 mV | 0.606 mV | -1.2 % | |
| ff_cold (to 85 C) | 0.612 mV | 0.614 mV | +0.2 % | +14.8 % |
| ff_hot (to -40 C) | 0.620 mV | 0.620 mV | +0.1 % | |

The "Before" column is from plain ngspice runs of a scratch deck of the same blocks with the previous DAC. The project rows trim_step_drift (the dac bench, within 3.5 %), trim_drift (the cal bench reads the residual again by DC at the other end of the range with the draw and the held code kept, at most 1.0 mV) and jitter_offset (prbs at 10 mVpp with 1.0 mV of DC offset at the pins, at most 60 ps) hold the result.

The cal bench's second reading and the offset jitter row, from the ext run (20 draws a corner, core extracted):

| Corner | Moves to | Residual, 20 draws | Residual at the other end | Final codes | Jitter, 10 mVpp with 1.0 mV offset |
|---|---|---|---|---|---|
| tt | 85 C | 0.004 to 0.391 mV | 0.006 to 0.484 mV | 21 to 40 | 30.6 ps |
| ss_cold | 85 C | 0.037 to 0.410 mV | 0.047 to 0.569 mV | 21 to 41 | 36.2 ps |
| ss_hot | -40 C | 0.070 to 0.470 mV | 0.016 to 0.493 mV | 21 to 41 | 36.0 ps |
| ff_cold | 85 C | 0.002 to 0.379 mV | 0.004 to 0.403 mV | 21 to 41 | 25.1 ps |
| ff_hot | -40 C | 0.026 to 0.515 mV | 0.007 to 0.606 mV | 21 to 40 | 28.5 ps |

No draw misses trim_drift. With res_generic_po loads, 8 of 100 draws did (1.394 mV at most, ff_hot draw 2), although the trim step moved by at most 1.4%. The kit draws a transistor's mismatch only as a threshold shift, which moves a pair's offset by the same voltage at every temperature, and a resistor's as a change of its value. A load mismatch dR/R makes an offset of (dR/R)(I/gm), and I/gm grows with temperature at a fixed tail current, so the loads' share of the offset grew by about a third from -40 to 85 C. Rerunning copies of dc_offset runs with the mismatch of one group of devices taken out showed that the first-stage loads of CH1 and the input stage's loads gave nearly all of the drift (failure notes, "Load resistor mismatch behind the offset's drift"). Those loads, and the rest of the Cherry-Hooper loads, are now res_high_po 5.73 um wide, whose pair mismatch is 0.56% for the 525 ohm loads against 2.0% before and 0.23% for the input stage's four parallel loads against 1.07%. Over 40 draws at ff_hot, the drift of the offset at code 32 from -40 to 85 C fell from 0.472 to 0.227 mV sigma (1.512 to 0.555 mV at worst), and the untrimmed offset from 3.71 to 3.09 mV sigma.

Adding the DAC's and the swing cell's mismatch instances changed the order of the mismatch draws, so each draw number names a different set of devices than in the earlier runs.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics |
| `layout/` | Magic script of the drawn core and its plot script |
| `spice/` | analog top and the d_cosim wrapper cell of the logic |
| `rtl/`, `cosim/` | calibration logic and its d_cosim wrapper |
| `model/` | Verilog-A model of the chain |
| `flow/` | configuration, constraints and run script of the OpenROAD flow of the calibration logic, and its report reader |
| `benches/` | ngspice decks, their post-processing scripts and the stimulus and corner-header generators |
| `python/dasla_meas/` | PRBS, pin scaling, eye, swing, jitter and bit-error measurements |
| `tests/` | pytest suites, block decks in `tests/cases/`, the logic bench, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the whole chain, and the drawn core), the specification's limits and the pending list |
| `doc/` | datasheet with its generator, template and run tables, design review findings, design failures, crossings, model spread, plots |

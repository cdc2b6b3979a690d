# DASLA

DASLA is a 2.5 Gb/s limiting amplifier IP in SKY130 (sky130A, 1.71 to 1.89 V, -40 to 85 C). It sits between a TIA and a CDR, takes 10 to 500 mVpp differential at a common mode of 1.1 to 1.3 V, and drives a limited 300 to 500 mVpp differential signal into 50 fF per side. At start-up it shorts its own input, finds a 6-bit trim code by successive approximation and then releases the input.

```
            IREF 100 uA
                |
           [dasla_bias] --- vbn to every tail and to the DAC
                |
 INP --+--[dasla_input]--x1--[dasla_core: CH1 -- mid -- CH2]--x3--[dasla_driver]--+-- OUTP
 INN --+   50 ohm terms,  |                                                       +-- OUTN  (50 fF each)
           cal switches,  |                                                       |
           lvt pair       [dasla_dac] <-- code[5:0], cal_short             [dasla_latch]
                          ^                                                       | comp
                          |          cal_short, latch_clk                         v
                          +---------------------------------------------- [dasla_cal] <-- CLK 10 MHz, RST_N, CAL_EN
                                                                                      --> CAL_DONE
```

## Results

The whole chain is transistors at every corner of the specification (tt, ss_cold, ss_hot, ff_cold, ff_hot), at both supply ends and both ends of the common-mode range where a row has `at` points. The gain core (dasla_core) is drawn and every whole-chain bench simulates its extraction (capacitance only). The other leaf blocks are xschem schematics with estimated wire loads, and the calibration logic runs as RTL through d_cosim with the kit's standard cells as its output buffers. The datasheet, `doc/datasheet.md`, gives every row with its minimum, typical and maximum over the corners and the run behind it. Three runs made the figures below:

- **ext**: `signoff sim signoff/dasla.toml BENCH` at every corner and `at` point, 20 mismatch draws a corner for cal and dc_offset. This is what `signoff run` in CI judges.
- **sch**: the same runs of ac and prbs with `--schematic`, where the core is its schematic without wire loads. The margins we hold before extraction are judged here.
- **core**: `signoff run signoff/dasla_core.toml`, the drawn core alone (DRC, LVS, extraction and its own AC row).

| Figure | Limit | Extracted core (ext) | Schematic (sch) | Target on the schematic |
|---|---|---|---|---|
| Small-signal gain | 32 dB min | 36.97 dB (ff_hot, 1.71 V, vicm 1.3 V) to 47.7 dB | 36.16 to 47.3 dB | 35 dB min, met |
| -3 dB bandwidth | 1.7 GHz min | 1.913 GHz (ss_hot, 1.71 V, vicm 1.1 V) to 3.14 GHz | 2.161 to 3.59 GHz | 2.1 GHz min, met |
| Peaking of each Cherry-Hooper stage | 1 dB max | 0.00 dB | 0.00 dB | 0.5 dB max, met |
| Output swing, 10 and 500 mVpp in | 300 to 500 mVpp | 306.5 (ff_cold, 1.71 V, 10 mVpp) to 493.1 mVpp (ss_hot, 1.89 V) | 302.4 to 501.5 mVpp | 320 to 480 mVpp, missed |
| Settled amplitude at the eye centre | | 288.5 to 454.0 mV | 288.2 to 453.2 mV | 320 to 480 mV, missed |
| Deterministic jitter at 10 mVpp | 60 ps max | 0.7 ps (ss_cold) | | |
| Bit errors after calibration, PRBS7 at 10 mVpp | 0 | 0 at every corner | | |
| Untrimmed offset, sigma of 20 draws | stretch, no limit | 3.99 to 4.28 mV | | |
| Trimmed offset, 20 draws a corner | 1.5 mV max | 0.53 mV (ff_hot) | | |
| Final trim code, 20 draws a corner | 1 to 62 | 16 to 48 | | |
| Calibration time | 2 us max | 1.39 us | | |
| Supply power, tt | 30 mW max | 26.2 mW | 26.0 mW | 27 mW max, met |
| Input-referred noise to 2 GHz, tt | 400 uVrms max | 114 uVrms | | |
| Half-LSB calibration step at code 32 | 0.4 to 0.6 LSB | +0.499 to +0.500 LSB | | |
| Core alone, -3 dB bandwidth (core) | 2.5 GHz min | 2.80 GHz (ss_hot) | 3.46 GHz | |
| Core area (core) | | 7005 um2, 81.96 x 85.47 um | | |

The swing and settled-amplitude targets are missed on both sides. The driver load spreads 1.49 to 1 over the corners, as wide as the target window, and each edge overshoots by up to 8%. The attempts are in `doc/failures.md`. The window is held by the project rows swing_margin and settled_margin of `signoff/dasla.toml`, which fail and stand in `signoff/pending`, so `signoff run` ends in SIGNOFF OPEN. The specification's own swing row is met after extraction with 6.5 and 6.9 mV to spare. The untrimmed offset rose from about 2.2 mV in the first circuit to about 4.1 mV, because the input pair and the first transconductor were made smaller for bandwidth. The trim range still covers every draw with at least 14 codes to spare.

The input pair's source sits at 0.298 V at ss_cold (1.71 V, vicm 1.1 V, ext), 2 mV under the 0.3 V that the plan asks for, because its tail now carries 3 mA. That tail still keeps 147 mV above its saturation voltage there, in a plain ngspice operating point of the same netlists with the core's schematic.

The crossings outside CI are in `doc/crossings.md`, written by `make crossings`. Every figure there is within the specification's limits.

![Eye at the output after calibration, PRBS7 at 10 mVpp, tt, extracted core](doc/link_eye.png)

The eye above is written by `make link` (benches/link_post.py) from its `signoff sim` run of the link bench at tt, with the core extracted. It shows two PRBS7 patterns after the search, folded on the 400 ps unit interval.

![Layout of dasla_core](doc/dasla_core_layout.png)

The core layout is written by `make layout` (layout/dasla_core.tcl, Magic) and plotted by `make layout-png` (layout/plot.py, KLayout). CH1 is on the left and CH2 on the right. Each stage has its load and feedback resistors at the top as matched segments with dummies, its two pairs in common centroid with end dummies below them, and its two tails interdigitated in four rows at the bottom. The right half of each stage's routing is the mirror image of the left.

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

The model bench (`benches/model.py`) fits these at each corner from three block decks on the signoff netlist, each block loaded by its next stage, so the core's extraction is what it characterises. It writes the model card into its run folder, runs the model's AC, and only then the whole chain's transistor AC for the comparison. The figures below are from `signoff sim signoff/dasla.toml model` at each corner (model against ext).

| Corner | Model gain | Chain gain | Model bandwidth | Chain bandwidth | Error | Poles | Limit | LSB | Noise |
|---|---|---|---|---|---|---|---|---|---|
| tt | 42.44 dB | 42.44 dB | 2.411 GHz | 2.461 GHz | 2.03 % | 3.75 GHz twice | 184.8 mV | 0.578 mV | 2.75 nV/rtHz |
| ss_cold | 46.62 dB | 46.62 dB | 2.112 GHz | 2.154 GHz | 1.98 % | 3.29 GHz twice | 159.8 mV | 0.536 mV | 2.48 nV/rtHz |
| ss_hot | 44.87 dB | 44.87 dB | 1.937 GHz | 1.974 GHz | 1.87 % | 3.02 GHz twice | 218.7 mV | 0.615 mV | 3.26 nV/rtHz |
| ff_cold | 39.07 dB | 39.07 dB | 3.032 GHz | 3.095 GHz | 2.02 % | 4.72 GHz twice | 144.5 mV | 0.539 mV | 2.14 nV/rtHz |
| ff_hot | 36.98 dB | 36.98 dB | 2.585 GHz | 2.641 GHz | 2.12 % | 4.03 GHz twice | 193.4 mV | 0.625 mV | 3.14 nV/rtHz |

The product of the block responses matches the chain within 0.1 %, and the 2 % error is what two poles leave of a chain with more of them. The project row model_gain holds the fitted gain to 32 dB, so that a slip in a schematic block shows in the model. The planted slip draws both input-stage loads 8 um long instead of 32 um, and the fit then gives 23.6 to 35.5 dB, under 32 dB at tt, ff_cold and ff_hot.

The model eye bench (`benches/model_eye.py`) fits the model at tt, adds a trrandom source with a fixed seed at the input, sized from the fitted density over the model's bandwidth (135 uVrms), and sends a 2^15-1 PRBS at 10 mVpp and 2.5 Gb/s for 13.1 us. It gives 0.965 UI of eye opening at tt (signoff sim, model).

`make model-spread` calibrates the model 200 times at tt, with offsets drawn from the untrimmed sigma that dc_offset measures there (4.12 mV), through the RTL in d_cosim. No draw is left over 1.5 mV or on an end code, and the greatest residual is 0.29 mV, half the model's LSB. The table and histogram are in `doc/model_spread.md`.

## Logic bench

The logic bench (`benches/logic.py`) has two parts that share no results. The first runs dasla_cal through d_cosim around the model with a typical parameter set, in one transient of 201 cases: an offset on every half-LSB boundary and 0.05 LSB to either side, offsets beyond both end codes, restarts and a fall of cal_en during a search, and resets during a search. The bench computes each expected code from the offset it applied, and accepts either neighbour exactly on a boundary. It counts a case as failed when its code or cal_done is wrong, when cal_short or latch_clk is still high when it reads them, or when a reset leaves an output wrong. The second part is a reset test in Icarus Verilog, run once on the RTL and once on a netlist that the bench maps to sky130_fd_sc_hd with Yosys, simulated with the kit's cell models. It counts every output bit still unknown after reset, with rst_n, cal_en and comp unknown at the start and the clock stopped or running. `signoff sim signoff/dasla.toml logic` gives 0 failures and 0 unknown outputs in about 80 s.

The d_cosim wrapper passes rst_n to the Verilated core as a level, so a reset held low from time zero sets every flop before the first clock edge.

## CI

`.ci/run` builds the netlists, the layout and the logic, runs `make test`, then `signoff run` on `signoff/dasla.toml` and `signoff/dasla_core.toml`, prints `signoff/pending` and its own time. The runs and their cost below come from the ext runs above on this machine with 8 ngspice runs at a time, from the file times of each run folder (one thread a run).

| Bench | Runs | Mean per run | CPU time |
|---|---|---|---|
| ac | 20 (5 corners, 2 supplies, 2 common modes) | 1.8 s | 0.6 min |
| prbs | 25 (20 swing points and 5 jitter points) | 67 s | 28 min |
| link | 5 | 41 s | 3.4 min |
| dc_offset | 100 (20 draws, 5 corners) | 3.3 s | 5.5 min |
| cal | 100 (20 draws, 5 corners) | 16 s | 27 min |
| power, noise, dac | 7 | 2 to 6 s | 0.3 min |
| faults | the gain row (20 ac runs) and the calibration-step row (5 dac runs) again | | 1 min |
| model | 5 | 10 s | 0.8 min |
| model_eye | 1 | 42 s | 0.7 min |
| logic | 1 | 80 s | 1.3 min |
| flow | 1, on two cores | 59 s | 1.1 min |
| faults | the model bandwidth row and the model gain row (5 model runs each) and the logic bench again | | 3 min |
| dasla_core.toml | DRC, LVS, extraction, 3 core AC runs and its LVS fault | | 0.2 min |

That is about 72 CPU minutes, or about 10 minutes on 8 cores.

## Sign-off

The project is judged by the machine's `signoff` command, which this project needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

## Set-up and use

On a fresh machine with the tools of this workplace (ngspice 45, xschem, Verilator, the sky130A PDK under `PDK_ROOT`, `signoff`), two commands do all the set-up.

The main job calibrates the chain at the typical corner and then limits PRBS7 at 10 mVpp. It prints the pin amplitude, the final code, the bit errors and the latency, and writes the eye diagram to `doc/link_eye.png`:

```
make link
```

The tests (the measurement package, the block decks, the Verilator bench of the logic and a calibration search through d_cosim):

```
make test
```

`make model-spread` repeats the model's residual spread, and `make datasheet-runs` followed by `make datasheet` repeats the datasheet's runs and writes `doc/datasheet.md` from their tables in `doc/runs/`. `make flow` routes the calibration logic in `build/flow` and prints its figures, and `make flow-png` plots the result. `make check` runs the sign-off alone. `.ci/run` installs what it uses, runs `make test`, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` and its own time.

## Blocks

| Cell | Ports | Contents |
|---|---|---|
| dasla_bias | vdd vss iref vbn | degenerated NMOS mirror from IREF (Mdeg four times Mref over a poly resistor) with a PMOS turnaround, one gate line for every tail; its current rises where the poly loads fall and where the devices run hot, which narrows the gain spread |
| dasla_input | vdd vss inp inn cal_short vbn outp outn | 50 ohm terminations to a decoupled centre, series and shunt calibration switches, nfet_01v8_lvt pair, 200 ohm loads, 110-unit tail (3 mA at tt) |
| dasla_dac | vss vbn cal_short code5..code0 outp outn | six binary-weighted cascoded sinks steered to outp or outn, a fixed unit on outn (code 32 is zero), a half unit on outn while cal_short is high |
| dasla_ch | vdd vss vbn inp inn outp outn | modified Cherry-Hooper stage: lvt transconductance pair into an lvt transimpedance pair with 1.5 kohm feedback |
| dasla_core | vdd vss vbn inp inn outp outn | two dasla_ch with midp and midn between them, drawn in `layout/dasla_core.tcl` |
| dasla_driver | vdd vss vbn inp inn outp outn | CML pair, 99 ohm loads, cascoded 71-unit tail with its cascode gate mirrored from the reference, 6 x 6 um MIM filter capacitors at the outputs |
| dasla_latch | vdd vss clk inp inn comp | StrongARM latch with a NOR SR latch that holds comp through reset |
| dasla | VDD VSS INP INN OUTP OUTN IREF CAL_SHORT CODE5..CODE0 LATCH_CLK COMP | analog top, `spice/dasla.sp` |
| dasla_cal | clk rst_n cal_en comp, code[5:0] cal_short latch_clk cal_done | successive-approximation search, `rtl/dasla_cal.sv` |

A higher code lowers V(OUTP) - V(OUTN). While cal_short is high the extra half unit on outn raises V(OUTP) - V(OUTN) by half an LSB, so the search ends on the code nearest to zero offset.

The logic loads code 100000 at every start, holds the input shorted for three cycles before the first trial and releases it for two cycles at the end. With two synchronising flip-flops on cal_en the search takes 14 cycles, 1.4 us at 10 MHz. The plan allows two cycles of settling before the first trial. The third cycle is what makes the total 14 cycles as planned.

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

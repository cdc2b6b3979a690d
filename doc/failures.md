# Design failures

Each entry is a failure met while building the first complete chain, with its cause and the fix that went in. Every figure here comes from ngspice on the schematic, and each entry names the run that gave it.

## Input series switch off at ss_cold

These two entries come from plain ngspice ac runs of the chain in an earlier working session, whose figures were not kept. The first series switch from the pins to the input pair was an nfet_01v8_lvt. At ss_cold with vicm 1.1 V its gate drive was too small, so the switch was nearly off and the chain lost its input.
Fix: the series switch is a pfet_01v8_lvt (W 100 um, L 0.35 um, 10 fingers) with its gate on cal_short and its well at VDD, sized for about 100 ohm at ss_cold. The shunt switch to the termination centre is a small pfet_01v8_lvt.

## Cherry-Hooper gain short at ss_hot

With a regular nfet_01v8 transimpedance pair the drain resistors could not be made large enough for the gain without running out of headroom at ss_hot (1.71 V, high resistors).
Fix: nfet_01v8_lvt devices in both pairs of each stage, which need less gate voltage and leave headroom for the 600 ohm drain resistors.

## Output swing over 500 mVpp at ss_hot

With 105 ohm driver loads the PRBS swing was 416 mVpp at tt and 519 mVpp at ss_hot with 10 mVpp in, over the 500 mVpp limit, while ff_cold gave 336 mVpp.
Both sets of figures come from plain ngspice runs of the prbs bench with a behavioural stand-in for the latch, which was not drawn yet.
Fix: 99 ohm loads (W 4 um, L 8 um), which put the swing at 393 mVpp at tt, 490 mVpp at ss_hot and 317 mVpp at ff_cold in the same runs.

## PRBS transient stopped with a 1 ps step

`tran 1p 122n 0 4p` of the prbs bench stopped with "timestep too small" at 32.4 ns (plain ngspice at tt, in an earlier working session).
Fix: `tran 2p 122n 0 5p`, which runs at every corner.

## Search stalled the transient at the first latch clock

The link bench stopped with "timestep too small" (trouble at the vcm source branch) at 500 ns, the first latch clock edge after cal_short rose. It did so in plain ngspice at tt with a behavioural latch and with a resistor in place of the latch, and in `signoff sim` at tt with the real latch. Tightening reltol to 1e-4 let the runs finish, and `signoff sim` then ran the link bench at all five corners. The cause inside the step control is not understood. The cal bench runs the same search with a 1 ns step limit instead of 10 ps, and `signoff sim` ran its 100 draws at the default reltol with the same figures.
Fix: `.option reltol=1e-4` in the link deck. (The cause was found later: see "Link stalled at a clock edge under the 10 ps step cap" below.)

## Calibration logic never reset in the bench

In the first plain-ngspice runs of the link bench every logic output stayed at 0, so the code was 0 and the search never ran. The bench released rst_n before the first clock edge. The Verilator model acts on the reset only at an edge of rst_n or clk, and rst_n low from time zero has no edge, so the asynchronous reset never took effect. The RTL itself is correct, so the fix is in the bench.
Fix: the bench fixture holds rst_n low across the first rising clock edge (release at 120 ns, enable at 160 ns), as a power-on reset would.

## Latch decision memory with a NAND SR latch

In the latch_check deck at tt, driving the NAND SR latch straight from the StrongARM outputs made −1 mV after +1 mV read as 1. The NAND input capacitance depends on the held state and loads the two StrongARM outputs unequally.
Fix: minimum inverters between the StrongARM outputs and a NOR SR latch.

## Latch offset with a strong clock tail

The figures in this entry come from mismatch runs of the latch alone (plain ngspice, seeds 1 to 10, binary search of the input that flips the decision). That search deck was a scratch file and is not in the repository. With a 4 um clock tail one mismatch draw gave a 37.7 mV latch offset. The input pair ran at high overdrive with about unity gain, so the mismatch of the cross-coupled pairs reached the input nearly unchanged.
Fix: a weak tail (W 0.42 um, L 2 um). The same draw gives 1.1 mV, and ten draws give a sigma of 4.6 mV at tt.

## Mismatch seed ignored after the corner header

In the latch mismatch runs above, a `.option seed=N` placed after a header that already set the seed was ignored, so every draw gave the same offset.
Fix: the corner headers that benches/corner_header.py writes carry no seed; signoff sets the seed of each sample itself.

## DC sweep of the offset took minutes per draw

With the real latch in the chain, the dc_offset bench's DC sweep needed gmin stepping at 2283 of its 2401 points and took 195 s at tt, against 1.3 s with a behavioural latch (plain ngspice runs). The NOR SR pair of the latch holds no input in the reset phase, so each sweep point restarted it at its metastable solution (q and qb at 0.86 V). A `.nodeset` steers the operating point but not the sweep points.
Fix: dc_offset reads the offset from a slow 3 us transient ramp, which gives the same offsets within 3 uV for the draws compared and runs in about 3 s. The bench fixture keeps the `.nodeset`, so every operating point starts the latch at comp = 0. (Superseded: the latch was not the whole cause and the `.nodeset` did not hold; see the two entries on the DC search below.)

## Planted Cherry-Hooper fault not caught

The first `signoff run` reported that the patch returning a Cherry-Hooper feedback resistor to the wrong side changed no gain item. The patch edits dasla_ch.sch, but the netlist that the benches read is dasla_core.spice, which carries the stage inline and was not rebuilt because make only knew its dependence on dasla_core.sch.
Fix: the Makefile makes dasla_core.spice depend on dasla_ch.sch and dasla_ch.sym. The next `signoff run --only faults` caught both planted faults.

## Every DC point of the chain needs source stepping

Found while making dc_offset a DC search (plain ngspice on copies of the `signoff sim signoff/dasla.toml dc_offset --corner tt --samples 3` run decks, sample 1). Newton never converges again from a neighbouring DC solution of the chain, not even after a 1 nV step of the source, and not with the latch taken out either: every point of a `dc` sweep falls back on source stepping, about 400 iterations and 80 ms a point. With reltol up to 5e-2 and itl2 up to 2000 it still fails, so the iterations cycle rather than creep. The input stage alone converges; the input stage with the DAC does not, unless its native cascodes are swapped for nfet_01v8, and one Cherry-Hooper stage between ideal sources fails at some input common modes and not at others. The cause inside the models or ngspice is not found. This, more than the latch, is what made the 2401-point sweep take minutes.
Fix: dc_offset searches the null with 5 to 10 points (benches/control/dc_null.ngs): 20 mV steps of the source from zero, then 2 mV and 0.2 mV steps from the linear estimate, and linear interpolation of the last pair. It takes about 0.7 s a draw against 1.2 to 1.4 s for the ramp, and gives offsets 2.2 to 4.2 uV above the ramp's at every corner (3 draws each), the same shift in every draw of a corner: the chain delay times the ramp rate.

## Fixture .nodeset did not set the latch

In the ramp bench's run at tt (sample 1) the initial operating point went through gmin stepping and left the SR pair at its metastable point (q 0.86 V, qb 0.83 V), not at comp = 0 as the fixture said. In the first DC search (`dc` sweeps with gmin stepping off), source stepping put the latch at q = vdd at every point of sample 2, and the search's check quit with exit code 1 (`signoff sim signoff/dasla.toml dc_offset --corner tt --samples 3`). Neither gmin stepping (dynamic or spice3) nor source stepping keeps a `.nodeset`: it steers only the first Newton pass, which never converges here, and ngspice's last fallback, the transient operating point, set the latch at random and was not settled (1.7 mV off at the output).
Fix: each DC point is the operating point that opens a one-picosecond transient, with `.ic v(xdut.xlatch.q)=0 v(xdut.xlatch.qb)={vdd}`, which that solution holds through every iteration; the search checks q and qb at every point. The fixture comment now says what the `.nodeset` does and does not do.

## New vectors are not made in the const plot by name

The first version of the DC search kept its results by `let const.out = ...` after each point's transient, and all 3 runs of `signoff sim signoff/dasla.toml dc_offset --corner tt --samples 3` gave no value. `let const.NAME` assigns only to a vector that already exists in the const plot.
Fix: dc_null.ngs makes its vectors with `setplot const` first, and only then assigns to them from each point's plot before `destroy all`.

## Link stalled at a clock edge under the 10 ps step cap

Plain ngspice on the link run deck of `signoff sim signoff/dasla.toml link --corner tt`, without the reltol option: "Timestep too small; time = 5e-07, timestep = 1.25e-23: trouble with node vcm#branch", at the start of a falling edge of the 10 MHz logic clock. At every breakpoint ngspice restarts with a backward-Euler step of a tenth of the step before, so 1 ps under the 10 ps cap. There the branch current of an ideal source that only feeds capacitance did not settle within abstol (1 pA): with vcm split into one source per side the trouble moved to the branch of a dac_bridge output of the logic, and abstol 1e-10 or reltol 1e-4 let the run pass. With a 100 ps cap the run passed the same edge, and with the 1 ns cap of the cal bench the whole link ran at the default tolerances (step after the breakpoint 10 to 20 ps).
Fix: the link deck caps the step at 1 ns, as cal does. It ran in 14 s at tt against 160 s, with the same code, no bit errors, the eye height within 0.01 mV and the latency within 0.001 UI, and no errors at all five corners. reltol stays at 1e-4, now for accuracy: it keeps the steps through the output transitions of the data window under 10 ps and the eye within 2 mV of the old run's; at the default reltol they are 19 ps and the eye is drawn in visible straight pieces.

## Gain and bandwidth margins held apart by the resistor corner

The figures in this entry and the next come from plain ngspice AC and transient runs of the whole chain at single corner points, with scratch netlists that differ from the committed schematics only in the sizes named, and with the first circuit's wire estimates in the core. With every tail a plain copy of the 100 uA reference, the chain gain ran from 33.9 dB (ff_hot, 1.71 V, vicm 1.1 V) to 51.1 dB (ss_cold, 1.89 V), while the least bandwidth, 1.76 GHz, fell at ss_hot with 45.6 dB. The resistor corner moves every gm R product the same way, so the corner that is short of bandwidth carries over 11 dB of gain that the least-gain corner needs. The slowest pole was the input stage output x1 (232 fF at ss_hot), of which 144 fF was the gate and Miller load of the first Cherry-Hooper transconductor (W 60 um).
- More feedback resistance or transimpedance current moved gain and bandwidth along the same line: RF 2 kohm gave 36.8 dB at ff_hot but 1.60 GHz at ss_hot.
- A 40 um transconductor gave 2.04 GHz at ss_hot but 31.4 dB at ff_hot.
- Fix: the bias cell became a degenerated mirror (Mdeg four times Mref over a 1.6 kohm res_generic_po), whose output rises where the load resistors fall and where the devices run hot. At the same ss_hot bandwidth ff_hot gained 2.4 dB. With it, a 40 um transconductor, a 60 um input pair on 110 tail units and 200 ohm input loads, the scratch runs gave 36.2 dB at ff_hot and 2.10 GHz at ss_hot, with no Cherry-Hooper peaking at any corner and 26 mW at tt. In `signoff sim` of the ac bench at every corner and `at` point the committed circuit gives 36.16 dB and 2.161 GHz with the core's schematic and 36.97 dB and 1.913 GHz with the core extracted. The smaller input pair and transconductor raised the untrimmed offset sigma from about 2.2 to 4.1 mV (dc_offset, 20 draws a corner), which the trim range still covers.

## Output swing window with margin not reached

The specification's window is 300 to 500 mVpp, and we aimed for 320 to 480 mVpp for both the peak-to-peak swing and the settled eye-centre levels. The driver load (res_generic_po, W 4 um, L 8 um) measures 80.2 ohm at ff_cold and 119.6 ohm at ss_hot in an operating-point run, a spread of 1.49 to 1, which is already as wide as the 1.5 to 1 of that target. On top of it, the swing carries 4% (ff_cold) to 12% (ss_hot) of overshoot at every edge. The driver's common-source node follows the larger of its gates, so it drops by about 0.15 V at each crossing of the limited CH2 output, and the charge of that node adds to the tail current for about 50 ps.
- Cross-coupled neutralising capacitors of 8 and 16 fF on the driver, and of 10 and 20 fF on the Cherry-Hooper transimpedance pairs, left the overshoot unchanged within 1%.
- 500 ohm in series with each driver gate halved the overshoot but cut the chain bandwidth at ss_hot from 2.12 to 1.71 GHz.
- The degenerated bias left the settled spread as it was (1.52 to 1), because its degeneration voltage rises in the same corners as the resistors.
- A local tail reference of Vgs over a poly resistor needed two stacked diodes, whose 1.67 V left the PMOS mirror feeding them in triode at 1.71 V.
- The cascode gate now comes from the reference through a PMOS mirror, as every bias must. Against the first circuit's resistor from VDD this lowered the cascode gate at ff_cold, where the tail then loses 2% of current, and raised it at ss_hot, where the cascode nears triode and the overshoot grows. A 60 um driver pair lifts the common-source node and keeps the cascode in saturation.
- Fix as far as it goes: 6 x 6 um MIM capacitors at the outputs filter the overshoot to 8% at ss_hot. The scratch runs gave 305.8 to 498.1 mVpp peak to peak and 288.4 to 452.5 mV settled over the five corners, both supplies and both amplitudes. In `signoff sim` of the prbs bench at every corner and `at` point the committed circuit gave 302.4 to 501.5 mVpp with the core's schematic, which has no wire loads, and 306.5 to 493.1 mVpp with the core extracted, which is what the swing row judges. Settled, it gave 288.5 to 454.0 mV with the core extracted. The 320 to 480 mVpp target stays unmet and is listed in signoff/pending. A swing that holds that target needs a tail current that follows the load resistor, for example a replica-bias loop, which is not built.

## Verilated logic missed a reset held from time zero

A reset that is low from the first time point gives the Verilated core no falling edge of rst_n, so its flops kept their power-up zeros and the code sat at 0 instead of 32 until the first clock edge. Benches held rst_n low over a clock edge to hide it.
- Fix: the d_cosim wrapper starts the core's rst_n high and follows din[1] from the first evaluation, so the reset acts as a level. The first case of the logic bench holds reset from time zero with no clock edge and checks code 32. `signoff sim` of cal (two draws) and link at tt gave the same figures before and after the change.

## A second transient in one ngspice session gave wrong logic outputs

The logic bench first ran one transient a case. From the second `tran` on, the d_cosim outputs were wrong, because the Verilator shim keeps the last outputs in a static table across analyses.
- Fix: every case runs in one transient. The bench stops at each case's start (`stop when time = T`), sets the model's offset with `altermod` and resumes. With a print step much above 1 ns d_cosim also scheduled its first outputs before its first call and warned, so the step stays at 1 ns and the bench fails on any ngspice warning.

## Seeded noise made the model eye slow

trrandom makes every noise step a breakpoint. With a 20 ps step the 13.1 us eye run took about 60 s and 3 million points.
- Fix: a 40 ps step, which keeps the density within 0.2 dB of the fitted value up to 2.5 GHz. The run takes about 42 s at tt.

## Model gain fault gave no figure at ff_cold

The first slip planted for the model gain row returned one input-stage load to the wrong side. The fit carried the model gain to 22.7 to 29.1 dB at four corners, but at ff_cold the slipped chain's response never falls 3 dB below its 10 MHz level. The model bench then found no bandwidth for the comparison and exited with an error, and signoff's faults check counted that run as an error, not as a caught fault (clean-clone CI of commit e97a397).
- Fix: the model gain row has its own slip, both input-stage loads drawn 8 um long instead of 32 um. The chain stays linear, and `signoff sim` of the model bench with the patch on a copy gave 23.6 to 35.5 dB of model gain, under 32 dB at tt, ff_cold and ff_hot, with no failed run. The wrong-side load stays the planted fault of the gain row.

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
- Fix: the model gain row has its own slip, both input-stage loads drawn 8 um long instead of 32 um. The chain stays linear, and `signoff sim` of the model bench with the patch on a copy gave 23.6 to 35.5 dB of model gain, under 32 dB at tt, ff_cold and ff_hot, with no failed run. The gain row has its own slip, the input tail drawn with 11 units instead of 110.

## Tails under their mirror ratio with a diode reference

The figures in this entry come from plain ngspice operating points of the whole chain (the opening of a transient, with the core's schematic, at each corner's own supply and common mode), from scratch decks that are not kept. The vbn reference was four tail units connected as a diode, so it sat at a Vds of 0.86 to 0.88 V while the tails ran at 0.20 to 0.66 V. Each tail carried less than its ratio of the reference, by an amount that followed its own Vds and the corner: the input tail 4.9% under at tt and 7.4% at ss_cold, the second tail of CH1 14.2% at ss_hot, the driver tail 12.1% at ss_cold.
- A cascode on the reference with its gate from a weak nfet_01v8 diode (W 1 um, L 4 um) on a quarter of the current put the reference drain at 0.48 V cold and 0.62 V hot, and the cascode gate at 1.63 V, which leaves the PMOS that feeds the diode under 100 mV at 1.71 V. With L 2 um the drain fell to 0.27 V cold, under every tail but the driver's.
- Fix: the cascode and the weak diode are nfet_01v8_lvt (diode W 1 um, L 2.5 um), which puts the reference drain at 0.33 V cold and 0.49 V hot with the cascode gate at 1.2 to 1.4 V. MPout is 15/16 of MPdiode, so that the tails at tt carry what they did (input tail 2.990 against 3.023 mA). The input tail and the four core tails are now within -2.2 to +4.9% of their ratio at every corner, except the second core tails at ss_hot (-5.1 and -4.6%), and the driver tail within -3.4 to -5.2%. `signoff sim signoff/dasla.toml power --corner tt` gives 26.05 mW against 26.2 mW before.

## Headroom of the current sources at 1.71 V

`signoff sim signoff/dasla.toml headroom` at every corner and `at` point, with the core extracted, first gave 14.5 and 24.9 mV over Vdsat for the second tails of CH1 and CH2 at ss_hot and 1.71 V, against the 50 mV of the headroom row. Their source is the first-stage load output less the Vgs of the lvt transimpedance pair, and both are at their worst at ss_hot with high resistors. Those tails also ran 8 to 9% under their ratio there.
- In plain ngspice runs of the chain's AC with the core's schematic at ss_hot, 1.71 V, first-stage loads of 21 um gave 57 and 68 mV for 0.6 dB less gain at ff_hot, and 18 um gave 116 and 125 mV for 1.5 dB less.
- Fix: first-stage loads of 21 um (525 ohm at tt) in the schematic and the layout. With the core extracted the two tails keep 65.8 and 75.9 mV at ss_hot, the least gain is 36.04 dB (ff_hot, 1.71 V, vicm 1.3 V, against 36.59 dB with 24 um) and the least bandwidth 1.929 GHz (ss_hot, 1.71 V, vicm 1.1 V), in `signoff sim` of the ac bench at every corner and `at` point. The core alone gives 2.83 GHz at ss_hot (`signoff run signoff/dasla_core.toml`).
- Not fixed here: the driver cascode is 24.6 mV into triode at ss_hot and 1.71 V, and the driver tail keeps 47.4 mV at ss_cold and 1.71 V. See "Driver cascode in triode with the driver balanced" for the fix.

## Core tails out of reach by name

Extraction renumbers the core's devices, so their operating parameters can't be read from the extracted core. Their source nets can, but signoff names an extracted net after the schematic's hierarchical name (xch1_s1), while the schematic itself has it as xch1.s1, so no one probe served both. Labels placed in the layout's top cell over the stage's metal2 lanes were moved to space by Magic ("Moving label from metal2 to space") and left the GDS without them.
- Fix: dasla_ch brings s1 and s2 out as ports, dasla_core names them ch1_s1, ch1_s2, ch2_s1 and ch2_s2, and the layout puts a short piece of metal2 in the top cell on each lane under its label. The headroom bench reads the same names with and without `--schematic`, and a tail unit in the bench held at vbn and at the tail's source gives its Vdsat: 0.199019 V at tt against 0.199019 V from the core's own device with `--schematic`.

## Device names built in the control language

The headroom bench's first loop built device parameters as `@m.xdut.$device.msky130_fd_pr__$model[vds]`, and every run failed with "device.msky130_fd_pr__: no such variable", because ngspice reads a dot after a variable as part of its name. `$$model`, tried for a list per model, is the process number.
- Fix: the devices are one list of path and model pairs, and each parameter is joined from variables (`$name$vds_field`).

## Swing loop amplifier with its inputs near VDD

The loop amplifier of dasla_swing compares the replica's load output rp with vref, both 0.18 to 0.2 V under VDD. The first version shifted both down through nfet_01v8_lvt source followers into an NMOS pair with pfet_01v8 diode loads (W 4 um, L 2 um). In a plain ngspice transient operating point of the whole chain at tt, 1.71 V (scratch netlists), the diode loads took 1.39 V of Vsg, so the pair had 0.12 V of Vds and its 20 uA tail sink sat at its Vdsat (0.26 V). The followers also put the pair's gates under its own Vgs plus the sink's Vdsat at ss_cold.
- Fix: no followers. A regular-threshold nfet_01v8 pair takes rp and vref directly, and pfet_01v8_lvt diode loads keep its drains high enough. In the same kind of run at ss_cold, 1.71 V, the pair's source sits at 0.67 V and its drains at 0.86 V.

## Driver tail against cascode headroom

With the loop in place, the cascode gate (the diode MB, fed from the reference through a PMOS mirror) sets the tail's Vds, and what it gives at one corner it takes from the cascode at another. The figures are the least Vds - Vdsat of the fully switched driver in plain ngspice transient operating points of the chain at every corner and both supplies (scratch netlists).
- 72 tail units, MB L 1.5 um, as before the loop: the tail kept 40 mV at ss_cold, 1.71 V.
- 72 units, MB L 2.5 um: the tail kept 159 mV at ss_cold, but the cascode was in triode at ss_hot, 1.71 V (-16 mV).
- 96 units, MB L 2.0 um: 113 mV (tail, ss_cold) and 51 mV (cascode, ss_hot). With MB L 1.75 um, 86 and 93 mV, but the edge overshoot at ss_hot, 1.89 V, 10 mVpp grew to 11.1% (`signoff sim signoff/dasla.toml prbs --corner ss_hot --at vdd=1.89`, core extracted), against 8.6% before the loop.
- Fix: 128 tail units (the replica 32) with MB back at L 1.5 um. The loop sets the current, so more units only lower the tail's Vdsat. The settled bench's row driver_headroom gives 73.2 mV at ss_cold, 1.71 V, vicm 1.1 V as the least over the tails and cascodes of the driver and the replica, at every corner, both supplies and both ends of the common-mode range. The input common mode does not move the fully switched stack, because the chain limits before the driver.

## Settled level spread by mismatch in the loop

The first 20-draw run of the settled bench at tt (`signoff sim signoff/dasla.toml settled --corner tt --samples 20`) gave a sigma of 9.3 mV and a least value of 338.9 mV at 1.71 V. Re-running the worst draws by hand showed three terms of similar size: the VDD ratio 1.6% low (divider segments W 0.5 um, L 100 um), the loop amplifier 4.8 mV (2.7%) below vref, and the driver load 1.6% under a quarter of the replica load.
- Divider segments W 1 um, L 200 um (four times the area at a quarter of the current) and a loop pair of W 16 um, L 2 um with a 20 uA tail gave a sigma of 7.4 mV and a least value of 343.6 mV in the same run.
- A larger NMOS mirror in the loop amplifier (W 4 um, L 4 um) put its pole near the loop's unity gain, and the phase margin fell to 58.9 degrees at ff_cold, 1.89 V (`signoff sim signoff/dasla.toml swing_loop --corner ff_cold`). It went back to W 2 um, L 2 um, and the compensation capacitor grew from 20 x 20 um to 30 x 30 um. The least margin is then 72.8 degrees.
- The driver load against the replica load stays, because the driver's loads set its output pole and were not changed.

## Edge overshoot grew at ss_hot

The loop holds I_t R_L, so where the loads are high the tail current is lower than before (1.50 mA against 1.83 mA at ss_hot, 1.71 V). The charge of the common-source node at each crossing does not shrink with it, so the overshoot over the settled level grew at ss_hot, from 9.5% to 12.8% at 1.71 V and 10 mVpp, and from 8.6% to 10.7% at 1.89 V. Where the loads are low it fell, and the largest overshoot over every point fell from 14.2% (ss_cold, 1.71 V, 500 mVpp) to 13.2%. The figures before the loop are the swing and settled values of the extracted-core runs of the datasheet, and those after it come from `signoff sim signoff/dasla.toml prbs` at every corner and `at` point with the core extracted.
The overshoot stretch row (at most 12%, the budget of the design window) is missed at three points. Both window rows keep at least 32 mV of margin with the overshoot included, so this is left open.
- With the Cherry-Hooper loads in res_high_po ("Load resistor mismatch behind the offset's drift"), the clean-clone CI run gave 10.3% at most (ss_hot, 1.71 V, 500 mVpp), and the stretch row is met at all 20 points. The driver was not changed; the edges it receives from CH2 are, and their share was not run apart.

## Trim step rose with temperature

The DAC units were fixed copies of the bench reference, so the input-referred step, 2 I_u / gm of the input pair, followed 1/gm. In plain ngspice runs of a scratch deck (bias, input stage and DAC at code 0 and 63 over the stage's gain at 1 MHz, schematic) it rose from 0.538 to 0.621 mV at tt between -40 and 85 C (+15.5 %), +17.0 % at ss and +14.8 % at ff, while the threshold part of the offset does not move. A code found at one end of the range then leaves up to about 1.6 mV at the other.
Fix: the units' gate (vbt) comes from a gm replica of the input pair, described in the README. The dac bench now prints the step at both ends, and the rows trim_step_drift and trim_drift hold it.

## First gm replica drifted 9 to 16 %

The first replica took its difference current from a PMOS diode on the low-current drain, with the other drain on a mirror of the high-current side. The two replica drains then sat at the Vsg of different PMOS currents, 15 to 20 mV apart with a sign that turned over the temperature range, and the 1/4 copy into the unit reference saw a Vsd that moved with the PMOS threshold. The step still moved +9 to +16 % (scratch deck above, pfet_01v8_lvt loads at L 1 um). With pfet_01v8 loads the replica drains fell to 0.42 V at ss_cold and the pair left saturation. Copying both drain currents through symmetric mirrors cut the drift to 3.0 to 3.5 % at L 4 um, too close to 3.5 %.
Fix: lvt PMOS loads, with a loop amplifier that holds both replica drains at one voltage and drives the unit gates, so the output load is an exact copy of the diode and no copy stage remains. The step then moved 0.3 to 1.4 % from -40 to 85 C (dac bench, `signoff sim`, schematic).

## Longer replica did not track the input pair

A replica of L 1.5 um at the same W/L current density would have matched to 1 mV instead of 8 mV, but its gm/I fell 26 % from -40 to 85 C against 20 % for the input pair's 5 um fingers at L 0.15 um (plain ngspice DC sweeps of single devices at tt, ss and ff, scratch decks). L 0.2 and 0.3 um were 1.4 to 3.5 % off in the replica deck.
Fix: the replica is the input pair's device at L 0.15 um with one 3.75 um finger per side, and its offset is taken as a spread of the step from part to part (14 % sigma in 20 mismatch draws at tt, scratch deck), not as a drift.

## Replica bias over its power budget

With 5 um replica fingers, 1/12 of the input pair, the new bias drew 368 uA at tt (0.66 mW), because the output load carries the high-side current and the reference units carry the difference on top of the replica tail (plain ngspice operating point, scratch deck).
Fix: 3.75 um fingers, 1/16 of the input pair with 7 tail units, and a 25-segment divider at 19 uA, for 281 uA (0.51 mW at 1.8 V). The tracking was 0.3 to 1.4 % with both sizes.

## Bench vectors lost between analyses

In the dac bench, `option temp=$&other_temp` failed with "temp equals what?", because a vector made with `let` belongs to the plot of the last analysis and the next `dc` makes a new current plot.
Fix: the bench keeps the temperature and the first step in shell variables (`set`) between analyses.

## Offset that moves with temperature behind the input stage

With 20 draws at ff_cold (`signoff sim signoff/dasla.toml cal --corner ff_cold --samples 20 -j 2`, core extracted), draw 19 read 1.010 mV at 85 C after calibrating at -40 C, against the 1.0 mV of trim_drift. It holds code 33, one step from mid-code, so the step's drift adds about 6 uV. The dc_offset bench on the same draw gave +0.68 mV at -40 C and +1.72 mV at 85 C at code 32. On a copy of that draw's deck in plain ngspice, the input stage's own share moved from -0.05 to -0.20 mV, and the core's offset referred to x1 moved by about 2 mV, which the input stage's gain of 2.4 brings to about 0.9 mV at the pins.
- With the swing loop and the cascoded reference merged, the clean-clone CI run of `signoff run signoff/dasla.toml` drew other devices under the same draw numbers, and 8 of 100 draws missed the row: 1.333 mV at ss_hot, 1.390 mV at ff_cold and 1.394 mV at ff_hot, all three on draw 2, with the worst four at ff_hot. tt and ss_cold met it (0.550 and 0.954 mV at most). The trim step moved by at most 1.32% there (trim_step_drift), about 10 uV over these codes, so this attempt fixed what it aimed at, the step, and not the row.
- Not fixed: the core's offset moves with neither the threshold nor gm, so neither a fixed nor a gm-tracked step follows it, and the input stage's gain of 2.4 to 3.0 refers it to the pins nearly whole. A smaller core offset (larger devices in CH1, a change to the drawn core) or more input-stage gain (a lower x1 pole, where the bandwidth floor keeps 96 MHz) would shrink it. Neither was tried: the second attempt below found the cause elsewhere.

## Load resistor mismatch behind the offset's drift

The first attempt's account was wrong about where the drift comes from. The kit draws mismatch on a MOSFET only as a threshold shift (delvto), which moves a pair's offset by the same voltage at every temperature, and on a poly resistor as a change of its value, 12 %um for res_generic_po. A load mismatch dR/R gives an offset of (dR/R)(I/gm), and I/gm grows with temperature at a fixed tail current, so only the resistors' share moves. To see each block's share, a plain ngspice copy of a dc_offset run folder (`signoff sim signoff/dasla.toml dc_offset --corner ff_hot --samples 40`, core extracted) was rerun at 85 and -40 C with the mismatch of one group of instances taken out (their `mult` set to 1e12, which the kit's models use only in the mismatch term, so every other instance keeps its draw). Over the first 12 draws, the drift of the offset at code 32 from -40 to 85 C had a sigma of 0.672 mV, and the groups gave:

| Mismatch taken out | Drift sigma left | Share (sigma of the difference) |
|---|---|---|
| CH1's first-stage loads (2 x 21 um, 3 segments) | 0.417 mV | 0.448 mV |
| input stage loads (8 x 32 um) | 0.471 mV | 0.328 mV |
| both of these | 0.196 mV | 0.634 mV |
| every resistor | 0.103 mV | 0.709 mV |
| CH1's transistors | 0.694 mV | 0.054 mV |
| CH2, the DAC | 0.666, 0.672 mV | 0.068, 0.004 mV |

On draw 2, the worst of the clean-clone CI run, the stage-by-stage split at the null (the differential level at x1, mid and x3 over each stage's gain) gave the input stage's own offset +1.97 mV at -40 C and +2.53 mV at 85 C, and CH1's own offset at its input 4.64 and 6.35 mV: both grew by about a third, as I/gm does.

Fix: every load is res_high_po 5.73 um wide (2.06 %um body, 6.3 %um head mismatch). In the core, RD is one 7.9 um resistor (525 ohm), RL one 5.72 um (400 ohm) and RF two series 11.85 um segments (1.5 kohm), drawn in the same snake with 0.6 um between columns; the input stage's 200 ohm load is four 12.43 um resistors in parallel. The pair mismatch of the loads (40 seeds of a scratch deck at tt) fell from 2.0 to 0.56 % for RD and from 1.07 to 0.23 % for the input loads. The kit's model carries the high_po body capacitance (106 aF/um2 of w(l + 2.08)), so the core no longer lacks resistor bodies in its extraction. The core grew from 82 x 85 um to 143 x 67 um; `signoff run signoff/dasla_core.toml` passes DRC and LVS.

| Figure | Command | Before | After |
|---|---|---|---|
| Drift of the offset at code 32, -40 to 85 C, sigma and worst of 40 draws | dc_offset `--corner ff_hot --samples 40`, and again `--at temp=-40`, core extracted | 0.472 and 1.512 mV | 0.227 and 0.555 mV |
| The same, schematic core | the same with `--schematic` | 0.477 and 1.326 mV | 0.143 and 0.405 mV |
| Untrimmed offset sigma at ff_hot, 40 draws | the same | 3.71 mV | 3.09 mV |
| Least bandwidth | ac, every corner, core extracted | 1.896 GHz | 1.924 GHz (ss_hot, 1.71 V, vicm 1.1 V) |
| Least gain | the same | 35.83 dB | 34.81 dB (ff_hot, 1.71 V, vicm 1.3 V) |
| Least headroom | headroom, every corner | 65.8 mV | 70.6 mV (ss_cold, 1.71 V) |
| x1, mid, x3 capacitance | node_caps | 188.1, 88.4, 81.7 fF | 196.3, 92.3, 84.2 fF |

The "Before" drift figures come from the same commands on the tree before the change; the draws differ between the two, because the new resistors draw more random numbers.

## Schematic gain under its 35 dB target at ff_hot

With the loads in res_high_po, `signoff sim signoff/dasla.toml ac prbs --schematic` (the datasheet's schematic run) gave 33.93 dB at ff_hot, 1.71 V, vicm 1.3 V, against 34.97 dB before and the design's own 35 dB target for the schematic; with the core extracted the least gain is 34.81 dB (clean-clone CI), and the locked row asks for 32 dB. A plain ngspice operating point at tt gave a 525 ohm res_high_po 3.0% higher at 85 C than at 27 C, against 5.5% for the res_generic_po it replaced, so each load-set gain rises less with temperature while the tails stay fixed. Not fixed: longer loads would buy the gain back at every corner but lower the X nodes and the bandwidth, which the 1.8 GHz floor still has 124 MHz of; the target stays missed by 1.07 dB on the schematic.

## Gain fault caught through a missing bandwidth

The gain row's planted slip returned one input-stage load to the wrong side. The stage then has no differential load on one side, and at ff_cold with vicm 1.3 V the chain's response never fell 3 dB below its 10 MHz level, so the ac run gave no bandwidth and its other figures were voided with it (`signoff sim signoff/dasla.toml ac` with the patch on a copy: gain -48.6 to -50.9 dB at tt, no value at ff_cold, vicm 1.3 V). A fault caught through a measurement that fails says little about the row.
- Fix: the gain row's slip is now the input tail drawn with 11 mirror units instead of 110. The chain stays linear and every run measures: the same run with this patch gave 21.0 to 34.8 dB, under 32 dB at 16 of 20 points, and a bandwidth at every point.

## Driver cascode in triode with the driver balanced

With the replica-bias loop in place, `signoff sim signoff/dasla.toml headroom` (core extracted, every corner and `at` point) still failed at ss_hot, 1.71 V: the driver cascode had Vds 0.133 V against Vdsat 0.153 V (-20.2 mV) with the driver balanced at code 32, while the tail kept 160 mV. Fully switched, the common-source node s sits about 0.2 V higher, so the settled bench did not see it. The tail's Vds is vcas less the cascode's Vgs. vcas came from a diode of L 1.5 um fed from the reference, and its Vgs falls less with temperature than that of the short cascode, so the tail's Vds rose from 0.19 V at ss_cold to 0.33 V at ss_hot and took the cascode's share of the headroom there. The sum of the two margins at ss_hot, 1.71 V was 140 mV.

The attempts below are plain ngspice operating points of copies of the headroom deck's run folders with the driver and replica edited alike, at five corners and both supplies (vicm 1.1 V), balanced (no drive) and fully switched (200 mV at the source). They are scratch runs, not kept. The figures are the least margin of the driver tail and cascode over those points.
- The diode fed from one tail unit on vtail instead of one on vbn, so that its current follows the tail current. The tail's Vds then spread only 0.12 to 0.21 V over the corners, but it sat in triode (-6.6 mV, ss_cold, 1.71 V).
- The same with a diode of L 2.5 um: 53.3 mV (cascode, ss_hot, 1.71 V, balanced) and 68.5 mV (tail, ss_cold). A longer diode raises vcas but widens the spread with temperature again. An nfet_01v8_lvt diode of L 4 um was worse (2.6 mV, cascode at ss_hot), and a wider cascode (W 120 um) gave 42.8 mV.
- 192 tail units, which lowers the tail's Vdsat by about 25 mV at ss_hot, with a narrow diode at L 1.5 um: W 0.5 um gave 63.8 mV (tail, ss_cold), W 0.47 um gave 68.5 mV (cascode, ss_hot, balanced) with 74.3 mV on the tail.
- With 192 units and W 0.48 um, `signoff sim signoff/dasla.toml swing_loop` gave 64.9 degrees of phase margin at ff_cold, 1.89 V, against 72.8 before. The cascode gate now moves with vtail, which adds a second, slower path from vtail to the replica current through the diode and its 10 x 10 um capacitor, with its pole near the loop's unity gain.
- Fix: 192 tail units in the driver and 48 in the replica, and in both the cascode gate diode MB is W 0.48 um, L 1.5 um, fed through the PMOS mirror from one tail unit (MR) on vtail, with a 20 x 20 um capacitor on vcas that puts the pole of that path well under the unity gain. The driver's vbn port is no longer used inside the block. The cascode (W 80 um, L 0.15 um) is unchanged.

Figures of the fix, all from `signoff sim` with the core extracted:

| Figure | Bench and corners | Before | After |
|---|---|---|---|
| Least headroom, balanced | headroom, every corner and `at` point | -20.2 mV (driver cascode, ss_hot, 1.71 V) | 65.8 mV (core tail ch1_s2, ss_hot, 1.71 V) |
| Driver cascode, balanced | headroom, ss_hot, 1.71 V | -20.2 mV | 74.4 mV |
| Driver tail, balanced | headroom, ss_cold, 1.71 V | 66.5 mV | 70.7 mV |
| Stack margin, fully switched | settled `--samples 0`, every corner | 73.2 mV (ss_cold, 1.71 V) | 78.7 mV (ss_cold, 1.71 V) |
| Settled level, 20 draws | settled `--samples 20 --corner ss_cold` | 339.2 to 426.0 mV | 340.5 to 427.4 mV |
| Settled level, 20 draws | settled `--samples 20 --corner ss_hot` | | 341.8 to 425.8 mV |
| Loop phase margin | swing_loop, every corner | 72.8 degrees (ff_cold, 1.89 V) | 68.3 degrees (ff_cold, 1.89 V) |
| Bandwidth | ac `--corner ss_hot`, 1.71 V, vicm 1.1 V | 1.916 GHz (results table) | 1.931 GHz |
| Supply power | power `--corner tt` | 27.37 mW | 27.15 mW |
| Edge overshoot, 1.71 and 1.89 V, 10 mVpp | prbs `--corner ss_hot` | 11.48 and 9.41% | 9.06 and 8.62% |
| Edge overshoot, 1.71 and 1.89 V, 500 mVpp | prbs `--corner ss_hot` | 13.62 and 12.40% | 13.18 and 12.06% |
| Edge overshoot, greatest | prbs `--corner ff_cold` | | 10.53% (1.71 V, 500 mVpp) |

The before column of the settled and prbs rows comes from the same commands on a copy of the committed design before the change. Headroom, settled, power and the first swing_loop run used the 10 x 10 um capacitor on vcas, which does not move an operating point; ac at ss_hot, headroom at ss_hot, swing_loop and prbs were run with the final 20 x 20 um. The sigma of the settled level at ss_cold is 14.2 mV after the change and 14.0 mV before it, so the fix adds no spread. The overshoot row (12% at most) is still missed at ss_hot, 500 mVpp, at both supplies. Supply power fell by 0.22 mW because a tail unit on vtail carries less than a unit on vbn.

## Datasheet runs without the newer benches

`make datasheet` stopped with "row dac_loop_stability has no value in doc/runs/extracted/values.csv" after `make datasheet-runs`. The target still ran the benches of the first datasheet (ac, prbs, link, dc_offset, cal, power, noise, dac, model, model_eye), so the rows of the settled, headroom, node_caps, swing_loop and dac_loop benches had no run, and the committed table of the previous tree held them only because it had been copied from a CI run, not from the command that doc/runs/README.md names. Fix: the target's bench list holds every bench of the chain but logic and flow, which have runs of their own, and the table was made again by it.


## res_high_po_5p73 loads read as silent in .noise

A lone res_high_po_5p73 (l 7.9 um) loaded from the kit's libs.tech/ngspice library gave 6.6e-14 V/rtHz in `.noise`, against 2.94e-9 V/rtHz for 4kTR of its 521 ohm (plain ngspice at tt). That library's model is a behavioural resistor whose value depends on v(r0, r1), and ngspice gives such a resistor no noise. It suggested that the loads of the input stage and both Cherry-Hooper stages were silent in the noise bench and the model fit, and that a noise-only copy (R beside -R with noisy=0) should be added beside each of them.
The benches do not load that library. signoff and the corner headers load the combined models, where res_high_po_5p73 is the generic-width res_high_po with linear head and body resistors. The same lone instance loaded that way gave 2.937e-9 V/rtHz. In a copy of the noise bench's tt run with per-device summaries, the head and body of every res_high_po_5p73 load, in the extracted core too, carry thermal noise, 9.8% of the output noise power in all. A noise-only copy beside a res_high_po_5p73 in the resistor_noise deck doubled its noise power (ratio 2.00 to 4kTR), so it would have counted these loads twice.
Fix: no copy in the benches. `tests/cases/resistor_noise.sp` checks that each resistor model of the design gives 4kTR within 5% from the models that the benches load, so a change of library that silences one fails the test suite.

## Reference amplifier without headroom at ss_cold

The first dasla_ref amplifier had a pfet_01v8_lvt input pair on va and vb with its tail copied from the mirror gate. At ss_cold and 1.71 V, V_BE is about 0.82 V and the pair's source sat within 0.1 V of VDD, so the tail left saturation (plain ngspice operating points of the reference alone at the five corners).
Fix: an nfet_01v8_lvt pair (W 80 um, L 8 um) with its tail fed from its own copy of I_ref, and pfet_01v8_lvt mirror devices, so that vpg stays above the tail node by at least 0.2 V at ss_cold.

## Start-up pull reversed at ss_cold

The first start-up device was an nfet from vpg to va, its gate at V_BE of a small pnp plus a V_GS. At ss_cold the settled vpg (0.54 V) lies below va (0.82 V), so the device conducted backwards and held 0.38 uA between the two nodes. The amplifier then sat about 9 mV off balance and V_sw fell to 131 mV (plain ngspice operating point at ss_cold).
Fix: the sense device (MSS) only steers a weak pull-up on sk, and an inverter drives a separate pull-down (MSP) from vpg to ground. Once va is within about 50 mV of V_BE of QS, MSP sees 0 V on its gate and carries about 0.1 pA.

## Mirror mismatch of the reference

With plain pfet_01v8_lvt mirror devices (W 16 um, L 4 um) and an undegenerated nfet sink for vsw, V_sw spread by 2.2% sigma over 30 instances in one plain ngspice run at tt with the kit's mismatch on. The lvt pfet's V_GS spreads by 1.2 mV at that size, about 1.1% of current each.
Fix: 0.3 V of res_high_po degeneration under every mirror copy and under the vsw sink, larger devices, a wider R2 and RSW, and lvt loads sized so that both drains of the pair sit at the same level. The same run gives 0.50% sigma.

## Trim DAC loop amplifier tail in triode

The loop amplifier of the trim DAC's gm replica had one DAC unit as its tail (nfet_01v8, W 1.7 um, L 4.2 um, Vdsat 0.22 V at ss_cold and 0.32 V at ss_hot) under an lvt pair whose gates sit one lvt diode under VDD (rep_ref 0.74 V at ss_cold, 1.71 V). The headroom bench did not list it. With the bench's list extended to every device of the bias and both replica loops, `signoff sim signoff/dasla.toml headroom` gave -74.0 mV for that tail at ss_cold, 1.71 V, -1.1 mV at ss_hot, 22.7 mV at tt and 48.0 mV at ff_cold, all at 1.71 V. The same list showed the amplifier's input on the diode side (Mamp_in) in triode at ff_hot, 1.71 V (-11.5 mV): its drain hangs from a regular-threshold PMOS diode whose Vsg is 1.24 V there, at 3.7 uA.

The attempts below are plain ngspice operating points on copies of the headroom run decks with the DAC edited, at five corners and both supplies (vicm 1.1 V). They are scratch runs, not kept.
- lvt loads of 60 um instead of 30 um raised rep_ref by about 90 mV, but the tail still had -6.7 mV at ss_cold, and at ff_hot the inputs rose so far that the amplifier lost its operating point (vbt 0.57 V, the output load in triode by 100 mV).
- A tail of L 0.5 um, W 0.42 um (Vdsat 0.15 V at ss_cold) gave -1.2 mV. With a 16 um pair as well it gave 43 mV, and at ff_hot Mamp_in went deep into triode and vbt fell to 0.49 V.
- Fix: pfet_01v8_lvt mirror devices (same W 2 um, L 2 um), which lift Mamp_in's drain above 0.83 V at every corner; a pair of 8 fingers of 4/1 um near weak inversion, whose lower Vgs leaves the tail its room; and the tail of L 0.5 um, W 0.42 um. The wide pair loads rep_out, and the dac_loop bench's phase margin fell to 55.9 degrees at ss_cold, 1.89 V. A 40 x 40 um MIM capacitor on vbt beside the sink gates restores it.

The tail carries 3.5 (ss_cold) to 7.5 uA (ff_hot) against about 5 uA before, at 1.71 V. The amplifier's changed offset moved the trim step a little: `signoff sim signoff/dasla.toml dac` gives 0.662 mV at tt against 0.657 mV in the ext run, and trim_step_drift -1.19 to +1.34% over the five corners, within its 3.5%.

| Figure | Bench and corners | Before | After |
|---|---|---|---|
| DAC loop amplifier tail | headroom, every corner and `at` point | -74.0 mV (ss_cold, 1.71 V) | 63.2 mV (ss_cold, 1.71 V) |
| DAC loop amplifier input | headroom, every corner and `at` point | -11.5 mV (ff_hot, 1.71 V) | 428.7 mV (ff_hot, 1.71 V) |
| Least headroom of the extended list | headroom, every corner and `at` point | -74.0 mV | 63.2 mV (the same tail) |
| Loop phase margin | dac_loop, every corner | 75.7 degrees (ss_cold, 1.89 V) | 71.9 degrees (ss_cold, 1.89 V) |
| Loop unity-gain frequency | dac_loop, every corner | 4.5 to 16.4 MHz | 5.6 to 11.2 MHz |

## Cascode gate line moved by one unit's mismatch

The driver and the swing replica each made their cascode gate from their own tail unit on vtail, PMOS mirror and narrow diode, so mismatch gave their tails different Vds, and the driver_headroom row read only the runs without mismatch. dasla_swing now makes one line and exports it as vcas, and the driver has no bias devices of its own. With the line still made from one tail unit, `signoff sim signoff/dasla.toml settled --corner ss_cold --samples 20` gave the two tails within 5.1 mV of each other on every draw at 1.71 V (2.7 mV sigma), but the line itself moved with that unit and its diode: the stack margin was 73.5 mV on average with a sigma of 13.0 mV at 1.71 V, and draw 13 left both tails 41.8 mV over Vdsat.
- Fix: the line is made from four tail units as fingers of one device (W 8 um), a diode of four fingers of the narrow one (W 1.92 um, L 1.5 um) and a 40 um PMOS mirror, so vcas sits where it did and the current is 1/48 of the driver tail. In the same 20 draws (plain ngspice on copies of the run decks) the sigma of the stack margin fell to 6.7 mV and the least to 61.1 mV. The diode's fourfold gm moved the pole of the path from vtail through vcas up, and the swing_loop bench's phase margin fell from 68.3 to 65.0 degrees at ff_cold, 1.89 V. A 40 x 40 um capacitor on vcas in place of the two 20 x 20 um ones gives 68.3 degrees again.
- `signoff sim signoff/dasla.toml settled --samples 20` at every corner then gives at least 61.1 mV (ss_cold, 1.71 V, draw 13) on the new row driver_headroom_draws, and 92.3 mV or more at the other four corners.

## Reference amplifier tail out of saturation at ss_hot

With the reference's devices added to the headroom bench's list, `signoff sim signoff/dasla.toml headroom --corner ss_cold,ss_hot` gave -47.3 mV for the amplifier's tail (MNT, nfet_01v8, W 8 um, L 8 um) at ss_hot, 1.71 V: Vds 0.169 V against Vdsat 0.216 V. At 85 C V_BE, and with it the pair's gates, is lowest, and the square tail ran at a large overdrive for its 6 uA.
- Fix: MNT and its diode MTD are 64/8 um (eight fingers), so the mirror ratio stands and Vdsat falls to 0.093 V there. The same command gives 72.1 mV for that tail, and the least of the list is 55.4 mV, the tap copy MPT at ss_hot, 1.71 V.

## Tap copy of the reference at the edge of triode at ff_hot

`make datasheet-runs` gave -1.5 mV on the headroom row at ff_hot, 1.71 V: the reference's copy into the trim taps (MPT, pfet_01v8_lvt 32/8 um) had Vds 0.266 V against Vdsat 0.268 V. The taps stand on ground at a flat 1.16 V and each copy drops 0.3 V on its degeneration, so that copy keeps about 0.25 V at 1.71 V at every corner, while the lvt pfet's Vdsat peaks at ff_hot.
- Lowering the taps was not an option, because the replica pair's tail in dasla_dac keeps only 75 mV over Vdsat.
- Fix: the five mirror copies are 64/4 um, the same gate area at half the Vdsat. `signoff sim signoff/dasla.toml headroom ref_loop startup --samples 0` at the five corners gives at least 91.2 mV for MPT, the same one DC solution and a start-up of 1.47 us at most. The trim step's change over temperature is -1.83 to +2.12% (dac bench, five corners) against -1.55 to +1.70% with 32/8 um, within the 3.5% row. A 96/6 um copy gave -1.94 to +2.24% and a reference loop sweep that did not converge at ss_cold, 1.89 V.

## Model fit stopped by a gmin stepping fallback

With the reference's mirror copies at 64/4 um, `make datasheet-runs` gave no model_bandwidth or model_gain value at ss_cold and ff_cold. In the input stage's fit deck, one operating point printed "Dynamic gmin stepping failed" and then "True gmin stepping completed": ngspice's next fallback had converged, but the bench stopped on any log line with "failed" in it.
- Fix: `benches/model_fit.py` counts a failed gmin or source stepping only when the next stepping that ngspice reports does not complete, and it counts every transient operating point, ngspice's last fallback, which leaves latches where they land. Tests in `tests/test_model_fit_log.py` hold both cases. `signoff sim signoff/dasla.toml model --corner ss_cold,ff_cold` then gives 2.09 and 2.19% on model_bandwidth.

## CI over its CPU budget

The clean-clone CI of the reference design measured 154.5 CPU minutes (28 min 38 s on 8 cores, with other jobs on the machine) against the 130 we hold it to, with every run, draw, corner and `at` point kept. Three changes were taken, each checked against the figures before it at one corner:
- prbs simulates one measured pattern from 0.5 ns, led by the last 8 bits of the pattern, in place of two 104 ns patterns from 2 ns (same figures at tt within 0.05 mV and 0.01 ps).
- The DC searches start near the null they expect: dc_offset walks from zero at 2 mV steps (5.6 points a draw in place of 8.1 at ss_cold), and cal's residual, drift residual and code-32 offset take 3 to 4 points in place of 6 to 7, with the same residuals.
- cal's search transient runs at a 3 ns step limit and 100 ns shorter, with the logic fixture's reset and enable one clock period earlier (same row figures over the 20 draws at ss_hot).
A maximum step of 8 or 10 ps in prbs, a looser xtrtol and ngspice's gmin and shunt options were tried and not taken, because they moved the figures or saved nothing.

What is left is the extracted core. Magic writes each finger as its own device, so the core is 408 transistors (four tails of 80 fingers 2 um wide, the pairs, and 24 shorted dummies) where its schematic has 16. On a copy of the dc_offset run at tt (sample 1), two operating points and the netlist's parsing took 3.9 CPU-s with the extracted core and 1.0 CPU-s with its schematic; with the tail fingers merged four to one, 1.95 CPU-s. Wider fingers are not a free change: one 8 um finger carries 14 to 25% more than four 2 um fingers at the same gate voltage at tt (the kit's width bins, plain ngspice DC from 0.55 to 0.9 V), so the core's tails would leave their ratio to the bias units unless every tail unit of the chain changed with them. Not fixed here: the CI CPU row stays in `signoff/pending` with 154.5 minutes.

## Every DC sweep point a cold operating point

The entry "Every DC point of the chain needs source stepping" had the wrong cause. signoff runs ngspice in its HSPICE mode (the logs say "hs a"), and in that mode ngspice solves every point of a `dc` sweep as a cold operating point, with gmin or source stepping, instead of starting from the point before; an `op` is always cold. Out of that mode, an 11-point sweep of the chain at tt took 676 iterations against 5948 (plain ngspice on a copy of the dc_offset run at tt, sample 1), and each point after the first took about 28.
- Fix: dc_offset unsets ngbehavior before it sources its search (`benches/control/dc_null_sweep.ngs`), which reads the mode again, and searches by dc sweeps: 11 points at 2 mV about zero, 11 at 0.2 mV across the bracket, the last pair interpolated as before. At ss_cold, `signoff sim signoff/dasla.toml dc_offset --corner ss_cold --samples 20` gives the 20 offsets of the clean-clone CI within 0.01 uV, and one draw (sample 3) took 4.6 CPU-s against 14.0 with the transient operating points.
- The same search in the cal bench gave wrong residuals (1.113 against 0.287 mV at tt, sample 1): with the logic's event-driven instances in the circuit, the first point of the sweep settled with the reference off (tap_hi at 43 mV and the start-up sense branch at zero current, which no real solution has). cal keeps the transient operating points, and the sweep search refuses any point where tap_hi and tap_lo are less than 36 mV apart.

## Logic input sweep inside the chain's deck

The first pins bench swept the logic input cells from 0 to VDD in 2 mV steps in the same deck as the chain. As in "Every DC point of the chain needs source stepping", every point of the sweep fell back on gmin stepping, and `signoff sim signoff/dasla.toml pins --corner tt` was stopped after 10 minutes. With the chain's supply and IREF set to zero for the sweep, a plain ngspice run of a copy of the run deck still spent 178 of its 216 s in the sweep, because each point still solves the chain's whole matrix.
Fix: the cells behind the logic pins and the CAL_DONE drivers are a deck of their own, `benches/logic_pins.sp` (about 4 s a corner), and the pins bench keeps the chain's operating point, AC runs, IREF sweep and one 15 ns transient (20 to 40 s a corner).

## Metal3 islands at the driver's capacitor straps

The first `layout/dasla_driver.tcl` took each MIM capacitor's metal4 strap down to its output bus through a via3 and a via2 at one point, and Magic's full DRC of the written cell (run in build/layout) gave 6 errors, all met3.6: the metal3 that the two via generators leave between them is under 0.24 um2.
- Fix: a 0.6 x 0.6 um metal3 pad under each via pair. Magic then reports no errors, and `signoff run signoff/dasla_driver.toml` passes its DRC on the kit's KLayout deck and Magic's full rules.

## Driver tails too costly to simulate

The first `layout/dasla_driver.tcl` drew the driver and replica tails as 240 fingers of 2 um, and Magic writes each finger as a device of its own. The chain's netlist grew from 672 to 960 instances, and one dc_offset run at tt (sample 1, plain ngspice on a copy of the `signoff sim signoff/dasla.toml dc_offset --corner tt` run folder) went from 8.5 to 18.6 CPU-s, which would take CI far past its budget.
- Fix: 8 um fingers, 48 in the driver tail and 12 in the replica, in one row of AABAA groups. The schematic's tails carry the same nf. The swing cell's source for the cascode gate line became one 8 um finger, because an 8 um finger carries more than four 2 um fingers at one gate voltage. The same run then takes 8.5 to 9.9 CPU-s against 6.6 to 9.5 with the driver's schematic (three runs each), still over the 15% that we allow the extraction.

## Double-counted junction on the driver's common source

In the first drawn driver every end dummy had its gate, drain and source on its row's source net. Magic gives such a device the junction area of the whole net, so s carried 73.1 um2 against about 38 um2 drawn, and `signoff sim signoff/dasla.toml prbs --corner ss_hot -j 2` gave 13.8% edge overshoot at 1.89 V, 500 mVpp, against 9.7% with the schematic.
- Fix: the end dummies of the pair and cascode rows have their gate and outer diffusion on vss and share only their inner diffusion with the row. They are off devices, listed in the schematic so that LVS matches them. The extraction gives s 34.65 um2, and the same command gives 10.95%.

## Loss-of-signal detector: source followers that shifted the rectifier's common mode

The first dasla_los tapped mid with two lvt source followers (30 uA each) and coupled them to a rectifier of four matched devices on one tail, two on the coupled signal and two on the replica's DC threshold. That rectifier compares the two pairs' currents, so it reads any difference between the two pairs' gate common modes, about 1.2 dB per millivolt at tt. A 100 mVpp PRBS7 at mid made the followers slew on falling edges and lifted their output common mode by 1.2 mV within 5 ns, which reached the signal pair through the coupling and decayed over microseconds (plain ngspice on a copy of the block deck at tt, with gear integration and 50 ps steps). The assert and deassert levels then moved by up to 1.5 dB with the length of the test (4.75 and 7.77 mVpp after 120 ns, 6.46 and 6.43 mVpp after 400 ns).
- A resistor between each follower and its coupling capacitor cut the shift to 0.2 mV, but lowered the signal at the rectifier so far that at ff_hot the rectifier ran in its square-law region and the comparator took over 200 ns to decide.
- Four half-size capacitors that fed only the followers' common mode to the threshold pair loaded the followers with 0.9 pF per side and were dropped.
- Fix: the tap is a differential pair with resistor loads (4/0.15 um lvt, 4 kohm, 100 uA tail), whose output common mode does not move with the signal, and it gives the rectifier about 8 dB of gain. The rectifier's devices are smaller (8/1 um), so the tap's bandwidth holds.

## Loss-of-signal detector: false drift from trapezoidal integration

The block deck of the los bench first ran with ngspice's default trapezoidal integration at steps of up to 200 ps. Over 4 us of constant PRBS7 the coupled nodes' common mode rose steadily to 2.1 mV over their bias, as if 13 nA flowed into them, and LOS deasserted after 500 ns at a level where it otherwise stayed high. The devices there carry no gate current (igs, igd and igb read 0) and the hold switch leaks 0.5 pA. The same deck with gear integration, reltol 1e-4 and 50 ps steps gave a common-mode step that decays instead.
- Fix: the block decks of `benches/los.py` use gear integration, which costs no more time at 200 ps steps.

## Loss-of-signal detector: comparator too slow near the threshold

With the current comparator's output node left at high impedance, a current difference of 0.3 dB of signal (about 30 nA) took several hundred ns to slew that node to an inverter's threshold, so a level search with 120 ns tests put the two levels 0.5 dB apart from one with 300 ns tests.
- Fix: the first inverter has a 300 kohm feedback resistor, a transimpedance stage that holds the comparison node at its trip point, and three inverters follow. The deassert decision at 5 dB over the level takes 18 to 25 ns and the assert decision 63 to 140 ns (los bench, five corners).

## Loss-of-signal detector: threshold that over-tracked the gain

The first replica copied the tap buffer's gm R as well as the input pair's and CH1's transconductor's, each at L = 2 um and the real device's current per square. Against the gain from the pins to mid it over-tracked: the assert level was 6.86 mVpp at ss_cold against 5.05 mVpp at tt, and 4.47 mVpp at ss_hot and ff_hot (schematic core, scratch runs of the los bench). A long replica's gm follows mobility more than a velocity-saturated 0.15 um device does.
- Fix: the tap's stage is left out of the replica, which then spans the corners within one step of the level search, and its loads take the gain back. Lengthening the replica to L = 4 um for matching gave an assert level of 8 mVpp at ss_cold again and was not kept.

## Loss-of-signal detector: hysteresis compressed at ss_cold

With the assert threshold on five units of the step (23.5 mV of drive into the replica) and the deassert threshold on seven (32.9 mV), the hysteresis was 2.91 to 3.48 dB at four corners but 1.60 dB at ss_cold (assert 6.17, deassert 7.41 mVpp; `signoff sim signoff/dasla.toml los --corner ss_cold`). The replica's L = 2 um lvt pairs run near weak inversion when cold, where a 33 mV drive already sits on the bend of tanh, so the larger drive comes out relatively smaller and the two thresholds close up.
- Fix: four units for the assert threshold and six for the deassert, a ratio of 3.5 dB, with a 5.3 mV unit and longer CH1 replica loads (L 488 um) so that the levels stay near 4.7 and 7 mVpp at tt. The filter capacitor went from 35 x 35 um to 15 x 15 um, 22 ns instead of 35 ns with the diode, which brought the assert time from 140 ns to 48 ns at most. The hysteresis is 3.16 to 3.97 dB at the five corners and 2.15 to 5.07 dB over 20 draws at each (doc/los.md, "Results").

## Loss-of-signal detector: mismatch spread over its budget

Three designs were tried against the draw rows (20 draws at tt and at ff_hot, assert 3.5 to 7 mVpp, deassert at most 9.5 mVpp):
1. The first replica and rectifier: 20 draws at tt gave assert levels of 3.0 to 6.55 mVpp and hysteresis of 2.16 to 5.11 dB, and at ff_hot 3.14 to 8.0 mVpp and deassert levels up to 10.49 mVpp, with two draws that never met both timing steps. The hand budget in `spice/dasla_los.sp` puts the mismatch near 12% of the threshold (1 dB) at 1 sigma, three times the budget, from the replica pairs (6.6 and 7.3%) and the rectifier (6.5%).
2. Larger replica and rectifier devices at the same current moved the tracking instead: the L = 4 um replica gave 8 mVpp at ss_cold (above), and rectifier devices of 16/1 um raised the levels by 1.4 dB and left 1 dB of hysteresis at ss_cold.
3. The six-over-four step of the entry above: every draw at tt meets the assert and deassert rows (3.89 to 6.55 and 5.94 to 8.41 mVpp) and every draw at the five corners meets the hysteresis row, but draw 4 at ff_hot ends both searches on their upper edges (over 8 and 11 mVpp) and the spread at ff_hot is still 1.04 mVpp at 1 sigma on the assert level.
The assert and deassert draw rows stay in `signoff/pending` with these figures. Closing them needs a detector whose own offset is trimmed, for example nulled while cal_short holds the coupling, or replica and rectifier devices of about four times the area at the same tracking, which the 0.5 mW budget does not leave room for.

## Loss-of-signal detector: operating points lost with LOS in the top

With dasla_los placed on mid, the clean-clone CI lost three of 200 DC searches (cal at ff_cold and ff_hot draw 11, dc_offset at ff_cold draw 16): at ff_cold gmin stepping and source stepping failed at every DC point of the cal run, ngspice's transient fallback then left the latch away from comp = 0, and the search stopped. The same run deck without the detector's instance converged by gmin stepping at every point (plain ngspice on a copy of the run folder). The step switches were PMOS only, so while LOS and its inverse sat near the middle of the supply in gmin stepping both were nearly off and the replica's input, drive, floated; 10 Mohm from drive to the step string let gmin stepping converge, 100 Mohm did not.
- Fix: each step switch is a transmission gate (an nfet_01v8_lvt of the same size beside each PMOS), so drive is held at every level of LOS. Each of the three failing run decks then converged without the fallback and gave its search's figures (offsets 3.51, 3.57 and -1.77 mV), and the los rows over the five corners kept the same least and greatest figures (`signoff sim signoff/dasla.toml los --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`).

## Model benches without the detector

The model and model_eye benches list the leaf blocks they simulate, and dasla_los was left out of their lists when it went into the top, so ngspice stopped on an unknown subcircuit at every corner (clean-clone CI). Both lists now hold it.

## Drawn trim DAC too heavy on x1 for the chain

The first drawn DAC passes DRC, LVS and its own row, but with its extraction in the chain beside the drawn input stage the least bandwidth fell to 1.705 GHz (ss_hot, 1.71 V, vicm 1.1 V), x1 read 236 fF a side against 210 fF with the DAC's schematic, trim_step_drift reached 3.10 % and the replica tail kept 43.7 mV over its saturation voltage at ss_hot (`signoff sim signoff/dasla.toml headroom dac dac_loop ac node_caps` with both layout keys). The outp and outn buses run the whole width of the 9 x 9 unit array, and the replica pair was drawn in 0.94 um fingers where the schematic has one 3.75 um finger; a copy of the tt schematic run with only the replica split that way gave a 5 % smaller step.
- Not fixed yet: the chain simulates the DAC's schematic with its wire estimates, and the drawn DAC is checked on its own (`signoff/dasla_dac.toml`). The pending row dasla_dac_in_chain holds it.

## Input-stage faults after the stage was drawn

Both planted faults of the input stage patched its schematic, and once the chain simulated the drawn stage's extraction the clean-clone CI refused each patched run (the extraction no longer matched the schematic), so neither fault could be caught.
- Fix for input_loads_short_model: the patch shortens the loads in the layout script as well (`load_l` 2.14 um), and its build remakes the merged extraction; `signoff sim signoff/dasla.toml model --corner ff_hot` on a patched copy gave a fitted gain of 23.66 dB against the 32 dB row.
- Not fixed for input_tail_units_dropped: the layout script draws the tail in five rows of 22 fingers, and 10, 20, 22 in one row, 30 and 40 fingers, a 0.42 um finger and a 5 um length each broke its routing (LVS of the patched copy failed). The fault stands in `signoff/pending` until the tail rows take any finger count.

## Reference held in its zero-current state

Released from its zero-current state (vpg held at VDD for the operating point, then let go with the supply steady), dasla_ref stayed off to the end of the run: in the startup bench at tt and 1.89 V and on all 20 draws at tt (`signoff sim signoff/dasla.toml startup --corner tt`, from_off_us 6 us, the whole run after the release), and in plain ngspice on dasla_ref alone after 20 us at tt, ss_hot and ff_hot at both supply ends and at ss_cold at 1.89 V, and on 8 of 8 draws at tt, ss_hot and ff_hot at 1.8 V. With vpg at VDD the start-up's pull-up MSL (pfet_01v8 0.42/8 um, gate on ground) sent its current through the sense device MSS into va, and R1A lifted va to 0.20 to 0.39 V. MSS, no stronger than MSL, then held sk at 0.83 to 1.57 V, above the inverter's threshold, so MSP never pulled vpg down. The ramps of 1 and 100 us started the reference through the ramp itself, and no bench started it from zero current.
- First fix: MSL as a 1/64 pfet_01v8_lvt copy of the mirror (W 1 um, L 4 um, gate on vpg) with its source on VDD. It started dasla_ref alone from off at every corner, supply end and draw, but in `make datasheet-runs` gmin and source stepping failed in 99 of 100 cal runs and in the model bench's chain at ss_cold, and 7 cal runs (ss_cold and ss_hot) stopped on the latch check of the DC search. With its source on VDD the copy's current has no bound as vpg falls. With the source on MPX's degeneration, every one of the failing decks converged by gmin stepping (plain ngspice on copies of the run folders). A pfet_01v8 copy, which would have kept the mismatch draws of the runs before, was too weak at ff_cold at W 1 um, L 4 um, and at W 8 um, L 0.5 um it gave a second operating point at about half of I_ref on 7 of 20 draws at ff_cold, 1.71 V, through MSS's current into va (plain ngspice on dasla_ref alone).
- Fix: MSL is a 1/64 copy of MPX, the amplifier tail's mirror device, on MPX's own degeneration (pfet_01v8_lvt, W 1 um, L 4 um, gate on vpg, source on sx). With no current in the mirror MSL is off, MSS holds sk at va and MSP pulls vpg down, whatever va is. Once the mirror conducts, MSS passes MSL's current into va and keeps va above vb until va nears the V_BE-derived level. `make datasheet-runs` then gives from_off_us 1.01 to 1.85 us over the corners and supply ends and 1.14 to 1.35 us over 20 draws at tt and ff_hot, 1.03 to 1.84 us on the ramps, one DC solution and 78.9 to 81.4 degrees, and gmin stepping failed only in the 5 dac runs, each time followed by a stepping that completed. In plain ngspice on dasla_ref alone, with +10 mV or -10 mV in series with the pair's vb input, the reference still started from off at every corner and both supply ends.
- The lvt device moves the seeded mismatch draws onto other devices, so every draw figure of the chain changed (untrimmed offset 2.36 to 2.38 mV sigma against 3.37 to 3.44 mV).

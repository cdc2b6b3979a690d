Design review findings
======================

The plan of DASLA was reviewed by reading and hand calculation before any circuit existed, and a second reading of the plan followed. The first circuit was then run at crossings of the corners, and the work that closes the corners and draws the core was reviewed against it. These tables keep each finding with the case that fails, how severe it is, the fix that is built, and the test or run in this repository that covers it.

The figures in the first two tables belong to the first circuit, whose leaf blocks were all schematics with estimated wire loads (``signoff run signoff/dasla.toml -v`` in ``.ci/run`` on a clean clone, and ``signoff sim`` of the named bench at the five corners). The tables from "Crossings of the first circuit" on give the present design, in which every whole-chain bench simulates the core from its extracted layout. Their figures come from ``signoff sim signoff/dasla.toml BENCH`` at every corner and ``at`` point (20 draws for cal and dc_offset), and say "schematic" where the same run was made with ``--schematic``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 1
     - A CML driver swings 2 I_tail R_L differential. Sized as I_tail R_L = 390 mV the output would be twice the limit, and sized correctly the driver has no gain to spare.
     - blocks swing or gain
     - Driver loads of 99 ohm and a 1.86 mA tail (390 mVpp at tt). The driver is budgeted at 0 dB and the gain sits in the input stage and the two Cherry-Hooper stages.
     - swing row of the prbs bench at all five corners and both amplitudes (316 to 489 mVpp); gain row of the ac bench
   * - 2
     - Four gm R products with fixed tails all fall at ff_hot, so the gain drops under 32 dB and the 10 mVpp swing under 300 mVpp.
     - blocks gain and swing
     - 42 dB at tt, so ff_hot keeps 34.4 dB.
     - gain row at ff_hot (34.4 dB); swing row at 10 mVpp at ff_cold (316 mVpp) and ff_hot (325 mVpp)
   * - 3
     - The search ends on the last code whose output is positive, so the residual spans a whole LSB.
     - risks offset_trimmed
     - A half-LSB unit on outn is on while cal_short is high, so the held code leaves a residual within half an LSB.
     - offset_trimmed row, 20 draws at five corners (0.54 mV worst); cal_half_lsb row of the dac bench; logic bench cases at 31.5, 32.5, 0.5 and 62.5 LSB in ``make logic-check``
   * - 4
     - The model's poles would come from schematics while the chain it is compared with uses the extracted core, which alone makes the model 17.6 % off.
     - blocks model_bandwidth
     - The model bench fits its gain, poles, limit, trim step and noise density at each corner from block benches of the leaf cells through the signoff netlist, which holds the drawn core's extraction. The whole-chain AC runs after the fit and only for the comparison.
     - model_bandwidth row at five corners: 2.06 to 2.39 % against 10 % (``signoff sim`` of the model bench, model against ext)
   * - 5
     - A short switch with its well at VDD barely conducts at ss_cold with vicm 1.1 V, a shunt short passes a share of any source differential, and with the source at zero a switch stuck open passes every row.
     - risks offset_trimmed in use
     - Series pfet_01v8_lvt switches from the pins to the pair open during the search, and small shunt switches tie both gates to the termination centre.
     - cal bench holds +2 mV at the pins during the search (printed as vin_pins_mv); cal rows at ss_cold
   * - 6
     - An nfet_01v8 input pair at ss_cold with vicm 1.1 V leaves its 2 mA tail in triode.
     - risks gain and bandwidth at ss_cold
     - nfet_01v8_lvt input pair, 80 um wide.
     - ac bench prints the pair source voltage (0.33 V at ss_cold); gain and bandwidth rows at ss_cold (50.5 dB, 1.96 GHz)
   * - 7
     - A second enable without reset starts from the held code and can end 2.5 LSB off.
     - minor
     - Every start loads 100000.
     - cases "second enable at 33.5" and "restart during a search" of the Verilator bench, ``make logic-check``
   * - 8
     - The CI estimate missed half of the runs, and faults rerun their row at every corner.
     - misses the 30-minute aim
     - The two planted faults are aimed at the short ac and dac benches, and the dc_offset bench searches the null with 5 to 10 DC points (benches/control/dc_null.ngs) in place of a 2401-point DC sweep.
     - CI time printed by ``.ci/run``
   * - 9
     - A source set to twice vinpp gives vinpp at the pins only with 50 ohm terminations, which flatters jitter at ss_hot.
     - risks swing and jitter
     - Each bench measures the pin-to-source ratio with a 1 MHz AC and scales the source by it.
     - prbs and link benches print vin_pins_mvpp (10.0 at every corner) and pin_ratio (0.44 to 0.54); unit tests of the scaling in ``tests/test_meas_stimulus.py``
   * - 10
     - With tc2 and the poly width shift the swing spread is -19 % to +25 %, so ss_hot sits near 486 mVpp.
     - risks swing
     - 390 mVpp typical, wide load segments, no peaking in the driver, cascoded driver tail.
     - swing row at ss_hot with 500 mVpp (487 mVpp)
   * - 11
     - With synchronisation and settling the search takes 13 to 14 cycles.
     - minor
     - 14 cycles at 10 MHz.
     - cal_time row (1.39 us at every corner)
   * - 12
     - No corner ran the input pair's drain headroom at 1.71 V with vicm 1.3 V and 500 mVpp.
     - risks swing
     - ss_hot takes vicm 1.3 V and ff_hot 1.1 V.
     - swing row at ss_hot with 500 mVpp

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 13
     - A set bit sinks from outp and lowers the output, so the half-LSB unit on outn raises V(OUTP) - V(OUTN). A unit placed on outp by the opposite reading leaves the residual between +0.5 and +1.5 LSB.
     - risks offset_trimmed
     - The unit stays on outn and raises V(OUTP) - V(OUTN) by half an LSB during the search.
     - cal_half_lsb row of the dac bench (+0.499 to +0.500 LSB at the five corners); planted fault ``tests/faults/half_lsb_unit_on_outp.patch``

Crossings of the first circuit
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 14
     - The largest swing is at 1.89 V (503 mVpp at ss with high resistors, 85 C, vicm 1.3 V) and the smallest at 1.71 V (310.7 mVpp at ff with low resistors, -40 C).
     - fails swing
     - The locked corners put ff_cold and ff_hot at 1.71 V and run the swing row at both supplies. The driver's cascode gate now comes from the reference, a 60 um pair keeps that cascode in saturation at ss_hot, and 6 x 6 um MIM capacitors filter the edge overshoot.
     - swing row at both supplies: 306.5 to 493.1 mVpp (ext); the 320 to 480 mVpp design window is missed, and the project rows swing_margin and settled_margin that hold it are listed in ``signoff/pending``
   * - 15
     - The least bandwidth and gain are at 1.71 V with vicm 1.1 V, with under 4% and 2 dB of margin before extraction.
     - risks gain and bandwidth
     - The degenerated bias narrows the gain spread, the first transconductor is 40 um to unload the input stage, and the input stage runs 200 ohm loads on a 110-unit tail.
     - gain, bandwidth, ch1_stability and ch2_stability rows at both supplies and both common modes: 36.16 dB and 2.161 GHz (sch), 36.97 dB and 1.913 GHz (ext), no peaking

Review of the work that closes the corners and draws the core
-------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 16
     - A planted slip in dasla_ch's schematic reaches no simulated netlist once the chain simulates the extracted core.
     - fails the faults check
     - The feedback slip is now a layout fault (``tests/faults/feedback_resistor_wrong_node.patch``, RFP landed on outn), and the second circuit fault returned an input-stage load to the wrong side; it is now the input tail drawn with 11 units (``tests/faults/input_tail_units_dropped.patch``, finding 26).
     - faults check of ``signoff/dasla_core.toml`` (lvs) and of ``signoff/dasla.toml`` (gain row)
   * - 17
     - Offsets read from ramps leave the specification's "measured by DC" unmet.
     - risks offset rows
     - dc_offset searches the null with 6 to 10 DC points, coarse then fine, with the latch held at comp = 0. cal measures the residual by the same DC search in its own deck once the search has ended, with the code held by bench sources.
     - offset_untrimmed (3.99 to 4.28 mV sigma) and offset_trimmed (0.53 mV worst) rows, 20 draws a corner (ext)
   * - 18
     - A 1.95 GHz schematic floor with a 15% extraction loss leaves 1.66 GHz.
     - fails bandwidth after drawing
     - Floor of 2.1 GHz on the schematic. The first extraction of the core cost the chain 11.5% (2.161 to 1.913 GHz), so the floor stands.
     - bandwidth row: 2.161 GHz (sch), 1.913 GHz (ext); core_bandwidth row of ``signoff/dasla_core.toml`` (2.80 GHz)
   * - 19
     - The supply-end ``at`` points raise prbs to 25 runs and ac to 20, on top of extraction and faults.
     - risks the 30-minute aim
     - link steps at up to 1 ns through the search and is held to the data edges by the pattern's breakpoints, prbs starts its pattern at 2 ns instead of 20 ns, and runs and CPU time are counted per bench in the README.
     - CI time printed by ``.ci/run``; link 41 s and prbs 67 s a run (ext)
   * - 20
     - A model fault that takes the tanh limit from the wrong block leaves the small-signal bandwidth as it was, so model_bandwidth cannot catch it.
     - fails the faults check
     - The model fault drops the first pole (``tests/faults/model_drops_pole.patch``).
     - faults check of the model_bandwidth row: 52.0 to 52.5 % error at every corner with the patch on a copy (``signoff sim`` of the model bench)

Review of the built design and of the work beyond the specification
-------------------------------------------------------------------

The findings from 21 on were made on the landed design and its plan for margins over process, supply and temperature, loss of signal and a 5 Gb/s range. Findings 27 to 31 bear on parts that are not built yet, and stay open until those parts land.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 21
     - With a driver tail that is a fixed copy of the reference, the settled output follows the load resistor: 288.5 mV at ff_cold and 1.71 V, and the swing row met only through edge overshoot.
     - the CDR sees under 300 mV
     - dasla_swing sets the driver tail by a replica-bias loop: a 1/4 replica half-circuit at the driver's current density and a loop amplifier on the common tail gate. V_sw was first 2/19 of VDD from matched poly segments; it now comes from the bandgap reference of finding 32, so the level no longer follows the supply.
     - swing_margin and settled_margin rows (prbs: 363.8 to 426.2 mVpp, 363.5 to 390.2 mV settled), settled_dc row (settled bench, 20 draws at every corner and both supplies: 362.8 to 419.7 mV), swing_loop_stability row (67.3 degrees least), clean-clone CI
   * - 22
     - The driver cascode is in triode at ss_hot and 1.71 V, and every tail runs 7 to 12% under its ratio because the reference diode sits at 0.88 V against the tails' 0.2 to 0.3 V.
     - moves swing and gain with the corner
     - The vbn reference is cascoded, its drain held at 0.33 to 0.49 V among the tails' drains by an lvt cascode on a weak diode. The Cherry-Hooper first-stage loads are 525 ohm so the second tails keep their margin at ss_hot. The driver tail has 192 units under the loop, and its cascode gate comes from a narrow diode fed by a copy of the tail current (now the one cascode line of finding 34), so the cascode and the tail share the stack's headroom alike at every corner.
     - headroom row (least Vds - Vdsat over every device meant to be saturated, every corner, both supplies and both common-mode ends: 62.2 mV) and driver_headroom row (the driver and replica stacks fully switched: 83.1 mV), clean-clone CI
   * - 23
     - A code found at one end of the temperature range leaves up to 1.6 mV at the other, because the trim step 2 I_u / gm rises 16% from cold to hot.
     - breaks the 1.5 mV residual in use
     - The DAC units take their gate from a gm replica of the input pair (its own device at its current density) driven by a flat step (first a ratio of VDD, now the reference's taps of finding 32), so the input-referred step follows 72 mV / 104 and moves -1.83 to +2.12% over the range. Its loop has its own phase-margin row. The offset's own drift came from load resistor mismatch, whose offset (dR/R)(I/gm) grows with temperature, so the loads of the input stage and of both Cherry-Hooper stages are res_high_po, 5.73 um wide, with a quarter of the pair mismatch or less.
     - trim_step_drift row (dac bench, within 3.5%: -1.83 to +2.12% with the reference's taps), dac_loop_stability row (71.3 degrees least), trim_drift row (cal bench, the residual read again by DC at the other end of the range, 20 draws a corner: 0.574 mV at most), clean-clone CI
   * - 24
     - The jitter at 10 mVpp grows with a DC offset at the pins (60.3 ps at 1.59 mV at ss_hot), while the jitter row runs with none.
     - the offset and jitter limits cannot both be used
     - The prbs deck takes a DC offset at the pins, scaled like the signal, and a second jitter row runs with the 1.0 mV that trim_drift allows.
     - jitter_offset row (prbs, every corner: 36.3 ps at most, at ss_cold), clean-clone CI
   * - 25
     - res_generic_po carries no body capacitance, in the kit's model or in Magic's extraction.
     - hides bandwidth
     - Every resistor of the drawn core and of the input stage is res_high_po, whose kit model carries its body capacitance, so the extraction counts it. The other schematic leaves carry half of each res_generic_po body at each end.
     - bandwidth row (1.921 GHz least, core extracted); node_caps stretch rows (per-node budget in the README)
   * - 26
     - The gain row's planted fault was caught only because one ac run gave no bandwidth value.
     - a catch that rests on a failed measure
     - The gain row's slip is now the input tail drawn with 11 units instead of 110, under which every ac run measures.
     - faults check: caught by spec:gain with 21.0 to 34.8 dB, under 32 dB at 16 of 20 points
   * - 27
     - A full-wave LOS rectifier reads the TIA's +2 mV and the trimmed residual like a signal, so LOS would never assert.
     - LOS never asserts
     - Not built yet: the loss-of-signal detector is later work, with AC coupling or a slow servo ahead of the rectifier.
     - open, with the loss-of-signal work
   * - 28
     - Every addition to the gain path (LOS tap, rate devices, trim pairs) loads nodes whose bandwidth is already spent.
     - breaks the locked bandwidth row
     - A per-node capacitance budget is kept in the README from the node_caps bench, and the trim replica was chosen because it adds nothing on x1. The LOS tap and the rate devices are not built yet.
     - node_caps stretch rows; bandwidth row at ss_hot, 1.71 V, vicm 1.1 V
   * - 29
     - Switched loads alone do not reach 3.5 GHz in a 5 Gb/s mode.
     - the 5 Gb/s targets do not close as planned
     - Not built yet: the 5 Gb/s range is later work, to start from a per-stage table.
     - open, with the 5 Gb/s work
   * - 30
     - A rate change moves the offset at the pins, so one code cannot serve both modes.
     - 5 Gb/s jitter over 0.15 UI
     - Not built yet: a new search on a RATE edge, or one code per mode.
     - open, with the 5 Gb/s work
   * - 31
     - A 1/8 replica tail mismatches the driver tail by 3.5% at 3 sigma, and dropping the cascode pushes ss_hot at 1.89 V to the top of the window.
     - risks the top of the swing window
     - The replica is 1/4 of the driver and keeps the cascode, on the same cascode line as the driver's (finding 34). The edge overshoot is printed.
     - swing_margin row at ss_hot, 1.89 V, 500 mVpp; overshoot stretch row

Review of the swing and trim work, and of the reference
-------------------------------------------------------

Findings 32 to 41 were made on the landed swing loop and gm-tracking trim, from reruns of copies of a clean-clone CI's run folders with the core extracted, and on the plan for the reference, loss of signal and the 5 Gb/s range. The rows below are the ones built here. Findings 37 and 38 bear on the loss-of-signal detector and 40 and 41 on the 5 Gb/s range, which are not built yet, and stay open with that work. The figures are from the ext run of the README (clean-clone CI), which ``make datasheet-runs`` repeats.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 32
     - The trim replica was driven from two taps of a VDD string, so the input-referred trim step rose 11.6 to 12.4% from 1.71 to 1.89 V, and a code held while the supply moved lost up to about 1 mV of residual on a 3 sigma draw. The settled swing followed VDD the same way (360 to 398 mV at tt).
     - a supply change after calibration eats the residual's margin
     - dasla_ref, a Banba bandgap on the kit's pnp at 1:8, gives vsw and the two taps as copies of its current in res_high_po of the same kind as its own resistors, so each is a resistor ratio times a flat voltage. The taps stand on ground. The block draws about 0.07 mW.
     - trim_step_supply row (dac bench, 1.71 and 1.89 V in one run, every corner: +0.87 to +1.33%); settled_dc row (362.8 to 419.7 mV over 200 draws; 383.6 and 384.8 mV at tt and 1.71 and 1.89 V without mismatch); trim_step_drift row (-1.83 to +2.12%)
   * - 33
     - The trim DAC's loop amplifier tail was in triode at ss_cold, 1.71 V, vicm 1.1 V (-74 mV), and the headroom bench listed neither the DAC's loop nor the cascode-bias devices.
     - hides a device out of saturation
     - The amplifier's tail is 0.42/0.5 um under an lvt pair of eight 4/1 um fingers, with lvt mirror devices and a 40 x 40 um MIM capacitor on vbt for the loop. The headroom bench lists every device meant to be saturated, diodes included, 88 with the reference's and the loss-of-signal detector's (59.8 mV least, a threshold device of the detector's rectifier at ss_cold). The full list found two more misses, both mended: the reference amplifier's tail at ss_hot (-47 mV) and its tap copy at ff_hot (-1.5 mV).
     - headroom row (every corner, both supplies and common-mode ends: 62.2 mV least, the DAC amplifier's tail at ss_cold, 1.71 V); dac_loop_stability row (71.3 degrees least)
   * - 34
     - The driver and the replica each made their own cascode gate from one tail unit, so their tails' Vds differed by 18.5 mV sigma over 20 draws at ss_cold, 1.71 V, and the driver_headroom row read only runs without mismatch.
     - spreads the swing and hides a headroom miss
     - dasla_swing makes one cascode line, vcas, from four tail units, a diode of four narrow fingers and a 40 um PMOS mirror, and the driver takes its cascode gate from it with no bias devices of its own.
     - driver_headroom_draws row (settled bench's 20 draws at every corner and both supplies: 72.3 mV least); the two tails' Vds within 2.4 to 2.6 mV sigma on the same draws
   * - 35
     - The kit's res_high_po_5p73 was taken to be a behavioural resistor with no thermal noise in ``.noise``, so that the noise row and the model's density would omit every load of the input stage and core (113.97 against 119.49 uVrms at tt with a noise-only copy beside each).
     - the noise row and the model's density read low
     - Not so for the models that the benches load. signoff and the corner headers include the kit's combined models, in which res_high_po_5p73 is the generic-width res_high_po with linear resistors, and these make 4kTR. The silent behavioural model is the other library's (libs.tech/ngspice), which no deck loads. A copy beside each instance counts the loads twice: 119.49 uVrms is 113.97 times the square root of 1.098, and the loads give 9.8% of the output noise power. No copy is added.
     - ``tests/cases/resistor_noise.sp`` in ``make test``: res_generic_po, res_high_po_5p73 and the generic-width res_high_po each give 4kTR within 5%; noise row 113.97 uVrms at tt
   * - 36
     - CI took about 160 CPU minutes, 20 min 44 s on 8 cores, and would take about 85 minutes on 2 cores before loss of signal and the 5 Gb/s range are added.
     - CI past 120 minutes on a small machine
     - No run, draw, corner or ``at`` point dropped. prbs simulates one measured pattern led by the last 8 bits of the pattern from 0.5 ns, in place of two patterns from 2 ns. The DC searches of cal and dc_offset start near the null they expect. The cal search's transient runs at a 3 ns step limit. The reference's gate sweep steps by 2 mV. Each change was checked against the figures before it at one corner (failure notes and commit messages give the figures).
     - ``.ci/run`` prints its CPU time: 154.5 minutes on a clean clone, over the 130 held, in the pending list with its attempts (failure notes, "CI over its CPU budget"); the README's table of runs and CPU per bench from the same run
   * - 39
     - While the pnps are off, both inputs of the reference's amplifier sit on R1 and differ by under 1 mV up to about 0.68 V, so a start-up that lets go when the mirror merely conducts leaves the outcome to the amplifier's offset, and a bench without draws passes every time.
     - some dies have no V_sw and no trim step
     - A 1/64 mirror copy feeds the sense device MSS, so MSP pulls vpg down whenever the loop carries no current, and MSS feeds va until va nears the V_BE-derived level.
     - rows ref_startup, ref_start_from_off, their draw rows and ref_operating_points

Review of loss of signal and the drawn driver
---------------------------------------------

Findings 27, 28, 37, 38 and 40 bear on the loss-of-signal detector, the capacitance that the gain path carries and the CI budget. The detector dasla_los is built, measured on its own bench (``benches/los.py``, with the pins-to-mid gain of the same corner and draw) and placed in the analog top on mid, and the driver is drawn with the swing replica beside it. The figures are from the clean-clone CI of the README (section CI).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 27
     - A full-wave rectifier reads a DC offset at the pins as a signal of twice its size, so LOS would never assert after the light goes.
     - LOS never asserts
     - The tap is AC-coupled through 1 pF and 600 kohm (600 ns), held at its bias while cal_short is high.
     - los_assert, los_deassert and los_hysteresis rows at five corners and on 20 draws at tt and ff_hot; in place, the link bench's los_toggles row (0 edges after calibration at every corner, with the TIA's offset and the trimmed residual at the pins) and los_cid_toggles (72 identical bits each way at tt). A run after a calibration with +2 mV added at the pins was not made.
   * - 28
     - Every addition loads the gain path, and the locked bandwidth row would fall under 1.7 GHz.
     - breaks the locked bandwidth row
     - The drawn driver is in every chain bench as its extraction. Its tails are 8 um fingers, and its end dummies no longer share their diffusion with the pair's source, which Magic gave the junction of the whole net. The detector's tap is a 4/0.15 um lvt pair on mid, 4.6 fF a side.
     - bandwidth row with the core, the driver and the tap in place: 1.871 GHz least (ss_hot, 1.71 V, vicm 1.1 V), 1.820 GHz with the drawn input stage too; mid_capacitance 97.4 fF; ``make bodies`` for the driver's resistor bodies ('tool:' row)
   * - 37
     - gm at fixed tail current moves the pins-to-mid gain by -2.6 to +2.5 dB, so a threshold of I R products misses the window.
     - the LOS rows cannot hold
     - The threshold is a step from a copy of the reference's current driven through replicas of the input pair and CH1's transconductor, and LOS switches the step between 4 and 6 units through transmission gates.
     - los rows at five corners: assert 4.68 to 5.80 mVpp, deassert 6.96 to 8.68 mVpp, hysteresis 3.18 to 3.72 dB, all met; the 20 draws at tt and ff_hot spread about three times the mismatch budget and miss the three draw rows (pending rows, failure notes)
   * - 38
     - Each search step moves mid by more than a signal, so LOS would drop during every calibration.
     - false signal-present pulses in calibration
     - cal_short forces LOS high and holds the coupled nodes at their bias.
     - the link bench's los_forced_in_cal row (LOS high throughout CAL_SHORT at every corner) and los_toggles; the LOS trace in the datasheet's timing diagram
   * - 40
     - The new parts would take CI past 200 CPU minutes.
     - CI past its budget
     - dc_offset searches by dc sweeps out of ngspice's HSPICE mode, each point starting from the one before (a third of its CPU); the driver's tails are drawn with 8 um fingers; the chain simulates the drawn blocks' extraction with parallel fingers merged into single kit instances (515 fingers to 30 instances).
     - ``.ci/run`` prints its CPU time: 111.2 CPU minutes and 17 min 0 s on 8 cores, with the runs and CPU per bench in the README

Drawn input stage and trim DAC
------------------------------

Finding 28 bears on these two blocks too, since both hang on x1. Findings 29, 30, 40 and 41 bear on the 5 Gb/s mode, which is not built yet, and stay open with it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 28
     - The drawn input stage and DAC replace x1's 15 fF and 3 fF wire estimates with their extracted wiring.
     - breaks the locked bandwidth row
     - The input stage's extraction is in every chain bench: x1 210.4 fF a side and 1.820 GHz least (ss_hot, 1.71 V, vicm 1.1 V). The DAC's extraction gave 236 fF and 1.705 GHz, so the chain keeps the DAC's schematic with its estimates until its output buses and replica fingers are redrawn.
     - bandwidth row and x1_capacitance with the input stage extracted; ``signoff/dasla_input.toml`` and ``signoff/dasla_dac.toml`` (DRC, LVS, one row each); pending row dasla_dac_in_chain

Model, logic and flow as built
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Part
     - As built
     - Covered by
   * - Verilog-A model (``model/dasla_la.va``)
     - Offset and trim steps at the input, the calibration short and its half-LSB step, gain into the first pole, tanh limit, second pole, white input noise. Continuous-time only.
     - model bench at five corners; ``tests/test_model_card.py``
   * - Model fit (``benches/model_fit.py``)
     - Input stage with bias and DAC loaded by the core, core loaded by the driver, driver loaded by 50 fF and the latch. Two poles fitted to the product of the block responses, limit from a DC sweep of the driver, trim step from codes 0 and 63, noise from ``.noise`` on the Sparse solver.
     - model_bandwidth row (1.42 to 1.94 %); project row model_gain (35.26 dB least, at ff_hot) and its planted slip ``tests/faults/input_loads_short.patch`` (each input load drawn at the length of a single 200 ohm load), which carries the fitted gain to 23.32 dB at ff_hot and under 32 dB at four corners
   * - Model eye (``benches/model_eye.py``)
     - 2^15-1 PRBS at 10 mVpp with a seeded trrandom source sized from the fitted noise density over the model's bandwidth.
     - model_eye stretch row at tt: 0.965 UI
   * - Residual spread of the model (``make model-spread``)
     - 200 fixed-seed offsets from the untrimmed sigma of dc_offset at tt, each calibrated by the RTL in d_cosim around the model.
     - ``doc/model_spread.md``: no draw over 1.5 mV or on an end code, greatest residual 0.33 mV
   * - Logic bench (``benches/logic.py``)
     - 201 cases around the model in one d_cosim transient: every half-LSB boundary and 0.05 LSB either side, beyond both end codes, restarts, cal_en falling and resets mid-search. The bench computes each expected code from the offset it applied.
     - logic_bench row (0 failures); planted fault ``tests/faults/restart_keeps_code.patch`` (2 failures)
   * - Reset test (Icarus)
     - The RTL and its Yosys netlist on sky130_fd_sc_hd with the kit's cell models, once clocked from time zero and once with no clock until reset ends, with cal_en, comp and rst_n unknown at the start.
     - logic_reset row (0 unknown outputs)
   * - Level reset in the cosim wrapper
     - rst_n reaches the Verilated core as a level, so a reset low from time zero holds every flop without a clock edge.
     - first case of the logic bench; cal and link figures unchanged at tt
   * - OpenROAD flow (``flow/``)
     - The stock flow on sky130hd at 10 MHz with 5% early and late derates, repairing and reporting the slow and fast corners together.
     - flow_routing (0), flow_setup (27.0 ns) and flow_hold (0.164 ns) rows

Repairs of the first circuit
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Case
     - Repair
     - Covered by
   * - The xschem leaves were grids of devices joined by net labels.
     - Every leaf is drawn with wires, supply at the top, signal left to right and mirrored halves.
     - ``make netlists`` and every bench that reads the netlists
   * - The driver's cascode gate came from VDD through a resistor.
     - A unit mirrored from vbn feeds a PMOS mirror into the cascode diode, so every bias comes from the reference.
     - swing row at both supplies
   * - The eye plot's title said "width 1.00 UI".
     - The width is the unit interval less the peak-to-peak spread of the zero crossings.
     - ``tests/test_meas_link.py``
   * - prbs, link and cal repeated their pin-ratio and code-readout lines.
     - The shared lines are ngspice scripts in ``benches/control/`` that the decks source.
     - every run of prbs, link and cal
   * - The swing figure hid the settled amplitude under the overshoot.
     - prbs prints settled_mvpp, the eye-centre levels of the last pattern, beside swing_mvpp.
     - ``tests/test_meas_link.py``; README results

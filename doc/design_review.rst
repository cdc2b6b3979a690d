Design review findings
======================

The plan of DASLA was reviewed by reading and hand calculation before any circuit existed, and a second reading of the plan followed. This table keeps each finding with the case that fails, how severe it is, the fix that is built, and the test or run in this repository that covers it. Every figure is from the schematic (every leaf block a transistor-level xschem schematic with estimated wire loads). Worst values are those of ``signoff run signoff/dasla.toml -v`` in ``.ci/run`` on a clean clone. Per-corner values are from ``signoff sim`` of the named bench at the five corners on the same decks, with 20 draws for cal and dc_offset.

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
     - The model takes its parameters from the leaf cells through the signoff netlist.
     - not built yet: the model and the drawn core are on the pending list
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
   * - 1
     - A set bit sinks from outp and lowers the output, so the half-LSB unit on outn raises V(OUTP) - V(OUTN). A unit placed on outp by the opposite reading leaves the residual between +0.5 and +1.5 LSB.
     - risks offset_trimmed
     - The unit stays on outn and raises V(OUTP) - V(OUTN) by half an LSB during the search.
     - cal_half_lsb row of the dac bench (+0.499 to +0.500 LSB at the five corners); planted fault ``tests/faults/half_lsb_unit_on_outp.patch``

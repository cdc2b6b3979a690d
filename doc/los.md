# Loss-of-signal detector

dasla_los (`spice/dasla_los.sp`) senses mid, between the two Cherry-Hooper stages, and drives LOS high when the signal at the pins falls below its assert level. A differential pair with resistor loads buffers mid, so mid carries only that pair's gates, and it gives the rectifier about 8 dB of gain with an output common mode that does not move with the signal. The buffer's outputs are AC-coupled (1 pF, 600 kohm, 600 ns) onto two of four matched lvt devices that share one tail. The other two take a DC threshold from a gain replica: a copy of I_ref (mirror gate line vpg of dasla_ref) in a res_high_po string gives a flat step, which drives copies of the input pair and of CH1's transconductor at their current per square with loads of the chain's resistor kind. Whichever pair carries more than half of the tail decides, after a 22 ns filter, a current comparator and a transimpedance inverter. LOS selects four or six units of the step, which is the hysteresis. While cal_short is high LOS is forced high and the coupled nodes are held at their bias.

| Port | Direction | Use |
|---|---|---|
| vdd, vss | | supply |
| vbn | in | tail gate line of dasla_bias |
| cal_short | in | forces LOS high and holds the coupling |
| inp, inn | in | midp, midn of dasla_core |
| los | out | CMOS, high when the signal is lost |
| vpg | in | mirror gate line of dasla_ref |

## Bench

`benches/los.py` runs at each corner and draw. A chain deck (core extracted, detector on mid) gives the gain from the pins to mid at 1 MHz and mid's output resistance. The block decks then drive dasla_los at mid's common mode through that resistance with PRBS7 at 2.5 Gb/s (40 ps edges), each from its operating point. Five bisection steps on amplitude find the deassert level (signal rising from nothing, 100 ns test) and the assert level (signal falling from 1.5 dB over the deassert level, 150 ns test, three times the slowest assert decision at 5 dB below the level); both are referred to the pins with the measured gain. At the corners a last run steps 10 dB up and down about the geometric middle of the two levels for the assert and deassert times and reads the detector's idle power. No row reads those on a mismatch draw, so the draws leave that run out, which takes a third off their cost (about 16 against 24 CPU-s a draw). A level that ends on an edge of its search bracket lies beyond it; the bench then leaves the hysteresis out of its report, and a timing test that LOS does not follow leaves out the times, so that the rows count those runs as runs without a value.

## Results

Five corners, core and driver extracted, the other leaves as schematics (`signoff sim signoff/dasla.toml los --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`):

| Corner | Gain to mid | Assert | Deassert | Hysteresis | Assert time | Deassert time | Power |
|---|---|---|---|---|---|---|---|
| tt | 24.39 dB | 4.97 mVpp | 7.18 mVpp | 3.19 dB | 35 ns | 20 ns | 0.389 mW |
| ss_cold | 26.93 dB | 4.68 mVpp | 7.18 mVpp | 3.72 dB | 40 ns | 26 ns | 0.299 mW |
| ss_hot | 24.78 dB | 4.82 mVpp | 6.96 mVpp | 3.18 dB | 46 ns | 22 ns | 0.339 mW |
| ff_cold | 23.24 dB | 5.80 mVpp | 8.68 mVpp | 3.50 dB | 34 ns | 19 ns | 0.373 mW |
| ff_hot | 20.85 dB | 5.80 mVpp | 8.41 mVpp | 3.23 dB | 38 ns | 16 ns | 0.416 mW |

The levels span 4.68 to 5.80 mVpp while the gain to mid spans 6.1 dB, so the replica tracks the gain to within about -0.5 dB and +1.3 dB of tt. The search steps are 0.27 dB.

Mismatch, 20 draws at each of the two corners that the draw rows hold (`signoff sim signoff/dasla.toml los --corner tt,ff_hot` and `--corner ff_hot`, the same draws, before the input stage was drawn; with its extraction in the chain the clean-clone CI gave the same spread at tt and 6 assert and 3 deassert misses at ff_hot; with the reference's lvt start-up copy the draws fall on other devices again, and `make datasheet-los` gives assert 3.66 to 6.36 mVpp and deassert 5.94 to 8.15 mVpp at tt, 3.24 to over 8 and 6.74 to 10.16 mVpp at ff_hot, with 6 assert and 3 deassert misses there):

| Corner, 20 draws | Assert | Deassert | Hysteresis |
|---|---|---|---|
| tt | 3.34 to 6.97 mVpp, 0.84 sigma | 6.13 to 9.24 mVpp, 0.77 sigma | 2.45 to 5.27 dB |
| ff_hot | under 3 to over 8 mVpp | 5.94 to over 11 mVpp | 2.20 to 6.91 dB on 18 draws |

At ff_hot draw 5 never asserted down to the search's lower edge (3 mVpp) and draw 11 never deasserted up to its upper edge (11 mVpp). Their hysteresis is then unknown, and the bench leaves it out of its report, so the hysteresis row counts both draws as runs without a value. Seven ff_hot draws miss the assert row and eight the deassert row; at tt one draw misses the assert row (3.34 mVpp). The mismatch is about 1.3 dB at 1 sigma at tt, three times the budget written in the netlist. Before the step switches became transmission gates the same bench drew other devices (every added device moves the draws) and gave, over 20 draws at each of the five corners, assert levels of 3.55 to 8 mVpp and hysteresis of 2.15 to 5.07 dB, with one ff_hot draw beyond both brackets.

The reference's loop with a dummy of the new copy on vpg gives 80.3 degrees of phase margin and one operating point at tt, and the start-up bench 1.31 us at most at tt (`signoff sim signoff/dasla.toml ref_loop startup --corner tt`).

A los run costs 20 to 34 CPU seconds at a corner or draw on the loaded machine (cpu_s, the bench's own figure), so 45 runs are 15 to 25 CPU minutes, over the 12 minutes budgeted.

The planted fault (tests/faults/los_step_swapped.patch) swaps the gates of the step switches, so the hysteresis feedback turns negative. In the clean-clone CI's fault run the los_hysteresis row caught it at every corner, with -0.89 to 1.32 dB.

## In place

dasla_los is placed in the analog top (`spice/dasla.sp`, instance xlos) on midp and midn of dasla_core, with vbn from dasla_bias, vpg from dasla_ref and CAL_SHORT from the logic, and LOS is a port of dasla. Every chain bench therefore carries the detector. The figures below have the core and the driver extracted and the other leaves as schematics.

The tap loads mid with the buffer pair's gates. At the point of least bandwidth (ss_hot, 1.71 V, vicm 1.1 V) the ac and node_caps benches ran on the tree before and after the placement:

| Figure | Without the tap | With the tap | Runs |
|---|---|---|---|
| -3 dB bandwidth of the chain | 1.8828 GHz | 1.8723 GHz | ac runs before and after the placement |
| Gain of the chain | 42.126 dB | 42.126 dB | the same |
| Capacitance of each side of mid at 2 GHz | 92.69 fF | 97.32 fF | node_caps runs before and after the placement |

The command was `signoff sim signoff/dasla.toml ac --corner ss_hot --at vdd=1.71 --at vicm=1.1` (and node_caps at the same point). The tap adds 4.6 fF to each side of mid, under the 7 fF estimate, and costs 10.5 MHz of bandwidth, which leaves 72 MHz over the 1.8 GHz design target. With the present detector (the step of six units over four, the smaller filter and the transmission-gate switches) the clean-clone CI gives 1.871 GHz and 97.42 fF on each side of mid at that point.

### Link bench

The link bench (`benches/link.sp`) saves LOS, and `benches/link_post.py` reads it with CAL_SHORT and CAL_DONE:

- los_during_cal is 1 when LOS is high at every point while CAL_SHORT is high, from 5 ns after its rising edge.
- los_valid_after_cal_ns is the time from CAL_DONE to the LOS fall after which it stays low.
- los_toggles counts LOS edges after its first fall following CAL_DONE, up to the end of the run.

A LOS that ends the run high fails the bench, so the toggle count cannot pass on a detector that never deasserts. The pins carry no signal (zero differential) until 1749.2 ns, one PRBS7 period before the compared window, and the run still ends at 1902 ns. Data from 1495.2 ns, just after CAL_DONE, gave 2.6 times the points of the old run and two to three times its CPU time, while this start adds 26% of points and 28% of CPU time (plain ngspice on copies of the tt run deck at the same moment: 21.9 CPU-s before, 28.1 CPU-s after). LOS is then low for the last 108 ns (ff_cold) to 127 ns (tt) of the run, about five time constants of the 22 ns filter but a fraction of the 600 ns coupling. With the pins at zero before the data there is no DC step for the coupling to settle, only the residual offset and the calibration unit's half LSB that leave the chain when CAL_SHORT falls, together under 1 mV at the pins against the data's 5 mV peak.

| Corner | Bit errors | los_during_cal | los_valid_after_cal_ns | LOS after the data starts | los_toggles |
|---|---|---|---|---|---|
| tt | 0 | 1 | 323.8 | 25.1 ns | 0 |
| ss_cold | 0 | 1 | 335.4 | 36.7 ns | 0 |
| ss_hot | 0 | 1 | 328.5 | 29.8 ns | 0 |
| ff_cold | 0 | 1 | 342.5 | 43.8 ns | 0 |
| ff_hot | 0 | 1 | 331.6 | 32.9 ns | 0 |

The figures are the link runs of the clean-clone CI (`.ci/run`, five corners, core and driver extracted). CAL_DONE rises at 1450.5 ns at every corner, so the data arrives 298.7 ns after it. ff_cold deasserts slowest because its deassert level (8.68 mVpp) is closest to the 10 mVpp of the data. The search ends on code 32 at every corner, as before.

CAL_SHORT falls 200 ns before CAL_DONE, when the logic releases the input for its last two cycles. From then on LOS follows the pins, and it stays high until the data arrives. Before the search LOS is not valid: the logic's outputs start at code 0 in the operating point and reset loads code 32 within 1 ns, a step of 32 codes at mid that the detector takes for a signal, so LOS falls at 13 ns and rises again with CAL_SHORT at 352 ns.

### Consecutive identical digits

The los_cid bench (`benches/los_cid.sp`, post `benches/los_cid_post.py`) starts from the calibrated state at tt without the search: code 32, where the link bench's search ends there, is held by sources, and CAL_SHORT is high in the operating point and falls at 20 ns. PRBS7 at 10 mVpp starts at 30 ns. After two periods come 72 ones, two periods, 72 zeros and two more periods (`build/stim/prbs7_cid.sp`, `make_stimulus.py --cid 72`, where the pattern's own bits next to each run count towards its 72). The post fails unless LOS is low before the first run, and it counts LOS edges from its first fall to the end at 392 ns.

At tt LOS falls at 53.4 ns and makes no edge after it (los_cid run of the clean-clone CI, 16 s). A run of 28.8 ns holds the coupled level, which droops by under 5% in the 600 ns coupling, so the rectifier sees nearly the level of the data.


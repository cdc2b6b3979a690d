# Loss-of-signal detector

dasla_los (`spice/dasla_los.sp`) senses mid, between the two Cherry-Hooper stages, and drives LOS high when the signal at the pins falls below its assert level. A differential pair with resistor loads buffers mid, so mid carries only that pair's gates, and it gives the rectifier about 8 dB of gain with an output common mode that does not move with the signal. The buffer's outputs are AC-coupled (1 pF, 600 kohm, 600 ns) onto two of four matched lvt devices that share one tail. The other two take a DC threshold from a gain replica: a copy of I_ref (mirror gate line vpg of dasla_ref) in a res_high_po string gives a flat step, which drives copies of the input pair and of CH1's transconductor at their current per square with loads of the chain's resistor kind. Whichever pair carries more than half of the tail decides, after a 35 ns filter, a current comparator and a transimpedance inverter. LOS selects five or seven units of the step, which is the hysteresis. While cal_short is high LOS is forced high and the coupled nodes are held at their bias.

| Port | Direction | Use |
|---|---|---|
| vdd, vss | | supply |
| vbn | in | tail gate line of dasla_bias |
| cal_short | in | forces LOS high and holds the coupling |
| inp, inn | in | midp, midn of dasla_core |
| los | out | CMOS, high when the signal is lost |
| vpg | in | mirror gate line of dasla_ref |

## Bench

`benches/los.py` runs at each corner and draw. A chain deck (core extracted, detector on mid) gives the gain from the pins to mid at 1 MHz and mid's output resistance. The block decks then drive dasla_los at mid's common mode through that resistance with PRBS7 at 2.5 Gb/s (40 ps edges), each from its operating point. Five bisection steps on amplitude find the deassert level (signal rising from nothing, 100 ns test) and the assert level (signal falling from 1.5 dB over the deassert level, 250 ns test); both are referred to the pins with the measured gain. A last run steps 10 dB up and down about the geometric middle of the two levels for the assert and deassert times and reads the detector's idle power.

## Results

Five corners, core extracted (`signoff sim signoff/dasla.toml los --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`, run folder build/los_corners):

| Corner | Gain to mid | Assert | Deassert | Hysteresis | Assert time | Deassert time | Power |
|---|---|---|---|---|---|---|---|
| tt | 24.39 dB | 4.82 mVpp | 6.96 mVpp | 3.18 dB | 84 ns | 18 ns | 0.390 mW |
| ss_cold | 26.93 dB | 6.17 mVpp | 7.41 mVpp | 1.60 dB | 140 ns | 24 ns | 0.301 mW |
| ss_hot | 24.78 dB | 4.97 mVpp | 6.96 mVpp | 2.91 dB | 140 ns | 21 ns | 0.339 mW |
| ff_cold | 23.24 dB | 5.45 mVpp | 7.89 mVpp | 3.21 dB | 65 ns | 20 ns | 0.375 mW |
| ff_hot | 20.85 dB | 5.29 mVpp | 7.89 mVpp | 3.48 dB | 86 ns | 17 ns | 0.415 mW |

The levels span 4.82 to 6.17 mVpp while the gain to mid spans 6.1 dB, so the replica tracks the gain to within about +1.1 dB and -0.3 dB of tt. The search steps are 0.27 dB. Hysteresis is under its 2 dB row at ss_cold.

Mismatch, 20 draws a corner, from the bench before the assert test was lengthened to 250 ns (100 ns, runs build/los_tt_draws and build/los_ffhot_draws):

| Corner | Assert | Deassert | Hysteresis |
|---|---|---|---|
| tt | 3.0 to 6.55 mVpp | 5.40 to 8.41 mVpp | 2.16 to 5.11 dB |
| ff_hot, 18 draws | 3.14 to 8.0 mVpp | 6.33 to 10.49 mVpp | 1.91 to 6.08 dB |

Two ff_hot draws (6 and 7) stopped because LOS did not follow both timing steps. The mismatch is about 1 dB at 1 sigma, three times the budget written in the netlist, and the draw rows are not met.

The reference's loop with a dummy of the new copy on vpg gives 80.3 degrees of phase margin and one operating point at tt, and the start-up bench 1.31 us at most at tt (`signoff sim signoff/dasla.toml ref_loop startup --corner tt`).

The capacitance that the tap adds to mid and the chain's bandwidth with it in place were not run; the buffer's gates are estimated at about 7 fF a side. A los run costs 20 to 34 CPU seconds at a corner or draw on the loaded machine (cpu_s, the bench's own figure), so 45 runs are 15 to 25 CPU minutes, over the 12 minutes budgeted.

The planted fault (tests/faults/los_step_swapped.patch) swaps the step switches, and a scratch run of the los bench at tt on the schematic core gave 0.51 dB of hysteresis with it (6.36 and 6.74 mVpp), under the 2 dB row.

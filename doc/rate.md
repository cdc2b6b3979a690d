# 5 Gb/s range: what each stage can give

We looked for a 5 Gb/s mode of the present gain path that a RATE pin could select, from the gain, bandwidth and current of each stage. The targets of that mode are at least 28 dB and 3.5 GHz at every corner with the core extracted, the same output swing and at most 45 mW at tt. With RATE low, the 2.5 Gb/s chain must still reach 1.8 GHz at ss_hot, 1.71 V, vicm 1.1 V with the rate devices present and off.

No configuration we tried reaches 3.5 GHz at ss_hot. The best that also holds 28 dB at ff_hot gives 2.64 GHz at ss_hot. It scales the loads and tails of the input stage and both Cherry-Hooper stages by 1.5 through pfet switches, and adds 15 fF neutralising capacitors on the core pairs. It keeps 1.99 GHz in the 2.5 Gb/s mode and draws 37.7 mW at tt. The gain at ff_hot is 28.05 dB, with no margin.

## How the stages were measured

`benches/rate_stages.py` writes plain ngspice decks for one configuration, mode and corner, and runs at most three ngspice processes at a time, each on one thread in signoff's compatibility mode. The drawn core is simulated from its merged extraction (`build/merged/dasla_core.spice`) and the drawn driver from its own extraction (`build/merged/dasla_driver.spice`), as in every chain bench. The other leaves are their xschem netlists, the input stage included: the study was run before the input stage was drawn, and its extraction in the chain brings the 2.5 Gb/s figure of 1.871 GHz down to 1.820 GHz (README, "Drawn input stage"). Each run uses three decks:

- a chain deck (the ac bench's fixture at code 32) gives the input stage's response x1/pins, each stage's current from sense sources on its tails (the driver's on its supply, so its replica is counted), and the common modes of x1 and x3;
- a core deck drives x1 at that common mode and gives CH1 (mid/x1) and CH2 (x3/mid), with the loss-of-signal tap on mid and the driver, latch and 50 fF after x3;
- a driver deck drives x3 at its common mode and gives the driver into 50 fF per side and the latch.

Every stage is therefore loaded by the stage that follows it. The chain figure is the gain at 10 MHz and the -3 dB frequency of the product of the four responses. It agrees with the chain deck's own out/pins to 1 MHz in every run. In the 2.5 Gb/s mode at ss_hot the node_caps bench is also run on the same cells. The configuration as built gives exactly the figures of the ac and node_caps benches at that point (42.13 dB, 1.871 GHz, and 196.5, 97.4, 99.1 and 222.0 fF).

The candidates are copies of the netlists made inside the bench. Nothing under `xschem/`, `spice/` or `layout/` is changed.

| Configuration | 5 Gb/s mode | Rate devices |
|---|---|---|
| built | | none |
| built_neutral10, 15, 20 | | 10, 15 or 20 fF from each core pair's gate to the drain of its other side, present in both modes |
| loads_1p5 | loads of the input stage and of every CH load and feedback resistor at 1/1.5, tails as built | poly straight to vdd |
| scaled_1p5, 1p75, 2 | loads at 1/k and tails at k times (k = 1.5, 1.75, 2) | poly straight to vdd, tail fingers on vbn |
| switched_1p75_s15, s40 | as scaled_1p75 | each added branch is poly in series with a pfet_01v8 switch that carries 15% or 40% of the branch at ss_hot; added tail fingers with their gate on vbn or vss |
| switched_1p5_s40_neutral15 | as scaled_1p5 | 40% switches as above, and 15 fF neutralising capacitors |
| switched_1p75_s40_neutral15 | as scaled_1p75 | the same |

Each added tail finger is a copy of its stage's tail unit (input stage 2/0.5 um, CH tails as extracted). Its gate is tied to vbn with RATE high and to vss with RATE low, so the gate switch itself is not modelled. The pfet switches are sized from 440 ohm at W 10 um (fully on at ss_hot, `benches/rate_switch.sp`), which shows 3.9 fF at its drain when off. For k = 1.5 at 40% they are 27.5 um on each input-stage output, 10.5 um on each first-pair drain of a CH stage, 13.8 um on each CH output and 3.7 um in the middle of each added feedback branch. The added poly is res_high_po_5p73, whose body capacitance the kit's model carries. The configurations without switches have no 2.5 Gb/s mode and show only the values that a switch would select.

## Stages at ss_hot

Least bandwidth, 1.71 V, vicm 1.1 V. Each cell gives gain, -3 dB bandwidth and current. The 5 Gb/s mode is shown for the rate configurations, the 2.5 Gb/s mode for the others.

| Configuration | Input stage | CH1 | CH2 | Driver | Chain |
|---|---|---|---|---|---|
| built | 8.71 dB, 3.14 GHz, 2.75 mA | 15.99 dB, 3.80 GHz, 4.05 mA | 16.07 dB, 3.83 GHz, 4.02 mA | 1.36 dB, 7.52 GHz, 2.02 mA | 42.13 dB, 1.871 GHz |
| built_neutral10 | 8.71 dB, 3.42 GHz, 2.75 mA | 15.99 dB, 4.32 GHz, 4.05 mA | 16.07 dB, 3.93 GHz, 4.02 mA | 1.36 dB, 7.52 GHz, 2.02 mA | 42.13 dB, 2.158 GHz |
| built_neutral15 | 8.71 dB, 3.62 GHz, 2.75 mA | 15.99 dB, 4.57 GHz, 4.05 mA | 16.07 dB, 3.95 GHz, 4.02 mA | 1.36 dB, 7.52 GHz, 2.02 mA | 42.13 dB, 2.348 GHz |
| built_neutral20 | 8.71 dB, 3.87 GHz, 2.75 mA | 15.99 dB, 4.77 GHz, 4.05 mA | 16.07 dB, 3.95 GHz, 4.02 mA | 1.36 dB, 7.52 GHz, 2.02 mA | 42.13 dB, 2.584 GHz |
| loads_1p5 | 5.70 dB, 4.10 GHz, 2.76 mA | 10.97 dB, 4.33 GHz, 4.17 mA | 11.01 dB, 4.23 GHz, 4.15 mA | 1.38 dB, 7.53 GHz, 2.02 mA | 29.05 dB, 2.180 GHz |
| scaled_1p5 | 6.58 dB, 4.03 GHz, 3.50 mA | 12.90 dB, 4.50 GHz, 6.03 mA | 13.08 dB, 4.45 GHz, 5.96 mA | 1.36 dB, 7.52 GHz, 2.02 mA | 33.92 dB, 2.231 GHz |
| scaled_1p75 | 5.59 dB, 4.36 GHz, 3.68 mA | 11.49 dB, 5.38 GHz, 7.01 mA | 11.73 dB, 5.28 GHz, 6.91 mA | 1.36 dB, 7.52 GHz, 2.02 mA | 30.17 dB, 2.493 GHz |
| scaled_2 | 4.68 dB, 4.72 GHz, 3.82 mA | 10.16 dB, 6.18 GHz, 7.97 mA | 10.46 dB, 6.03 GHz, 7.84 mA | 1.36 dB, 7.52 GHz, 2.02 mA | 26.66 dB, 2.717 GHz |
| switched_1p75_s15 | 5.53 dB, 4.34 GHz, 3.68 mA | 11.72 dB, 5.46 GHz, 7.01 mA | 11.95 dB, 5.38 GHz, 6.92 mA | 1.36 dB, 7.52 GHz, 2.02 mA | 30.56 dB, 2.626 GHz |
| switched_1p75_s40 | 5.52 dB, 4.24 GHz, 3.68 mA | 12.17 dB, 5.18 GHz, 7.01 mA | 12.41 dB, 5.11 GHz, 6.92 mA | 1.36 dB, 7.52 GHz, 2.02 mA | 31.45 dB, 2.464 GHz |
| switched_1p5_s40_neutral15 | 6.55 dB, 4.34 GHz, 3.50 mA | 13.44 dB, 5.18 GHz, 6.04 mA | 13.62 dB, 4.58 GHz, 5.96 mA | 1.36 dB, 7.52 GHz, 2.02 mA | 34.97 dB, 2.638 GHz |
| switched_1p75_s40_neutral15 | 5.52 dB, 4.62 GHz, 3.68 mA | 12.17 dB, 5.66 GHz, 7.01 mA | 12.41 dB, 5.03 GHz, 6.92 mA | 1.36 dB, 7.52 GHz, 2.02 mA | 31.45 dB, 2.771 GHz |

## Stages at ff_hot

Least gain, 1.71 V, vicm 1.3 V, in the same form.

| Configuration | Input stage | CH1 | CH2 | Driver | Chain |
|---|---|---|---|---|---|
| built | 7.25 dB, 4.88 GHz, 3.39 mA | 13.58 dB, 5.13 GHz, 5.04 mA | 13.78 dB, 5.10 GHz, 5.01 mA | 0.63 dB, 11.87 GHz, 2.67 mA | 35.24 dB, 2.626 GHz |
| built_neutral10 | 7.25 dB, 5.29 GHz, 3.39 mA | 13.58 dB, 5.66 GHz, 5.04 mA | 13.78 dB, 5.14 GHz, 5.01 mA | 0.63 dB, 11.87 GHz, 2.67 mA | 35.24 dB, 2.947 GHz |
| built_neutral15 | 7.25 dB, 5.56 GHz, 3.39 mA | 13.58 dB, 5.92 GHz, 5.04 mA | 13.78 dB, 5.13 GHz, 5.01 mA | 0.63 dB, 11.87 GHz, 2.67 mA | 35.24 dB, 3.147 GHz |
| built_neutral20 | 7.25 dB, 5.87 GHz, 3.39 mA | 13.58 dB, 6.12 GHz, 5.04 mA | 13.78 dB, 5.11 GHz, 5.01 mA | 0.63 dB, 11.87 GHz, 2.67 mA | 35.24 dB, 3.380 GHz |
| loads_1p5 | 4.40 dB, 6.36 GHz, 3.40 mA | 8.58 dB, 6.16 GHz, 5.14 mA | 8.67 dB, 5.95 GHz, 5.12 mA | 0.62 dB, 11.91 GHz, 2.68 mA | 22.27 dB, 3.159 GHz |
| scaled_1p5 | 5.18 dB, 6.29 GHz, 4.30 mA | 10.35 dB, 6.40 GHz, 7.53 mA | 10.69 dB, 6.24 GHz, 7.45 mA | 0.63 dB, 11.88 GHz, 2.67 mA | 26.86 dB, 3.235 GHz |
| scaled_1p75 | 4.22 dB, 6.83 GHz, 4.52 mA | 8.89 dB, 7.58 GHz, 8.77 mA | 9.32 dB, 7.32 GHz, 8.66 mA | 0.63 dB, 11.88 GHz, 2.67 mA | 23.05 dB, 3.628 GHz |
| scaled_2 | 3.34 dB, 7.37 GHz, 4.69 mA | 7.52 dB, 8.66 GHz, 10.00 mA | 8.02 dB, 8.30 GHz, 9.86 mA | 0.63 dB, 11.88 GHz, 2.67 mA | 19.52 dB, 3.968 GHz |
| switched_1p75_s15 | 4.21 dB, 6.76 GHz, 4.52 mA | 9.11 dB, 7.54 GHz, 8.77 mA | 9.54 dB, 7.31 GHz, 8.66 mA | 0.63 dB, 11.88 GHz, 2.67 mA | 23.49 dB, 3.731 GHz |
| switched_1p75_s40 | 4.28 dB, 6.56 GHz, 4.52 mA | 9.59 dB, 7.16 GHz, 8.76 mA | 10.04 dB, 6.96 GHz, 8.65 mA | 0.63 dB, 11.88 GHz, 2.67 mA | 24.54 dB, 3.522 GHz |
| switched_1p5_s40_neutral15 | 5.25 dB, 6.66 GHz, 4.30 mA | 10.91 dB, 6.93 GHz, 7.53 mA | 11.26 dB, 6.13 GHz, 7.45 mA | 0.63 dB, 11.87 GHz, 2.67 mA | 28.05 dB, 3.632 GHz |
| switched_1p75_s40_neutral15 | 4.28 dB, 7.09 GHz, 4.52 mA | 9.59 dB, 7.57 GHz, 8.76 mA | 10.04 dB, 6.72 GHz, 8.65 mA | 0.63 dB, 11.88 GHz, 2.67 mA | 24.54 dB, 3.851 GHz |

## Against the targets

The chain's gain falls by 6.8 to 7.1 dB from ss_hot to ff_hot in every configuration, so 28 dB at ff_hot needs about 35 dB at ss_hot. Power is the analog top's supply current at tt from the chain deck's operating point, times 1.8 V (28.31 mW as built, against 28.26 mW of the power row). The capacitances are the node_caps figures of each side in the 2.5 Gb/s mode at ss_hot, with the rate devices off.

| Configuration | 5 Gb/s, ss_hot | 5 Gb/s, ff_hot | 5 Gb/s, tt | Power, tt | 2.5 Gb/s, ss_hot | x1, mid, x3, output |
|---|---|---|---|---|---|---|
| built | | | | 28.31 mW | 42.13 dB, 1.871 GHz | 196.5, 97.4, 99.1, 222.0 fF |
| built_neutral10 | | | | 28.31 mW | 42.13 dB, 2.158 GHz | 183.7, 66.9, 83.5, 223.5 fF |
| built_neutral15 | | | | 28.31 mW | 42.13 dB, 2.348 GHz | 176.8, 50.5, 75.7, 224.2 fF |
| built_neutral20 | | | | 28.31 mW | 42.13 dB, 2.584 GHz | 169.6, 33.4, 67.8, 224.9 fF |
| loads_1p5 | 29.05 dB, 2.180 GHz | 22.27 dB, 3.159 GHz | 2.746 GHz | 28.57 mW | | |
| scaled_1p5 | 33.92 dB, 2.231 GHz | 26.86 dB, 3.235 GHz | 2.817 GHz | 37.66 mW | | |
| scaled_1p75 | 30.17 dB, 2.493 GHz | 23.05 dB, 3.628 GHz | 3.157 GHz | 41.89 mW | | |
| scaled_2 | 26.66 dB, 2.717 GHz | 19.52 dB, 3.968 GHz | 3.452 GHz | 46.12 mW | | |
| switched_1p75_s15 | 30.56 dB, 2.626 GHz | 23.49 dB, 3.731 GHz | 3.318 GHz | 41.96 mW | 42.13 dB, 1.454 GHz | 249.5, 132.2, 135.1, 221.2 fF |
| switched_1p75_s40 | 31.45 dB, 2.464 GHz | 24.54 dB, 3.522 GHz | 3.127 GHz | 41.96 mW | 42.13 dB, 1.606 GHz | 232.4, 127.3, 129.2, 221.3 fF |
| switched_1p5_s40_neutral15 | 34.97 dB, 2.638 GHz | 28.05 dB, 3.632 GHz | 3.340 GHz | 37.67 mW | 42.13 dB, 1.991 GHz | 200.7, 73.7, 98.4, 224.3 fF |
| switched_1p75_s40_neutral15 | 31.45 dB, 2.771 GHz | 24.54 dB, 3.851 GHz | 3.524 GHz | 41.96 mW | 42.13 dB, 1.941 GHz | 212.4, 83.1, 107.9, 223.7 fF |

What the tables show:

- Cutting the loads at the same current trades gain for bandwidth at a poor rate: 13.1 dB bought 1.17 times the bandwidth (loads_1p5), well under the 1.41 times for 9 dB that the architecture's section "5 Gb/s range" estimates, because the added poly bodies sit on the very nodes they are meant to speed up.
- More current with the loads cut by the same factor keeps every DC level but raises gm only as the square root of the current, since the pair widths stay. A Cherry-Hooper stage's gain carries two gm·R factors, so it falls almost as fast as its bandwidth rises. CH1 at ss_hot goes from 15.99 dB and 3.80 GHz to 10.16 dB and 6.18 GHz at k = 2 (scaled_2), a lower gain-bandwidth product than as built.
- The input stage is held by x1, most of which is CH1's input and the DAC. Its bandwidth rises by at most 1.5 times at k = 2.
- The driver is never the limit: 7.52 GHz at ss_hot with 1.36 dB.
- Load switches at the stage outputs cost the 2.5 Gb/s mode about 24 to 53 fF on x1 and 23 to 36 fF on mid and x3 (each side). Without other help, that takes the 2.5 Gb/s chain to 1.45 to 1.61 GHz. A switch that carries more of its branch is smaller and costs less, but its share of the load then follows its own corner spread.
- Neutralising capacitors cancel part of each core pair's Miller capacitance and raise the bandwidth in both modes at no current. At 15 fF they take the present chain from 1.871 to 2.348 GHz at ss_hot, with no peaking in any stage or in the chain at any of the five corners. At 20 fF CH1 peaks by 0.15 dB at ss_cold. Their gain in the 2.5 Gb/s mode is what pays for the switches.
- Every configuration misses 3.5 GHz at ss_hot. At tt only scaled_2 and switched_1p75_s40_neutral15 pass 3.4 GHz, and they are 8.5 and 3.5 dB short of the gain at ff_hot. scaled_2 is also over the power limit.

## Choice

We take switched_1p5_s40_neutral15 as the direction for the 5 Gb/s mode, and record the bandwidth target as unmet. It is the only configuration that meets 28 dB at ff_hot, the power limit and the 2.5 Gb/s floor together:

| Corner | 5 Gb/s | 2.5 Gb/s, rate devices off |
|---|---|---|
| tt | 34.54 dB, 3.340 GHz | 42.00 dB, 2.508 GHz |
| ss_cold | 40.98 dB, 2.930 GHz | 47.32 dB, 2.227 GHz |
| ss_hot | 34.97 dB, 2.638 GHz | 42.13 dB, 1.991 GHz |
| ff_cold | 34.07 dB, 4.128 GHz | 40.56 dB, 3.130 GHz |
| ff_hot | 28.05 dB, 3.632 GHz | 35.24 dB, 2.759 GHz |

The 5 Gb/s mode draws 37.67 mW at tt. The 2.5 Gb/s gain is unchanged at every corner, because the switches and tail fingers are off and carry no current. Its bandwidth at ss_hot is 120 MHz above today's 1.871 GHz, so the floor keeps 191 MHz. The gain at ff_hot meets 28 dB by 0.05 dB, so any extraction of the added devices will take it under. The best bandwidth at ss_hot with 28 dB held at ff_hot is 2.64 GHz, 0.86 GHz short of the target. More current (k = 1.75) gives 2.77 GHz but 24.54 dB at ff_hot, and its 5 Gb/s operating point at ss_cold does not converge (below).

Reaching 3.5 GHz would need about 1.33 times the bandwidth of this choice at the same gain. None of the means tried here gives that within 45 mW.

## Cautions

- The neutralising capacitors are ideal, with no bottom-plate or wiring capacitance. They change the 2.5 Gb/s product as well, so every row of the present specification (overshoot, jitter, noise, offset and the Cherry-Hooper peaking rows) would have to be run again.
- The added devices are schematic devices in the copies, without their wiring. The first extraction of the driver put 14 and 17 fF more on x3 and the output than its schematic's estimates (DASLA, section "Drawn output driver"), so the 2.5 Gb/s figure of 1.991 GHz will fall.
- In the 5 Gb/s mode at ss_cold (1.71 V, vicm 1.1 V), the input pair's source sits at 0.283 V with k = 1.5, against 0.296 V as built and the 0.3 V that the architecture asks for. With k = 1.75 at that corner the chain deck's operating point fails gmin and source stepping and is found only by the transient operating point, so the bench counts that run as failed and it is not tabled.
- Each run holds 1.71 V. The 1.89 V end and the other common mode were not run.

## Not run

- Transient runs in either mode: output swing, limiting at 20 mVpp, overshoot, jitter and bit errors. The driver and its swing loop are unchanged, so the settled level is expected to hold, but this was not checked.
- Noise, offset and its trim in the 5 Gb/s mode, and mismatch draws.
- The gate switches of the added tail fingers and the RATE logic. The gates are tied to vbn or vss in the netlist.
- Capacitive degeneration, active-inductor loads and more stages of lower gain. Capacitive degeneration across split tails would keep its switch off the gain-path nodes, and it is the next attempt we would make.
- Layout and extraction of any rate device.

## Commands

Each figure above came from these commands, run from the top of the worktree after `make all`. They ran at most three ngspice processes at a time.

| Command | Gives | Time |
|---|---|---|
| `python3 benches/rate_stages.py --corner ss_hot,ff_hot,tt --name main` | 48 cases, the tables above at ss_hot, ff_hot and tt; `build/rate/main.txt` and `main.md` | 64 s |
| `python3 benches/rate_stages.py --config built,built_neutral15,built_neutral20,switched_1p5_s40_neutral15 --corner ss_cold,ff_cold --name cold` | the cold corners of the choice and the neutralising capacitors' peaking | 21 s |
| `python3 benches/rate_stages.py --config switched_1p75_s40_neutral15 --mode 5g --corner ss_cold --name cold_1p75` | the failed operating point, exit 1 | 5 s |
| `cd build/rate/switch && ngspice -b ../../../benches/rate_switch.sp` with a `.spiceinit` holding `set ngbehavior=hsa` and `set num_threads=1` | the switch's 440 ohm on and 3.9 fF off at W 10 um, ss_hot | 1 s |
| `signoff sim signoff/dasla.toml ac node_caps --corner ss_hot --at vdd=1.71 --at vicm=1.1 -j 2 --out build/rate/check` | the ac and node_caps figures that the built configuration reproduces | 7 s |

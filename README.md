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

Every figure below is the worst over the five corners of the specification (tt, ss_cold, ss_hot, ff_cold, ff_hot) unless the row names one corner. Every figure comes from the schematic: each leaf block is a transistor-level xschem schematic with estimated wire loads, and the calibration logic runs as RTL through d_cosim with the kit's standard cells as its output buffers. Nothing is drawn or extracted yet, and there is no model yet. Two runs made the figures:

- **CI**: `signoff run signoff/dasla.toml -v` inside `.ci/run` on a clean clone, which prints the worst value of each row.
- **sim**: `signoff sim signoff/dasla.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` (with `--samples 20` for dc_offset and cal) on the same decks, which prints every corner. It gave the same worst values as CI and the per-corner figures quoted here and in the design review table.

| Figure | Limit | Result | Bench | Run, source |
|---|---|---|---|---|
| Small-signal gain | 32 dB min | 34.4 dB (ff_hot), 42.2 dB at tt | ac | CI, sim; schematic |
| -3 dB bandwidth | 1.7 GHz min | 1.83 GHz (ss_hot), 2.26 GHz at tt | ac | CI, sim; schematic |
| Cherry-Hooper peaking, CH1 and CH2 | 1 dB max | 0.0 dB | ac | CI; schematic |
| Output swing, 10 and 500 mVpp in | 300 to 500 mVpp | 316 (ff_cold) to 489 (ss_hot) mVpp | prbs | CI, sim; schematic |
| Deterministic jitter at 10 mVpp | 60 ps max | 0.9 ps (ss_hot) | prbs | CI; schematic |
| Bit errors after calibration, PRBS7 at 10 mVpp | 0 | 0 at every corner | link | CI; schematic |
| Untrimmed offset, sigma of 20 draws | stretch, no limit | 2.13 to 2.19 mV | dc_offset | CI, sim; schematic |
| Trimmed offset, 20 draws | 1.5 mV max | 0.54 mV (ff_hot) | cal | CI; schematic |
| Final trim code, 20 draws | 1 to 62 | 25 to 40 | cal | sim; schematic |
| Calibration time | 2 us max | 1.39 us | cal | CI; schematic |
| Supply power, tt | 30 mW max | 21.5 mW | power | CI; schematic |
| Input-referred noise to 2 GHz, tt | 400 uVrms max | 116 uVrms | noise | CI; schematic |
| Half-LSB calibration step at code 32 | 0.4 to 0.6 LSB | +0.499 LSB | dac | CI; schematic |
| Area | | not drawn yet | | |

The power and noise rows hold at tt alone. The sim runs of both benches at the other four corners gave 19.9 to 22.9 mW and 92 to 139 uVrms.

![Eye at the output after calibration, PRBS7 at 10 mVpp, tt](doc/link_eye.png)

The eye above is written by `make link` (benches/link_post.py) from its `signoff sim` run of the link bench at tt, on the schematic. It shows two PRBS7 patterns after the search, folded on the 400 ps unit interval.

The rows of the behavioural model, the logic bench and the logic flow are not built yet. They stand in `signoff/pending` with every other open item, and CI prints that list.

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

`make check` runs the sign-off alone. `.ci/run` installs what it uses, runs `make test`, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` and its own time.

## Blocks

| Cell | Ports | Contents |
|---|---|---|
| dasla_bias | vdd vss iref vbn | diode-connected NMOS reference for IREF, one gate line for every tail |
| dasla_input | vdd vss inp inn cal_short vbn outp outn | 50 ohm terminations to a decoupled centre, series and shunt calibration switches, nfet_01v8_lvt pair, 250 ohm loads, 2 mA tail |
| dasla_dac | vss vbn cal_short code5..code0 outp outn | six binary-weighted cascoded sinks steered to outp or outn, a fixed unit on outn (code 32 is zero), a half unit on outn while cal_short is high |
| dasla_ch | vdd vss vbn inp inn outp outn | modified Cherry-Hooper stage: lvt transconductance pair into an lvt transimpedance pair with 1.5 kohm feedback |
| dasla_core | vdd vss vbn inp inn outp outn | two dasla_ch with midp and midn between them |
| dasla_driver | vdd vss vbn inp inn outp outn | CML pair, 99 ohm loads, cascoded 1.86 mA tail |
| dasla_latch | vdd vss clk inp inn comp | StrongARM latch with a NOR SR latch that holds comp through reset |
| dasla | VDD VSS INP INN OUTP OUTN IREF CAL_SHORT CODE5..CODE0 LATCH_CLK COMP | analog top, `spice/dasla.sp` |
| dasla_cal | clk rst_n cal_en comp, code[5:0] cal_short latch_clk cal_done | successive-approximation search, `rtl/dasla_cal.sv` |

A higher code lowers V(OUTP) - V(OUTN). While cal_short is high the extra half unit on outn raises V(OUTP) - V(OUTN) by half an LSB, so the search ends on the code nearest to zero offset.

The logic loads code 100000 at every start, holds the input shorted for three cycles before the first trial and releases it for two cycles at the end. With two synchronising flip-flops on cal_en the search takes 14 cycles, 1.4 us at 10 MHz. The plan allows two cycles of settling before the first trial. The third cycle is what makes the total 14 cycles as planned.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics |
| `spice/` | analog top and the d_cosim wrapper cell of the logic |
| `rtl/`, `cosim/` | calibration logic and its d_cosim wrapper |
| `benches/` | ngspice decks, their post-processing scripts and the stimulus and corner-header generators |
| `python/dasla_meas/` | PRBS, pin scaling, eye, swing, jitter and bit-error measurements |
| `tests/` | pytest suites, block decks in `tests/cases/`, the logic bench, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `doc/` | design review findings, design failures, plots |

# Design failures

Each entry is a failure met while building the first complete chain, with its cause and the fix that went in. Figures come from schematic simulations in ngspice.

## Input series switch off at ss_cold

The first series switch from the pins to the input pair was an nfet_01v8_lvt. At ss_cold with vicm 1.1 V its gate drive was too small, so the switch was nearly off and the chain lost its input.
Fix: the series switch is a pfet_01v8_lvt (W 100 um, L 0.35 um, 10 fingers) with its gate on cal_short and its well at VDD, sized for about 100 ohm at ss_cold. The shunt switch to the termination centre is a small pfet_01v8_lvt.

## Cherry-Hooper gain short at ss_hot

With a regular nfet_01v8 transimpedance pair the drain resistors could not be made large enough for the gain without running out of headroom at ss_hot (1.71 V, high resistors).
Fix: nfet_01v8_lvt devices in both pairs of each stage, which need less gate voltage and leave headroom for the 600 ohm drain resistors.

## Output swing over 500 mVpp at ss_hot

With 105 ohm driver loads the PRBS swing was 416 mVpp at tt and 519 mVpp at ss_hot with 10 mVpp in, over the 500 mVpp limit, while ff_cold gave 336 mVpp.
Fix: 99 ohm loads (W 4 um, L 8 um), which put the swing at 393 mVpp at tt, 490 mVpp at ss_hot and 317 mVpp at ff_cold (plain ngspice runs of the prbs bench with a stand-in latch).

## PRBS transient stopped with a 1 ps step

`tran 1p 122n 0 4p` of the prbs bench stopped with "timestep too small" at 32.4 ns.
Fix: `tran 2p 122n 0 5p`, which runs at every corner.

## Search stalled the transient at the first latch clock

The cal and link benches stopped with "timestep too small" (trouble at the vcm source branch) at the first latch clock edge after cal_short rose, with the real latch and with a behavioural stand-in alike. Tightening reltol to 1e-4 let the runs finish at every corner. The cause inside the step control is not understood.
Fix: `.option reltol=1e-4` in both decks.

## Calibration logic never reset in the bench

In the first link runs every logic output stayed at 0, so the code was 0 and the search never ran. The bench released rst_n before the first clock edge. The Verilator model only sees a reset that starts at time zero when an edge reaches it, so the asynchronous reset never took effect.
Fix: the bench fixture holds rst_n low across the first rising clock edge (release at 120 ns, enable at 160 ns).

## Latch decision memory with a NAND SR latch

Driving the NAND SR latch straight from the StrongARM outputs made −1 mV after +1 mV read as 1. The NAND input capacitance depends on the held state and loads the two StrongARM outputs unequally.
Fix: minimum inverters between the StrongARM outputs and a NOR SR latch.

## Latch offset with a strong clock tail

With a 4 um clock tail one mismatch draw gave a 37.7 mV latch offset. The input pair ran at high overdrive with about unity gain, so the mismatch of the cross-coupled pairs reached the input nearly unchanged.
Fix: a weak tail (W 0.42 um, L 2 um). The same draw gives 1.1 mV, and ten draws give a sigma of 4.6 mV at tt.

## Mismatch seed ignored after the corner header

A `.option seed=N` placed after a header that already set the seed was ignored, so every draw gave the same offset.
Fix: the corner headers that benches/corner_header.py writes carry no seed; signoff sets the seed of each sample itself.

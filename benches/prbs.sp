* DASLA PRBS7 limiting at 2.5 Gb/s, code 32
.include $ROOT/spice/dasla.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/code32.sp
.include $ROOT/build/stim/prbs7_lead.sp

* SOURCE DRIVE
* vac serves the pin-to-source AC below and then carries the DC offset.
* edrive scales the normalised pattern.
vac drive drive_pattern dc 0 ac 1
edrive drive_pattern 0 pattern 0 1
.csparam vinpp_target = {vinpp}

* DC OFFSET AT THE PINS
* Only the jitter_offset row sets vos_pins. signoff repeats a row's parameters
* after the deck, so this default holds for the other rows.
.param vos_pins=0
.csparam offset_target = {vos_pins}

.control
* PIN AMPLITUDE
let pin_target = vinpp_target
source $ROOT/benches/control/pin_ratio.ngs
let offset_source = offset_target / pin_ratio
alter vac dc = $&offset_source

* PATTERN
* The first bit is at 0.5 ns (make stimuli): the operating point already holds
* the chain at the level sent before it, and a 20 ns wait gave the same
* waveform to the microvolt. The last 8 bits of the pattern lead the measured
* pattern, so that every measured bit follows the bits of a running stream;
* 16 bits and a 2 ns start gave the same figures within 0.05 mV and 0.01 ps at tt.
save OUTP OUTN INP INN
let sim_stop = last_pattern_to + 400p
let pins_from = last_pattern_from + 400p
set sim_stop = "$&sim_stop"
set pins_from = "$&pins_from"
tran 2p $sim_stop 0 5p
let pins = v(INP) - v(INN)
meas tran pin_max max pins from=$pins_from to=$sim_stop
meas tran pin_min min pins from=$pins_from to=$sim_stop
let vin_pins_mvpp = (pin_max - pin_min) * 1000
let vin_offset_mv = (pin_max + pin_min) / 2 * 1000
echo "vin_pins_mvpp = $&vin_pins_mvpp"
echo "vin_offset_mv = $&vin_offset_mv"
let out = v(OUTP) - v(OUTN)
wrdata prbs.dat out
.endc
.end

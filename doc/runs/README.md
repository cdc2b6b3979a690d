# Run tables

The folders extracted, schematic, core, logic and flow hold `table.md` and `values.csv` of one signoff run each, copied unchanged from the run's `spec/` folder by `make datasheet-runs`, which also draws the datasheet plots. The folder model_spread holds only `values.csv`, written in the same layout by `benches/model_spread.py`, and the folder timing only `values.csv` of the waits after power-up, written in the same layout by `doc/curves.py`. The folders pins, los, curve_swing, curve_temperature and curve_los come from their own make targets. `make datasheet` reads these copies and writes `doc/datasheet.md`.

| Folder | Command | Netlists |
|---|---|---|
| extracted | `signoff sim signoff/dasla.toml ac prbs link dc_offset cal power noise dac dac_loop model model_eye settled headroom node_caps swing_loop ref_loop startup` | the core extracted (capacitance only), the other leaves schematic |
| schematic | `signoff sim signoff/dasla.toml ac prbs --schematic` | every leaf schematic, the core without wire loads |
| core | `signoff run signoff/dasla_core.toml` | the drawn core alone, extracted |
| logic | `signoff sim signoff/dasla.toml logic` | the RTL around the model, and the RTL and its gate netlist in Icarus |
| flow | `signoff sim signoff/dasla.toml flow` | the routed calibration logic |
| model_spread | `make model-spread` | the model with the calibration logic |
| pins | `make datasheet-pins`: `signoff sim signoff/dasla.toml pins logic_pins power --samples 0` | the core extracted (capacitance only), the other leaves schematic, the logic pin cells alone |
| curve_swing | `make curve-swing`: `signoff sim signoff/dasla.toml prbs` at tt and 1.8 V over nine amplitudes and at the other corners and 1.71 V over five | the core extracted, the other leaves schematic |
| curve_temperature | `make curve-temperature`: `signoff sim signoff/dasla.toml ac --corner tt --at temp=-40,-10,27,55,85 --at vdd=1.8 --at vicm=1.2` | the core extracted, the other leaves schematic |
| los | `make datasheet-los`: `signoff sim signoff/dasla.toml los los_cid link` | the los bench's chain deck and the link and los_cid benches with the core extracted, the other leaves schematic; the los bench's level searches on the detector alone, driven at mid |
| curve_los | `make curve-los`: `signoff sim signoff/dasla.toml los --corner tt --samples 0`, read by `doc/curves.py` | as los |
| timing | `make timing`: `signoff sim signoff/dasla.toml startup --samples 0` and `signoff sim signoff/dasla.toml link --corner tt`, read by `doc/curves.py` | the startup bench's blocks as schematics, and for link the core extracted and the other leaves schematic |

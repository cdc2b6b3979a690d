# Run tables

The folders extracted, schematic, core, logic and flow hold `table.md` and `values.csv` of one signoff run each, copied unchanged from the run's `spec/` folder by `make datasheet-runs`, which also draws the datasheet plots. The folder model_spread holds only `values.csv`, written in the same layout by `benches/model_spread.py`. `make datasheet` reads these copies and writes `doc/datasheet.md`.

| Folder | Command | Netlists |
|---|---|---|
| extracted | `signoff sim signoff/dasla.toml ac prbs link dc_offset cal power noise dac dac_loop model model_eye settled headroom node_caps swing_loop ref_loop startup` | the core extracted (capacitance only), the other leaves schematic |
| schematic | `signoff sim signoff/dasla.toml ac prbs --schematic` | every leaf schematic, the core without wire loads |
| core | `signoff run signoff/dasla_core.toml` | the drawn core alone, extracted |
| logic | `signoff sim signoff/dasla.toml logic` | the RTL around the model, and the RTL and its gate netlist in Icarus |
| flow | `signoff sim signoff/dasla.toml flow` | the routed calibration logic |
| model_spread | `make model-spread` | the model with the calibration logic |

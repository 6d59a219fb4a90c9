# Samples

Small outputs committed so that a reader sees the formats without running anything; everything
else stays under the ignored out folders.

- `sky130_fd_sc_hd__inv_1__tt_025C_0v35.lib`: inv_1 at tt, 25 C, 0.35 V (subthreshold) as `wudel char`
  writes it from configs/ci.yaml (`./build/wudel char --config configs/ci.yaml --out out-ci`), a
  per-cell library: the shipped header's conventions, our own tables (slews scaled to the corner by
  the measured fo4 delay ratio, ns), measured pin capacitance and leakage per state.
- `report_ci.md`: the report of the CI sample (`./build/wudel all --config configs/ci.yaml --out out-ci`, 2 cores: 31 min including the tests), regenerated from its cache after the Celsius-band fix.

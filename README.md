# WUDEL — Weak-inversion Unified DELay

A C++17 study bench: how sky130_fd_sc_hd combinational cells behave as VDD falls from 1.8 V into
subthreshold, measured with our own ngspice runs on the installed sky130A kit, and how well the
square law, the alpha-power law and the variation-aware subthreshold model track them. It writes
what it measures as Liberty (NLDM, LVF) that OpenSTA and Yosys read.

## The two commands (fresh Debian 13 machine with the kit in $PDK_ROOT, default /opt/pdk)

```sh
bash scripts/run.sh      # set-up, build, then the main job: wudel all on configs/first_set.yaml into out/
bash scripts/test.sh     # set-up, build, then every test (ctest); .ci/run calls exactly this
```

Both start with `scripts/setup.sh`, which installs the Debian packages the build needs
(cmake, g++, libgtest-dev, libyaml-cpp-dev, libeigen3-dev, libssl-dev for SHA-256, python3-matplotlib)
when missing, and builds into build/. ngspice 45, OpenSTA (`sta`) and Yosys are used where they lie.

## Usage

```
wudel <subcommand> --config FILE --out DIR [--jobs N]
```

`wudel --help` lists the subcommands; `wudel <subcommand> --help` says what each writes.
`wudel check --config FILE` validates a configuration and prints its corners without writing anything.
A configuration that is rejected gives one line naming the key and the value, exit status 1, and
nothing is written.

### Configuration (YAML)

| key | meaning |
|---|---|
| cells | cell names, with or without the sky130_fd_sc_hd__ prefix; must exist in the kit's netlist |
| processes | sections of combined/sky130.lib.spice: tt, ss, ff, sf, fs, ... |
| vdd | volts, strictly monotonic, each in (0, 1.95] |
| temperatures | degrees C, each in −40 … 125 |
| slews | ns, Liberty slew (time between the slew thresholds / derate), positive, increasing |
| loads | pF, positive, increasing |
| index_scaling | `{mode: fixed \| delay, reference_vdd: V}`: how the index grids follow VDD |
| monte_carlo | `{samples: N, seed: S}` |
| jobs | ngspice processes at once (default 2) |
| pdk_root | kit root (default $PDK_ROOT, else /opt/pdk) |
| cache_dir | result cache (default OUT/cache) |

## Output layout (under --out, ignored by git)

```
cache/            measured values per deck, keyed by deck text + model-file hashes + ngspice version
work/flagged/     deck and log of every deck that still failed after the retries (text, no waveforms)
```

## How a deck is run

Deck templates are files under templates/ with `{{NAME}}` placeholders; a filled-in deck runs by
hand with `ngspice -b deck.sp` (with the kit's combined/spinit copied beside it as .spiceinit).
One deck holds many points (a `.control` loop with `alter`), because loading the model library costs
seconds per process. Each point reports `@@ <point> <quantity> <value>` lines. A point whose
measurement fails is retried on a ladder of tighter options (gear integration, smaller maxstep,
tighter reltol) and then flagged with the simulator's reason; a flagged point never gets a value.

# The family of real drivers: edge shapes at equal 20–80 % slew

Made by `BENCH_OUT=OUT JOBS=2 bash bench/edge_shapes.sh` at commit f66eab5 (`wudel edges` on the
libraries of samples/predriver_paths.md, bench/predriver_study.yaml; tt, 25 °C). Members: inv_1, inv_4,
buf_1, nand2_1 (A; B = 1) and nor2_1 (A; B = 0) at fanouts 1, 2, 4 and 8, each driven by an edge of
its own kind (two like stages, each node loaded by the fanout's inputs of the same cell with open
outputs, only the first stage on an ideal ramp searched, up to 1000 target slews, until the second
node's 20–80 % time is the target within 1 %), at the inv_1 index points 1, 5, 9 and 13 of each
corner, both edges; beside them the library's declared edge (inv_1 A's driver_waveform) at the same
slews. A shape is the time over the edge's own 20–80 % time from 1 to 20 %, from 80 to 99 % and from
99 to 99.9 % of its swing (between the node's own DC levels). Family figures count only edges that
reached their target (a member whose fastest edge is slower, or whose slowest ramp still gives a
faster edge, is left out at that slew).

The run took 42 minutes on two workers of a shared machine (672 edges, 0 flagged; buf_1's decks the
longest). buf_1 reaches few targets: a buffer restores its edge, so a slower ramp hardly slows it.

What it shows: inv_4 gives the same shapes as inv_1 (a stage of inv_4 driving inv_4
inputs is inv_1's scaled), so the cell's size is not a member of its own; the spread within the
family at one slew comes from the fanout and the cell kind (nand2_1, nor2_1, buf_1). The library's
declared edge (inv_1 stages into receivers that each drive four inv_1, templates/driver_waveform.sp)
has a longer median 80 → 99 % than every member's at every corner and edge (last table; at 1.80 V
rising 1.52 against buf_1_fo2's 1.33, at 0.45 V rising 0.80 against nor2_1_fo1's 0.37) but one:
buf_1_fo1 at 0.60 V falling, 0.57 against 0.54, from the one slew it reached. One difference between them is the
load: the declared edge's receivers drive their own fanout, whose Miller charge arrives late, where
the members' loads are gate inputs with open outputs; this run does not separate that from the
other differences. Which load a real net is (gates whose outputs drive their own fanout) is a
question for the declared edge's rule (UNMET.md, the declared edge by rule).

672 edges, 0 flagged.


### 80 → 99 % of the swing, over the 20–80 % slew

Family: members whose edge reached the target slew, over every slew of the corner (min … median … max, and the member at each end); declared: the library's edge over the same slews.

| VDD | edge | members × slews | family min | median | max | declared min … max | shortest: member at slew | longest: member at slew |
|---|---|---|---|---|---|---|---|---|
| 1.80 V | rise | 33 | 0.29 | 0.54 | 1.33 | 0.89 … 2.45 | inv_1_fo8 at 1.5 ns | buf_1_fo2 at 0.05313 ns |
| 1.80 V | fall | 38 | 0.21 | 0.40 | 1.31 | 0.64 … 3.30 | nor2_1_fo8 at 1.5 ns | nor2_1_fo2 at 0.05313 ns |
| 0.90 V | rise | 33 | 0.21 | 0.29 | 0.86 | 0.57 … 1.30 | nand2_1_fo4 at 29.87 ns | nand2_1_fo1 at 1.058 ns |
| 0.90 V | fall | 43 | 0.26 | 0.47 | 1.15 | 0.54 … 1.15 | inv_1_fo2 at 29.87 ns | nand2_1_fo4 at 1.058 ns |
| 0.60 V | rise | 33 | 0.18 | 0.27 | 0.81 | 0.56 … 1.21 | nand2_1_fo4 at 2575 ns | nand2_1_fo1 at 91.21 ns |
| 0.60 V | fall | 44 | 0.22 | 0.40 | 0.96 | 0.48 … 0.60 | inv_4_fo4 at 2575 ns | nand2_1_fo4 at 91.21 ns |
| 0.45 V | rise | 33 | 0.18 | 0.27 | 0.77 | 0.50 … 1.24 | nand2_1_fo4 at 6.294e+04 ns | nand2_1_fo1 at 2230 ns |
| 0.45 V | fall | 42 | 0.20 | 0.38 | 0.85 | 0.52 … 0.64 | inv_1_fo4 at 6.294e+04 ns | nand2_1_fo2 at 2230 ns |

### 99 → 99.9 % of the swing, over the 20–80 % slew

Family: members whose edge reached the target slew, over every slew of the corner (min … median … max, and the member at each end); declared: the library's edge over the same slews.

| VDD | edge | members × slews | family min | median | max | declared min … max | shortest: member at slew | longest: member at slew |
|---|---|---|---|---|---|---|---|---|
| 1.80 V | rise | 33 | 0.23 | 0.70 | 2.37 | 0.65 … 6.08 | inv_1_fo8 at 1.5 ns | nor2_1_fo1 at 0.2823 ns |
| 1.80 V | fall | 38 | 0.18 | 0.72 | 2.07 | 0.45 … 14.41 | nor2_1_fo8 at 1.5 ns | nor2_1_fo1 at 0.05313 ns |
| 0.90 V | rise | 33 | 0.09 | 0.18 | 0.42 | 0.31 … 0.79 | nand2_1_fo4 at 29.87 ns | nand2_1_fo1 at 1.058 ns |
| 0.90 V | fall | 43 | 0.08 | 0.13 | 1.75 | 0.23 … 4.42 | nor2_1_fo4 at 29.87 ns | nor2_1_fo2 at 1.058 ns |
| 0.60 V | rise | 33 | 0.07 | 0.14 | 0.30 | 0.24 … 0.50 | nand2_1_fo4 at 2575 ns | nand2_1_fo1 at 91.21 ns |
| 0.60 V | fall | 44 | 0.07 | 0.11 | 3.25 | 0.13 … 1.70 | nand2_1_fo4 at 2575 ns | buf_1_fo1 at 17.17 ns |
| 0.45 V | rise | 33 | 0.08 | 0.15 | 0.32 | 0.26 … 0.60 | nand2_1_fo4 at 6.294e+04 ns | nor2_1_fo1 at 6.294e+04 ns |
| 0.45 V | fall | 42 | 0.07 | 0.11 | 1.56 | 0.16 … 3.79 | inv_1_fo8 at 6.294e+04 ns | nor2_1_fo2 at 2230 ns |

### 1 → 20 % of the swing, over the 20–80 % slew

Family: members whose edge reached the target slew, over every slew of the corner (min … median … max, and the member at each end); declared: the library's edge over the same slews.

| VDD | edge | members × slews | family min | median | max | declared min … max | shortest: member at slew | longest: member at slew |
|---|---|---|---|---|---|---|---|---|
| 1.80 V | rise | 33 | 0.24 | 1.02 | 1.53 | 0.29 … 0.37 | buf_1_fo2 at 0.05313 ns | nand2_1_fo1 at 1.5 ns |
| 1.80 V | fall | 38 | 0.56 | 1.08 | 1.59 | 0.45 … 0.72 | nand2_1_fo2 at 0.05313 ns | nand2_1_fo1 at 1.5 ns |
| 0.90 V | rise | 33 | 0.46 | 0.84 | 1.94 | 0.24 … 0.27 | inv_1_fo1 at 1.058 ns | inv_4_fo8 at 29.87 ns |
| 0.90 V | fall | 43 | 0.64 | 1.10 | 2.47 | 0.40 … 1.96 | inv_4_fo1 at 1.058 ns | inv_4_fo8 at 29.87 ns |
| 0.60 V | rise | 33 | 0.21 | 0.90 | 2.16 | 0.20 … 0.23 | nand2_1_fo8 at 484.6 ns | inv_4_fo8 at 2575 ns |
| 0.60 V | fall | 44 | 0.47 | 1.25 | 2.64 | 0.39 … 2.20 | buf_1_fo1 at 17.17 ns | inv_4_fo8 at 2575 ns |
| 0.45 V | rise | 33 | 0.48 | 1.03 | 2.17 | 0.22 … 0.24 | nand2_1_fo1 at 2230 ns | inv_4_fo8 at 6.294e+04 ns |
| 0.45 V | fall | 42 | 0.94 | 1.49 | 2.84 | 0.42 … 2.03 | inv_4_fo1 at 2230 ns | inv_4_fo8 at 1.185e+04 ns |

### Per member: median 80 → 99 % over its reached slews, per VDD (rise / fall)

| member | 1.80 V | 0.90 V | 0.60 V | 0.45 V |
|---|---|---|---|---|
| buf_1_fo1 | – / – | – / – | – / 0.57 | – / – |
| buf_1_fo2 | 1.33 / – | – / – | – / – | – / – |
| buf_1_fo4 | – / – | – / – | – / – | – / – |
| buf_1_fo8 | – / – | – / – | – / – | – / – |
| inv_1_fo1 | 0.87 / 0.70 | 0.30 / 0.50 | 0.27 / 0.44 | 0.29 / 0.41 |
| inv_1_fo2 | 0.54 / 0.51 | 0.24 / 0.43 | 0.22 / 0.38 | 0.22 / 0.36 |
| inv_1_fo4 | 0.41 / 0.29 | 0.28 / 0.47 | 0.24 / 0.40 | 0.23 / 0.37 |
| inv_1_fo8 | 0.48 / 0.31 | 0.39 / 0.39 | 0.35 / 0.33 | 0.33 / 0.30 |
| inv_4_fo1 | 0.87 / 0.70 | 0.30 / 0.50 | 0.27 / 0.44 | 0.29 / 0.41 |
| inv_4_fo2 | 0.54 / 0.51 | 0.24 / 0.43 | 0.22 / 0.38 | 0.22 / 0.36 |
| inv_4_fo4 | 0.41 / 0.29 | 0.28 / 0.47 | 0.24 / 0.40 | 0.24 / 0.37 |
| inv_4_fo8 | 0.48 / 0.31 | 0.39 / 0.39 | 0.35 / 0.33 | 0.33 / 0.30 |
| nand2_1_fo1 | 0.96 / 0.84 | 0.31 / 0.51 | 0.31 / 0.45 | 0.29 / 0.43 |
| nand2_1_fo2 | 0.54 / 0.49 | 0.25 / 0.44 | 0.24 / 0.39 | 0.23 / 0.38 |
| nand2_1_fo4 | 0.41 / 0.34 | 0.27 / 0.46 | 0.26 / 0.40 | 0.24 / 0.31 |
| nand2_1_fo8 | 0.50 / 0.42 | 0.40 / 0.43 | 0.35 / 0.36 | 0.34 / 0.34 |
| nor2_1_fo1 | 0.75 / 0.76 | 0.43 / 0.51 | 0.39 / 0.44 | 0.37 / 0.43 |
| nor2_1_fo2 | 0.73 / 0.84 | 0.35 / 0.45 | 0.32 / 0.37 | 0.31 / 0.39 |
| nor2_1_fo4 | 0.64 / 0.30 | 0.25 / 0.44 | 0.21 / 0.39 | 0.21 / 0.38 |
| nor2_1_fo8 | 0.42 / 0.35 | 0.29 / 0.50 | 0.24 / 0.43 | 0.24 / 0.41 |
| declared | 1.52 / 1.21 | 1.00 / 0.67 | 0.86 / 0.54 | 0.80 / 0.58 |

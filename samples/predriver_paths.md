# Real paths with real pre-drivers at their input, OpenSTA with our libraries against ngspice

Made by `BENCH_OUT=OUT JOBS=2 bash bench/predriver_study.sh` at commit 99ab2ea (tt, 25 °C;
bench/predriver_study.yaml: inv_1, nand3_2, nor4_1, buf_8 on the 13 × 13 grid at 1.80, 0.90, 0.60
and 0.45 V, characterised with `input_waveform: driver`, then `wudel paths`, the path gates alone).
Each cell is (STA − SPICE) / SPICE for a rising / falling path input, in %: the issue's 40-path
table redone with this commit's libraries, 2 paths × 3 fanouts × 4 VDDs × 2 edges = 48 entries per
driver of a. OpenSTA is given the slew measured at a (rising and falling apart); the target slew is
the path gates' (the geometric mean of the third and fourth index points of the corner's inv_1).
A pre-driver is two like stages of inv_1, each node at the pre-driver's fanout (the second drives
the path's first cell and fanout − 1 more inv_1), only the first on an ideal ramp, the ramp searched
until a's 20–80 % time is the target within 1 %; `*` marks an edge where the pre-driver's fastest
edge (a ramp of 2 % of the target's own) is still slower than the target and is kept. The gate's
pre-driver is the path's own (inv_1 at the path's fanout); the lightest (fanout 1) and heaviest
(fanout 8) are reported beside it. The gate's bound is 10 % (spec: the path bound); the goal is 5 %.

### a driven by the library's declared edge

(STA − SPICE) / SPICE for a rising / falling path input, %; `*`: the pre-driver's fastest edge is slower than the target slew (OpenSTA given the slew measured at a)

| path | fanout | 1.80 V | 0.90 V | 0.60 V | 0.45 V |
|---|---|---|---|---|---|
| inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF | 1 | +1.4 / +3.4 | +2.9 / +4.3 | +3.5 / +3.4 | +2.3 / +1.9 |
| inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF | 2 | -0.3 / +0.4 | +2.5 / +2.3 | +3.1 / +2.4 | +2.3 / +0.1 |
| inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF | 4 | -2.7 / -2.0 | +2.6 / -1.2 | +2.2 / +0.0 | +1.4 / -2.3 |
| five inv_1 | 1 | -1.5 / -0.7 | -3.4 / -2.2 | -3.5 / -2.8 | -4.1 / -3.6 |
| five inv_1 | 2 | -4.7 / -4.1 | -5.3 / -2.4 | -6.1 / -3.8 | -5.9 / -3.0 |
| five inv_1 | 4 | -6.7 / -6.0 | -4.3 / +0.4 | -4.6 / -0.5 | -4.3 / +0.2 |

### a driven by the path's own pre-driver (inv_1 at the path's fanout)

(STA − SPICE) / SPICE for a rising / falling path input, %; `*`: the pre-driver's fastest edge is slower than the target slew (OpenSTA given the slew measured at a)

| path | fanout | 1.80 V | 0.90 V | 0.60 V | 0.45 V |
|---|---|---|---|---|---|
| inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF | 1 | +1.3 / +3.5 | +2.4* / +4.7 | +2.8* / +4.4 | +1.9* / +2.3 |
| inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF | 2 | -0.3* / +0.7 | +3.5* / +2.9 | +2.8* / +2.7 | +3.0* / +0.9 |
| inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF | 4 | -2.3* / -2.1* | +6.0* / -0.9* | +8.1* / +0.4* | +7.0* / -1.6* |
| five inv_1 | 1 | -2.0 / +0.1 | -4.5* / +0.4 | -5.1* / -1.1 | -5.4* / -0.8 |
| five inv_1 | 2 | -4.8* / -4.3 | -3.2* / +0.6 | -6.0* / -2.0 | -4.1* / -0.7 |
| five inv_1 | 4 | -6.0* / -5.8* | +0.6* / +2.2* | +1.5* / +0.6* | +2.3* / +2.2* |

### a driven by the lightest pre-driver (inv_1 at fanout 1)

(STA − SPICE) / SPICE for a rising / falling path input, %; `*`: the pre-driver's fastest edge is slower than the target slew (OpenSTA given the slew measured at a)

| path | fanout | 1.80 V | 0.90 V | 0.60 V | 0.45 V |
|---|---|---|---|---|---|
| inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF | 1 | +1.3 / +3.5 | +2.4* / +4.7 | +2.8* / +4.4 | +1.9* / +2.3 |
| inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF | 2 | -0.2 / +0.7 | +2.5* / +2.7 | +3.0* / +2.2 | +2.4* / +0.9 |
| inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF | 4 | -2.2 / -1.8 | +3.1* / -0.9 | +2.7* / +0.1 | +1.9* / -1.9 |
| five inv_1 | 1 | -2.0 / +0.1 | -4.5* / +0.4 | -5.1* / -1.1 | -5.4* / -0.8 |
| five inv_1 | 2 | -4.7 / -3.4 | -5.5* / +0.1 | -6.5* / -2.6 | -6.1* / -0.7 |
| five inv_1 | 4 | -6.5 / -5.4 | -4.0* / +2.0 | -4.3* / +0.2 | -3.8* / +1.6 |

### a driven by the heaviest pre-driver (inv_1 at fanout 8)

(STA − SPICE) / SPICE for a rising / falling path input, %; `*`: the pre-driver's fastest edge is slower than the target slew (OpenSTA given the slew measured at a)

| path | fanout | 1.80 V | 0.90 V | 0.60 V | 0.45 V |
|---|---|---|---|---|---|
| inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF | 1 | -1.0* / +3.2* | -2.7* / +4.2* | +0.9* / +4.4* | -0.2* / +1.8* |
| inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF | 2 | -1.5* / +0.5* | -1.1* / +2.4* | +3.2* / +2.7* | +2.0* / +0.6* |
| inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF | 4 | -2.1* / -1.8* | +1.5* / -1.2* | +5.8* / +0.3* | +4.5* / -2.0* |
| five inv_1 | 1 | -4.0* / -1.5* | -7.5* / -4.0* | -4.8* / -2.9* | -5.8* / -4.6* |
| five inv_1 | 2 | -5.0* / -3.9* | -5.4* / -2.2* | -2.9* / -2.9* | -3.2* / -2.8* |
| five inv_1 | 4 | -5.2* / -5.1* | -2.3* / +1.0* | +1.0* / +0.5* | +0.4* / +1.0* |

| driver of a | worst | median | over 10 % | over 5 % |
|---|---|---|---|---|
| the library's declared edge | -6.7 % (five inv_1 fo4, 1.80 V, rise input) | 2.6 % | 0 of 48 | 5 of 48 |
| the path's own pre-driver (inv_1 at the path's fanout) | +8.1 % (inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF fo4, 0.60 V, rise input) | 2.3 % | 0 of 48 | 8 of 48 |
| the lightest pre-driver (inv_1 at fanout 1) | -6.5 % (five inv_1 fo4, 1.80 V, rise input) | 2.4 % | 0 of 48 | 7 of 48 |
| the heaviest pre-driver (inv_1 at fanout 8) | -7.5 % (five inv_1 fo1, 0.90 V, rise input) | 2.5 % | 0 of 48 | 6 of 48 |

At the two CI corners (`./build/wudel all --config configs/ci.yaml --out OUT --jobs 2` at 2541d59,
`verify/paths_predriver.csv`; the pre-driver decks took 119 s of its 1958 s of ngspice CPU), worst |error|:
declared edge 6.7 % (1.80 V, five inv_1 fo4, rising input); own pre-driver 6.05 % (1.80 V, five
inv_1 fo4, rising) and 4.95 % at 0.35 V (chain fo4, rising); over the family 6.48 % at 1.80 V (five
inv_1 fo4 driven by inv_1_fo1, rising) and 9.33 % at 0.35 V (five inv_1 fo1 driven by inv_1_fo8,
rising: a's slew 141 µs against the target 16.0 µs).

At the path gates' slew, the lightest pre-driver (inv_1 at fanout 1) reaches the target on every
falling edge, but on the rising edge only at 1.80 V: below it inv_1's own rising edge at fanout 1
is slower than the target, so the light, input-shaped rising edges that the issue measured (a
lightly loaded inv_1 driven by a slow ramp) are not among these rows; the edge family
(samples/edge_shapes.md) measures them at the index's slower slews.

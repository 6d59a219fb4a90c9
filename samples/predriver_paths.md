# Real paths with real pre-drivers at their input, OpenSTA with the rule's libraries against ngspice

Made by `BENCH_OUT=OUT JOBS=2 bash bench/predriver_study.sh` at commit 6e80de3 (this branch before its rebase onto 6645b90; tt, 25 °C;
bench/predriver_study.yaml: inv_1, nand3_2, nor4_1, buf_8 on the 13 × 13 grid at 1.80, 0.90, 0.60
and 0.45 V, characterised with `input_waveform: driver` and the edge chosen by rule over the family
of real drivers, `declared_edge: rule`, whose choices are samples/edge_rule.md; then `wudel paths`,
the path gates alone). The run took 2339 s of ngspice CPU on two workers of a machine shared with
other runs. Each cell is (STA − SPICE) / SPICE for a rising / falling path input, in %: the issue's
40-path table redone with these libraries, 2 paths × 3 fanouts × 4 VDDs × 2 edges = 48 entries per
driver of a (the declared edge's table also times chain_wire4, printed and not gated: 62 entries
with it, two flagged). OpenSTA is given the slew measured at a (rising and falling apart); the
target slew is the path gates' (the geometric mean of the third and fourth index points of the
corner's inv_1). A pre-driver is two like stages of inv_1, each node at the pre-driver's fanout (the
second drives the path's first cell and fanout − 1 more inv_1), only the first on an ideal ramp, the
ramp searched until a's 20–80 % time is the target within 1 %; `*` marks an edge where the
pre-driver's fastest edge (a ramp of 2 % of the target's own) is still slower than the target and is
kept. The gate's pre-driver is the path's own (inv_1 at the path's fanout); the lightest (fanout 1)
and heaviest (fanout 8) are reported beside it. The gate's bound is 10 % (spec: the path bound); the
goal is 5 %.

What it shows: with the rule's edges the tables time these paths fast, and past the bound: 15 of 62
entries over 10 % with the declared edge at a, 16 of 48 with the path's own pre-driver, 14 of 48 with
the lightest, 27 of 48 with the heaviest, the worst −21.7 % (five inv_1 fo4, 0.60 V, rising input,
heaviest pre-driver). The same study with the chain edge declared (at 99ab2ea, before this commit's
rule) had every one of 48 entries per driver within 10 %: worst −6.7 % (declared), +8.1 % (own),
−6.5 % (lightest), −7.5 % (heaviest). Every stage inside a path is timed from tables measured with the declared edge, so the
internal edges matter as much as a's: the rule's family loads each node with gates whose outputs are
open, where in a path the next stage drives a loaded node and the chain edge's receivers each drive
four inv_1; the rule chose shorter tails than the chain's (samples/edge_rule.md), and the tables
came out fast. This run does not separate the load's fanout from the other differences; a declared
edge that real paths agree with needs a family whose members' loads are like a path's (UNMET.md). Five inv_1
fo2 at 0.45 V with the declared edge is flagged (its deck stopped at the time-point limit, three
tries).


### a driven by the library's declared edge

(STA − SPICE) / SPICE for a rising / falling path input, %; `*`: the pre-driver's fastest edge is slower than the target slew (OpenSTA given the slew measured at a)

| path | fanout | 1.80 V | 0.90 V | 0.60 V | 0.45 V |
|---|---|---|---|---|---|
| inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF | 1 | -2.4 / +1.3 | -0.4 / -2.4 | +0.9 / -7.3 | -1.6 / -8.6 |
| inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF | 2 | -4.2 / -2.0 | -2.6 / -4.8 | -1.2 / -9.8 | -3.9 / -10.9 |
| inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF | 4 | -7.8 / -6.7 | -8.1 / -7.8 | -7.7 / -12.4 | -9.8 / -12.8 |
| chain_wire4 | 2 | -4.9 / +3.5 | -8.2 / +4.1 | -9.2 / +1.6 | -10.7 / +3.2 |
| chain_wire4 | 4 | -5.3 / +5.0 | -10.5 / +4.6 | -13.0 / +2.9 | -13.6 / +5.6 |
| five inv_1 | 1 | -4.3 / -3.4 | -3.5 / -2.9 | -2.3 / -2.4 | -4.3 / -4.1 |
| five inv_1 | 2 | -7.6 / -6.9 | -8.5 / -7.0 | -8.3 / -7.4 | flagged / flagged |
| five inv_1 | 4 | -11.6 / -11.1 | -16.3 / -14.0 | -18.7 / -16.7 | -18.7 / -16.8 |

### a driven by the path's own pre-driver (inv_1 at the path's fanout)

(STA − SPICE) / SPICE for a rising / falling path input, %; `*`: the pre-driver's fastest edge is slower than the target slew (OpenSTA given the slew measured at a)

| path | fanout | 1.80 V | 0.90 V | 0.60 V | 0.45 V |
|---|---|---|---|---|---|
| inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF | 1 | -3.4 / +0.7 | -1.7* / -2.7 | -0.4* / -7.6 | -3.1* / -8.9 |
| inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF | 2 | -5.2* / -2.4 | -4.6* / -4.9 | -4.3* / -9.9 | -6.2* / -10.7 |
| inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF | 4 | -9.7* / -6.6* | -11.5* / -7.9* | -12.6* / -12.6* | -13.3* / -12.9* |
| five inv_1 | 1 | -5.6 / -3.3 | -5.2* / -3.2 | -4.1* / -2.3 | -6.3* / -4.1 |
| five inv_1 | 2 | -8.3* / -7.7 | -10.0* / -6.6 | -10.6* / -6.6 | -11.2* / -8.3 |
| five inv_1 | 4 | -12.8* / -11.7* | -17.5* / -14.3* | -20.4* / -16.4* | -20.0* / -16.9* |

### a driven by the lightest pre-driver (inv_1 at fanout 1)

(STA − SPICE) / SPICE for a rising / falling path input, %; `*`: the pre-driver's fastest edge is slower than the target slew (OpenSTA given the slew measured at a)

| path | fanout | 1.80 V | 0.90 V | 0.60 V | 0.45 V |
|---|---|---|---|---|---|
| inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF | 1 | -3.4 / +0.7 | -1.7* / -2.7 | -0.4* / -7.6 | -3.1* / -8.9 |
| inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF | 2 | -5.2 / -2.2 | -3.7* / -5.0 | -2.4* / -10.1 | -5.3* / -10.7 |
| inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF | 4 | -8.5 / -6.4 | -8.8* / -7.9 | -8.6* / -13.0 | -10.8* / -12.9 |
| five inv_1 | 1 | -5.6 / -3.3 | -5.2* / -3.2 | -4.1* / -2.3 | -6.3* / -4.1 |
| five inv_1 | 2 | -8.6 / -6.9 | -9.5* / -7.1 | -9.3* / -7.2 | -10.6* / -8.3 |
| five inv_1 | 4 | -12.2 / -11.1 | -16.7* / -14.0 | -19.1* / -16.6 | -19.3* / -16.8 |

### a driven by the heaviest pre-driver (inv_1 at fanout 8)

(STA − SPICE) / SPICE for a rising / falling path input, %; `*`: the pre-driver's fastest edge is slower than the target slew (OpenSTA given the slew measured at a)

| path | fanout | 1.80 V | 0.90 V | 0.60 V | 0.45 V |
|---|---|---|---|---|---|
| inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF | 1 | -5.2* / -0.2* | -9.8* / -2.9* | -12.1* / -7.6* | -12.4* / -9.1* |
| inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF | 2 | -6.8* / -3.0* | -11.1* / -5.2* | -12.8* / -10.9* | -13.4* / -10.9* |
| inv_1 → nand3_2(A) → nor4_1(A) → buf_8, 20 fF | 4 | -10.0* / -7.0* | -14.5* / -8.1* | -16.0* / -12.7* | -16.6* / -13.1* |
| five inv_1 | 1 | -6.4* / -5.3* | -12.0* / -5.3* | -14.8* / -4.4* | -14.6* / -7.2* |
| five inv_1 | 2 | -8.6* / -8.3* | -14.1* / -8.5* | -16.3* / -8.1* | -16.2* / -10.0* |
| five inv_1 | 4 | -12.6* / -12.0* | -18.8* / -14.7* | -21.7* / -16.6* | -21.5* / -17.3* |

| driver of a | worst | median | over 10 % | over 5 % |
|---|---|---|---|---|
| the library's declared edge | -18.7 % (five inv_1 fo4, 0.45 V, rise input) | 6.8 % | 15 of 62 | 34 of 62 |
| the path's own pre-driver (inv_1 at the path's fanout) | -20.4 % (five inv_1 fo4, 0.60 V, rise input) | 7.7 % | 16 of 48 | 33 of 48 |
| the lightest pre-driver (inv_1 at fanout 1) | -19.3 % (five inv_1 fo4, 0.45 V, rise input) | 7.4 % | 14 of 48 | 34 of 48 |
| the heaviest pre-driver (inv_1 at fanout 8) | -21.7 % (five inv_1 fo4, 0.60 V, rise input) | 11.0 % | 27 of 48 | 44 of 48 |

# Every combinational cell of sky130_fd_sc_hd at tt, 25 °C: 1.80, 0.60 and 0.35 V

Made by `JOBS=3 bash bench/hd_comb.sh out-hd` at 7fbbf5d (16a50a1 with this branch's first change, before its rebase onto 2368755: the decks are 16a50a1's) (configs/hd_comb.yaml: `cells: all_combinational`, the kit's inv_1 7 × 7 index at
1.80 V, scaled by the fanout-of-one delay at 0.60 and 0.35 V; plain netlists, the project's default
driver edges and receiving gates; the shipped comparison with the kit's ramps into capacitors), on a
machine shared with four other runs (load average 15-27 on 8 cores).

**State: a partial run.** It was stopped after 2 of its 16 chunks (bench/hd_comb_chunks.py, 20 cells each, every family's smallest cell first): 40 of the 313 cells characterised at all three corners, then `FINAL_ONLY=1 bash bench/hd_comb.sh out-hd` took those 40 from the cache into one set of libraries and comparisons. The 273 others were proved by logic and not characterised; they, the 32 cells the characteriser does not take and the 6 cells withheld stand on UNMET.md. No `wudel verify` ran on this set: neither the held-out direct runs at 0.60 and 0.35 V, nor the independent check, nor the senses and netlist audit of the written cells. The logic step ran first as `./build/wudel logic --config` on the same 313 cells (listed one by one then, the same as `cells: all_combinational` resolves) at 16a50a1; out-hd/calls.csv also holds 11 decks (21 s of ngspice CPU) of a first `wudel char` on the whole set that was stopped after its floor decks when the run moved to chunks.

## Cells

The kit's shipped tt_025C_1v80 library times 345 cells without state; the characteriser takes 313
(logic proved every one: function from the transistors on every input vector at 1.8 V and 0.35 V, arcs
and senses against the shipped library).

| corner | cells in the merged library | characterised, left out of it | not run |
|---|---|---|---|
| tt_025C_1v80 | 34 | 6 | 273 |
| tt_025C_0v60 | 34 | 6 | 273 |
| tt_025C_0v35 | 33 | 7 | 273 |

Not run (273; taken, proved by logic, not characterised in this run):

a2111o_2, a2111o_4, a2111oi_1, a2111oi_2, a2111oi_4, a211o_2, a211o_4, a211oi_2, a211oi_4, a21bo_2, a21bo_4, a21boi_1, a21boi_2, a21boi_4, a21o_2, a21o_4, a21oi_2, a21oi_4, a221o_2, a221o_4, a221oi_2, a221oi_4, a22o_2, a22o_4, a22oi_2, a22oi_4, a2bb2o_2, a2bb2o_4, a2bb2oi_2, a2bb2oi_4, a311o_2, a311o_4, a311oi_2, a311oi_4, a31o_2, a31o_4, a31oi_2, a31oi_4, a32o_2, a32o_4, a32oi_2, a32oi_4, a41o_2, a41o_4, a41oi_2, a41oi_4, and2_1, and2_2, and2_4, and2b_2, and2b_4, and3_2, and3_4, and3b_2, and3b_4, and4_2, and4_4, and4b_2, and4b_4, and4bb_2, and4bb_4, buf_12, buf_16, buf_2, buf_4, buf_6, buf_8, bufbuf_16, bufinv_16, clkbuf_16, clkbuf_2, clkbuf_4, clkbuf_8, clkdlybuf4s15_2, clkdlybuf4s18_2, clkdlybuf4s25_2, clkdlybuf4s50_2, clkinv_16, clkinv_2, clkinv_4, clkinv_8, clkinvlp_4, dlygate4sd1_1, dlygate4sd2_1, dlygate4sd3_1, dlymetal6s2s_1, dlymetal6s4s_1, dlymetal6s6s_1, fa_1, fa_2, fa_4, fahcin_1, fahcon_1, ha_1, ha_2, ha_4, inv_1, inv_12, inv_16, inv_2, inv_4, inv_6, inv_8, lpflow_inputiso0n_1, lpflow_inputiso0p_1, lpflow_inputiso1n_1, lpflow_inputiso1p_1, lpflow_isobufsrc_1, lpflow_isobufsrc_16, lpflow_isobufsrc_2, lpflow_isobufsrc_4, lpflow_isobufsrc_8, maj3_1, maj3_2, maj3_4, mux2_1, mux2_2, mux2_4, mux2_8, mux2i_1, mux2i_2, mux2i_4, mux4_1, mux4_2, mux4_4, nand2_1, nand2_2, nand2_4, nand2_8, nand2b_1, nand2b_2, nand2b_4, nand3_1, nand3_2, nand3_4, nand3b_1, nand3b_2, nand3b_4, nand4_1, nand4_2, nand4_4, nand4b_1, nand4b_2, nand4b_4, nand4bb_1, nand4bb_2, nand4bb_4, nor2_1, nor2_2, nor2_4, nor2_8, nor2b_1, nor2b_2, nor2b_4, nor3_1, nor3_2, nor3_4, nor3b_1, nor3b_2, nor3b_4, nor4_1, nor4_2, nor4_4, nor4b_1, nor4b_2, nor4b_4, nor4bb_1, nor4bb_2, nor4bb_4, o2111a_1, o2111a_2, o2111a_4, o2111ai_1, o2111ai_2, o2111ai_4, o211a_1, o211a_2, o211a_4, o211ai_1, o211ai_2, o211ai_4, o21a_1, o21a_2, o21a_4, o21ai_0, o21ai_1, o21ai_2, o21ai_4, o21ba_1, o21ba_2, o21ba_4, o21bai_1, o21bai_2, o21bai_4, o221a_1, o221a_2, o221a_4, o221ai_1, o221ai_2, o221ai_4, o22a_1, o22a_2, o22a_4, o22ai_1, o22ai_2, o22ai_4, o2bb2a_1, o2bb2a_2, o2bb2a_4, o2bb2ai_1, o2bb2ai_2, o2bb2ai_4, o311a_1, o311a_2, o311a_4, o311ai_0, o311ai_1, o311ai_2, o311ai_4, o31a_1, o31a_2, o31a_4, o31ai_1, o31ai_2, o31ai_4, o32a_1, o32a_2, o32a_4, o32ai_1, o32ai_2, o32ai_4, o41a_1, o41a_2, o41a_4, o41ai_1, o41ai_2, o41ai_4, or2_0, or2_1, or2_2, or2_4, or2b_1, or2b_2, or2b_4, or3_1, or3_2, or3_4, or3b_1, or3b_2, or3b_4, or4_1, or4_2, or4_4, or4b_1, or4b_2, or4b_4, or4bb_1, or4bb_2, or4bb_4, probe_p_8, probec_p_8, xnor2_1, xnor2_2, xnor2_4, xnor3_1, xnor3_2, xnor3_4, xor2_1, xor2_2, xor2_4, xor3_1, xor3_2, xor3_4.

OpenSTA reads each merged library and Yosys maps a 4-bit adder onto it (yosys/adder4.v; OUT/tools.csv):

| corner | OpenSTA exit | cells read | Warning/Error lines | Yosys exit | cells in the adder's map |
|---|---|---|---|---|---|
| tt_025C_0v35 | 0 | 33 | 0 | 0 | 39 |
| tt_025C_0v60 | 0 | 34 | 0 | 0 | 39 |
| tt_025C_1v80 | 0 | 34 | 0 | 0 | 39 |

## Cells left out

Not taken by the characteriser (32; src/wudel/logic/CellSupport.h, the netlist's reason):

| cell | reason |
|---|---|
| ebufn_1 | output Z is undetermined at A=0 TE_B=1 (a tristate or pass-transistor output) |
| ebufn_2 | output Z is undetermined at A=0 TE_B=1 (a tristate or pass-transistor output) |
| ebufn_4 | output Z is undetermined at A=0 TE_B=1 (a tristate or pass-transistor output) |
| ebufn_8 | output Z is undetermined at A=0 TE_B=1 (a tristate or pass-transistor output) |
| einvn_0 | output Z is undetermined at A=0 TE_B=1 (a tristate or pass-transistor output) |
| einvn_1 | output Z is undetermined at A=0 TE_B=1 (a tristate or pass-transistor output) |
| einvn_2 | output Z is undetermined at A=0 TE_B=1 (a tristate or pass-transistor output) |
| einvn_4 | output Z is undetermined at A=0 TE_B=1 (a tristate or pass-transistor output) |
| einvn_8 | output Z is undetermined at A=0 TE_B=1 (a tristate or pass-transistor output) |
| einvp_1 | output Z is undetermined at A=0 TE=0 (a tristate or pass-transistor output) |
| einvp_2 | output Z is undetermined at A=0 TE=0 (a tristate or pass-transistor output) |
| einvp_4 | output Z is undetermined at A=0 TE=0 (a tristate or pass-transistor output) |
| einvp_8 | output Z is undetermined at A=0 TE=0 (a tristate or pass-transistor output) |
| fah_1 | node a_1008_47# lies on a loop of stages driving each other's gates (a flop, latch or clock gate holds state so) |
| lpflow_clkbufkapwr_1 | output KAPWR is undetermined at A=0 (a tristate or pass-transistor output) |
| lpflow_clkbufkapwr_16 | output KAPWR is undetermined at A=0 (a tristate or pass-transistor output) |
| lpflow_clkbufkapwr_2 | output KAPWR is undetermined at A=0 (a tristate or pass-transistor output) |
| lpflow_clkbufkapwr_4 | output KAPWR is undetermined at A=0 (a tristate or pass-transistor output) |
| lpflow_clkbufkapwr_8 | output KAPWR is undetermined at A=0 (a tristate or pass-transistor output) |
| lpflow_clkinvkapwr_1 | output KAPWR is undetermined at A=0 (a tristate or pass-transistor output) |
| lpflow_clkinvkapwr_16 | output KAPWR is undetermined at A=0 (a tristate or pass-transistor output) |
| lpflow_clkinvkapwr_2 | output KAPWR is undetermined at A=0 (a tristate or pass-transistor output) |
| lpflow_clkinvkapwr_4 | output KAPWR is undetermined at A=0 (a tristate or pass-transistor output) |
| lpflow_clkinvkapwr_8 | output KAPWR is undetermined at A=0 (a tristate or pass-transistor output) |
| lpflow_isobufsrckapwr_16 | output KAPWR is undetermined at A=0 SLEEP=0 (a tristate or pass-transistor output) |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | transistor body on VPWRIN, not on VPB or VNB (a supply of its own, as the lpflow cells have) |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | transistor body on VPWRIN, not on VPB or VNB (a supply of its own, as the lpflow cells have) |
| lpflow_lsbuf_lh_hl_isowell_tap_4 | transistor body on VPWRIN, not on VPB or VNB (a supply of its own, as the lpflow cells have) |
| lpflow_lsbuf_lh_isowell_4 | transistor body on LOWLVPWR, not on VPB or VNB (a supply of its own, as the lpflow cells have) |
| lpflow_lsbuf_lh_isowell_tap_1 | transistor body on LOWLVPWR, not on VPB or VNB (a supply of its own, as the lpflow cells have) |
| lpflow_lsbuf_lh_isowell_tap_2 | transistor body on LOWLVPWR, not on VPB or VNB (a supply of its own, as the lpflow cells have) |
| lpflow_lsbuf_lh_isowell_tap_4 | transistor body on LOWLVPWR, not on VPB or VNB (a supply of its own, as the lpflow cells have) |

Characterised and left out of the written libraries (char/left_out.txt):

| cell | corners | reason |
|---|---|---|
| and2b_1 | tt_025C_0v35, tt_025C_0v60, tt_025C_1v80 | withheld: its shipped-corner median misses the spec's 25 % on plain netlists: cell_fall 31.8 % (A_N->X) |
| and3b_1 | tt_025C_0v35, tt_025C_0v60, tt_025C_1v80 | withheld: its shipped-corner median misses the spec's 25 % on plain netlists: cell_fall 29.0 % (A_N->X) |
| and4b_1 | tt_025C_0v35, tt_025C_0v60, tt_025C_1v80 | withheld: its shipped-corner median misses the spec's 25 % on plain netlists: cell_fall 33.9 % (A_N->X) |
| and4bb_1 | tt_025C_0v35, tt_025C_0v60, tt_025C_1v80 | withheld: its shipped-corner median misses the spec's 25 % on plain netlists: cell_fall 33.1 % (B_N->X) |
| bufbuf_8 | tt_025C_0v35, tt_025C_0v60, tt_025C_1v80 | withheld: its shipped-corner median misses the spec's 25 % on plain netlists: rise_transition 28.3 % (A->X), fall_transition 29.7 % (A->X) |
| bufinv_8 | tt_025C_0v35, tt_025C_0v60, tt_025C_1v80 | withheld: its shipped-corner median misses the spec's 25 % on plain netlists: rise_transition 27.9 % (A->Y), fall_transition 29.5 % (A->Y) |
| clkdlybuf4s50_1 | tt_025C_0v35 | below the functional floor: below functional floor 0.6 V (at 0.35 V: output level 0% of VDD at !A -> X; no gain above 1 from A) |

## The shipped comparison at 1.80 V, per family

Median |ours − kit| / |kit| over each arc's points at the kit's own index (ramp inputs into a
capacitor, as the kit measured), the worst arc of each table, as `char/shipped_compare.csv` holds it and
the gate judges it (the spec's 25 % on plain netlists). Per family: the cell and table with the
largest median, and how many of the family's characterised cells are within the bound.

| family | cells | within 25 % | worst cell | worst table | median | worst arc |
|---|---|---|---|---|---|---|
| a2111o | 1 | 1 | a2111o_1 | rise_transition | 20.88 % | D1->X |
| a2111oi | 1 | 1 | a2111oi_0 | cell_fall | 19.55 % | D1->Y |
| a211o | 1 | 1 | a211o_1 | rise_transition | 21.18 % | B1->X |
| a211oi | 1 | 1 | a211oi_1 | cell_fall | 15.11 % | C1->Y |
| a21bo | 1 | 1 | a21bo_1 | rise_transition | 24.36 % | B1_N->X |
| a21boi | 1 | 1 | a21boi_0 | fall_transition | 16.12 % | B1_N->Y |
| a21o | 1 | 1 | a21o_1 | rise_transition | 21.95 % | A1->X |
| a21oi | 1 | 1 | a21oi_1 | cell_fall | 10.28 % | B1->Y |
| a221o | 1 | 1 | a221o_1 | fall_transition | 21.92 % | A2->X |
| a221oi | 1 | 1 | a221oi_1 | cell_fall | 19.52 % | C1->Y |
| a222oi | 1 | 1 | a222oi_1 | cell_fall | 24.99 % | A2->Y |
| a22o | 1 | 1 | a22o_1 | fall_transition | 20.80 % | B1->X |
| a22oi | 1 | 1 | a22oi_1 | cell_fall | 21.38 % | A2->Y |
| a2bb2o | 1 | 1 | a2bb2o_1 | cell_fall | 20.85 % | A2_N->X |
| a2bb2oi | 1 | 1 | a2bb2oi_1 | cell_rise | 14.59 % | A1_N->Y |
| a311o | 1 | 1 | a311o_1 | fall_transition | 22.86 % | A3->X |
| a311oi | 1 | 1 | a311oi_1 | rise_transition | 15.44 % | A2->Y |
| a31o | 1 | 1 | a31o_1 | cell_fall | 18.87 % | A2->X |
| a31oi | 1 | 1 | a31oi_1 | rise_transition | 12.39 % | A2->Y |
| a32o | 1 | 1 | a32o_1 | cell_fall | 20.00 % | A1->X |
| a32oi | 1 | 1 | a32oi_1 | cell_rise | 12.63 % | A1->Y |
| a41o | 1 | 1 | a41o_1 | cell_fall | 18.72 % | A2->X |
| a41oi | 1 | 1 | a41oi_1 | cell_rise | 17.43 % | A2->Y |
| and2 | 1 | 1 | and2_0 | fall_transition | 19.63 % | B->X |
| and2b | 1 | 0 | and2b_1 | cell_fall | 31.77 % | A_N->X |
| and3 | 1 | 1 | and3_1 | fall_transition | 18.55 % | C->X |
| and3b | 1 | 0 | and3b_1 | cell_fall | 29.03 % | A_N->X |
| and4 | 1 | 1 | and4_1 | fall_transition | 17.34 % | D->X |
| and4b | 1 | 0 | and4b_1 | cell_fall | 33.91 % | A_N->X |
| and4bb | 1 | 0 | and4bb_1 | cell_fall | 33.10 % | B_N->X |
| buf | 1 | 1 | buf_1 | rise_transition | 14.32 % | A->X |
| bufbuf | 1 | 0 | bufbuf_8 | fall_transition | 29.67 % | A->X |
| bufinv | 1 | 0 | bufinv_8 | fall_transition | 29.49 % | A->Y |
| clkbuf | 1 | 1 | clkbuf_1 | rise_transition | 14.23 % | A->X |
| clkdlybuf4s15 | 1 | 1 | clkdlybuf4s15_1 | cell_rise | 23.97 % | A->X |
| clkdlybuf4s18 | 1 | 1 | clkdlybuf4s18_1 | cell_rise | 22.04 % | A->X |
| clkdlybuf4s25 | 1 | 1 | clkdlybuf4s25_1 | cell_rise | 22.00 % | A->X |
| clkdlybuf4s50 | 1 | 1 | clkdlybuf4s50_1 | fall_transition | 17.48 % | A->X |
| clkinv | 1 | 1 | clkinv_1 | cell_fall | 16.11 % | A->Y |
| clkinvlp | 1 | 1 | clkinvlp_2 | cell_fall | 10.60 % | A->Y |

40 families, 40 cells compared; 34 cells within the bound in every table.

## Cost

| step | exit | wall (s) | CPU, wudel and ngspice (s) |
|---|---|---|---|
| logic | 0 | 231 | 168 |
| char_chunk_00 | 0 | 3841 | 3119 |
| char_chunk_01 | 0 | 1611 | 1590 |
| char | 0 | 22 | 44 |
| all | | 5706 | 4921 |

| deck kind | ngspice processes | points | ngspice CPU (s) |
|---|---|---|---|
| driver | 3 | 42 | 19 |
| floor | 47 | 3807 | 56 |
| fo4 | 2 | 6 | 1 |
| logic | 313 | 8856 | 124 |
| nldm | 119 | 29046 | 2784 |
| pin-cap-eff | 122 | 796 | 1810 |
| all | 606 | 42553 | 4795 |

Flagged table points in the final char/tables.csv: 0.

// The proof's four-cell path: nand3_2 -> xor2_1 -> a21oi_2 -> buf_8, each internal net with a
// fanout of three (the next stage plus two inv_1 loads), the output loaded by set_load.
// Side inputs are ports held by set_case_analysis (sta/path_delay.tcl) and by DC sources in SPICE
// (templates/path_chain.sp): b = c = 1, d = 0, e = 1, f = 0, so that y follows a without inversion.
module path4 (a, b, c, d, e, f, y);
  input a, b, c, d, e, f;
  output y;
  wire n1, n2, n3, m1a, m1b, m2a, m2b, m3a, m3b;
  sky130_fd_sc_hd__nand3_2 u1 (.A(a), .B(b), .C(c), .Y(n1));
  sky130_fd_sc_hd__xor2_1  u2 (.A(n1), .B(d), .X(n2));
  sky130_fd_sc_hd__a21oi_2 u3 (.A1(n2), .A2(e), .B1(f), .Y(n3));
  sky130_fd_sc_hd__buf_8   u4 (.A(n3), .X(y));
  sky130_fd_sc_hd__inv_1   l1a (.A(n1), .Y(m1a));
  sky130_fd_sc_hd__inv_1   l1b (.A(n1), .Y(m1b));
  sky130_fd_sc_hd__inv_1   l2a (.A(n2), .Y(m2a));
  sky130_fd_sc_hd__inv_1   l2b (.A(n2), .Y(m2b));
  sky130_fd_sc_hd__inv_1   l3a (.A(n3), .Y(m3a));
  sky130_fd_sc_hd__inv_1   l3b (.A(n3), .Y(m3b));
endmodule

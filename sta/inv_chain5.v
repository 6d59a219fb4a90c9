// The statistical path check's chain: five inv_1 in series, each internal net driving the next
// stage only (fanout of one), the output loaded by set_load. Its transistor-level twin is built by
// src/wudel/verify/PocvCheck.cpp into templates/mc_chain.sp; a rises -> y falls (odd stage count).
module inv_chain5 (a, y);
  input a;
  output y;
  wire n1, n2, n3, n4;
  sky130_fd_sc_hd__inv_1 u1 (.A(a),  .Y(n1));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__inv_1 u4 (.A(n3), .Y(n4));
  sky130_fd_sc_hd__inv_1 u5 (.A(n4), .Y(y));
endmodule

module top(a, y);
  input a; output y; wire n1;
  inv u1 (.A(a), .Y(n1));
  inv u2 (.A(n1), .Y(y));
endmodule

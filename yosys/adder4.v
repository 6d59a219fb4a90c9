// A 4-bit ripple adder: small, combinational, and it needs full adders or xor/nand logic to map.
module adder4 (
  input  [3:0] a,
  input  [3:0] b,
  input        cin,
  output [3:0] sum,
  output       cout
);
  assign {cout, sum} = a + b + cin;
endmodule

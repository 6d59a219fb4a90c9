// An N x N unsigned array multiplier (the structure of ISCAS-85 c6288: an AND array of partial
// products summed by rows of full adders in carry-save form, then a ripple-carry final row).
// Written for WUDEL; tops mult4 and mult16 below. Yosys re-maps the gates onto a library (abc),
// so the cells differ from this structure; the function is what the tests check.
module full_adder(input a, input b, input c, output s, output co);
  assign s = a ^ b ^ c;
  assign co = (a & b) | (c & (a ^ b));
endmodule

module mult_array #(parameter N = 4) (input [N-1:0] a, input [N-1:0] b, output [2*N-1:0] p);
  // pp[i][j] = a[j] & b[i]: row i of partial products, weight 2^(i+j)
  wire [N-1:0] pp [0:N-1];
  // sum[i][j], carry[i][j]: the carry-save state after adding row i (weight 2^(i+j))
  wire [N-1:0] sum [0:N-1];
  wire [N-1:0] carry [0:N-1];
  genvar i, j;
  generate
    for (i = 0; i < N; i = i + 1) begin : row
      for (j = 0; j < N; j = j + 1) begin : col
        assign pp[i][j] = a[j] & b[i];
      end
    end
    // Row 0: the first partial products pass through; no carries yet.
    for (j = 0; j < N; j = j + 1) begin : first
      assign sum[0][j] = pp[0][j];
      assign carry[0][j] = 1'b0;
    end
    // Row i adds pp[i][j] to the previous row's sum shifted down by one and its carry.
    for (i = 1; i < N; i = i + 1) begin : add
      for (j = 0; j < N; j = j + 1) begin : fa
        wire upper = (j == N - 1) ? 1'b0 : sum[i-1][j+1];
        full_adder u(.a(pp[i][j]), .b(upper), .c(carry[i-1][j]), .s(sum[i][j]), .co(carry[i][j]));
      end
    end
    // Low bits: the lowest sum bit of each row.
    for (i = 0; i < N; i = i + 1) begin : low
      assign p[i] = sum[i][0];
    end
  endgenerate
  // High bits: a ripple-carry adder of the last row's sums (shifted) and carries.
  wire [N:0] rc;
  assign rc[0] = 1'b0;
  generate
    for (j = 0; j < N; j = j + 1) begin : last_row
      wire upper = (j == N - 1) ? 1'b0 : sum[N-1][j+1];
      full_adder u(.a(upper), .b(carry[N-1][j]), .c(rc[j]), .s(p[N+j]), .co(rc[j+1]));
    end
  endgenerate
endmodule

module mult4(input [3:0] a, input [3:0] b, output [7:0] p);
  mult_array #(.N(4)) m(.a(a), .b(b), .p(p));
endmodule

module mult16(input [15:0] a, input [15:0] b, output [31:0] p);
  mult_array #(.N(16)) m(.a(a), .b(b), .p(p));
endmodule

// sar_logic_cosim: sar_logic with one input vector and one output vector, for ngspice's
// d_cosim through Verilator (`ngspice vlnggen`, make cosim). vlnggen lists the ports of the
// top module in its own order; with one vector each way the order is only the bit order,
// and d_cosim takes a vector's bits most significant first: the first pin of the instance's
// input list is in_vec[2], the first of its output list is out_vec[23].
//
//   in_vec   [2] clk   [1] rst_n   [0] cmp
//   out_vec  [23] sample   [22:16] dacp_b[7:1]   [15:9] dacn_b[7:1]   [8:1] dout[7:0]   [0] valid
//
// So a deck writes the pins in the natural order:
//   a_logic [clk rst_n cmp] [sample dacp_b7 .. dacp_b1 dacn_b7 .. dacn_b1 dout7 .. dout0 valid] m_sar_logic

module sar_logic_cosim (
    input  logic [2:0]  in_vec,
    output logic [23:0] out_vec
);
  sar_logic u_logic (
      .clk   (in_vec[2]),
      .rst_n (in_vec[1]),
      .cmp   (in_vec[0]),
      .sample(out_vec[23]),
      .dacp_b(out_vec[22:16]),
      .dacn_b(out_vec[15:9]),
      .dout  (out_vec[8:1]),
      .valid (out_vec[0])
  );
endmodule

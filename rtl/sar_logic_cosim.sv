// ---------------------------------------------------------------------------------------------
// sar_logic_cosim.sv: sar_logic as two vectors for d_cosim
// ---------------------------------------------------------------------------------------------
// vlnggen lists the top module's ports in its own order, so one vector each way leaves only the
// bit order, and d_cosim takes a vector's bits most significant first. A deck then writes the
// pins in the natural order:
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

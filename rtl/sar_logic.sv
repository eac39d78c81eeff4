// ---------------------------------------------------------------------------------------------
// sar_logic.sv: SAR control of the 8-bit differential converter
// ---------------------------------------------------------------------------------------------
// Ten states of one 20 MHz clock each, 500 ns a conversion: SAMPLE, B7 .. B0, DONE. Every
// register changes on the falling edge of clk; the comparator evaluates while clk is high, so
// the falling edge that ends state Bk captures bit k.
//
// rst_n is not synchronised: release it while clk is high, away from the flops' recovery and
// removal window at a falling edge. Only reset puts the one-hot state in a legal state.

module sar_logic (
    // clock, reset and comparator
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    // switches and DAC drivers
    output logic       sample,
    output logic [7:1] dacp_b,
    output logic [7:1] dacn_b,
    // result
    output logic [7:0] dout,
    output logic       valid
);

  // ---- state ----------------------------------------------------------------------------------
  // One-hot. st_sample: SAMPLE; st_bit[k]: Bk; valid is the DONE register itself.
  logic       st_sample;
  logic [7:0] st_bit;

  // ---- registers ------------------------------------------------------------------------------
  // Each output changes at one falling edge:
  //   sample   1 in DONE and SAMPLE; falls at the sampling instant, the edge that leaves SAMPLE
  //   valid    1 for exactly DONE (50 ns), rising with the new dout
  //   dout     loaded at the edge that enters DONE and held for 500 ns; read it at valid's
  //            falling edge, 50 ns after it settles and 450 ns before it changes
  //   dacp_b, dacn_b   the DAC pattern below
  //
  // DAC pattern of bit k; _b = 0 puts the plate at vref, the bit "1":
  //
  //                 dacp_b[k]   dacn_b[k]   bit on P, N
  //   trial         0           0           1, 1
  //   decided       b_k         ~b_k        ~b_k, b_k
  //   undecided     1           1           0, 0
  //
  // The SAMPLE pattern, in SAMPLE and DONE, is trial bit 7 on both sides with the rest undecided.
  // b_k is cmp at bit k's decision, so codes are offset binary (b7 = 1 for a positive input) and a
  // decided P register holds b_k itself. Bit 0 has no capacitor: it is the last comparison.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      // Asynchronous reset to SAMPLE, whatever clk does. The input is tracked throughout, and the
      // first falling edge after release is the first sampling instant.
      st_sample <= 1'b1;
      st_bit    <= 8'b0;
      valid     <= 1'b0;
      sample    <= 1'b1;
      dacp_b    <= 7'b0111111;   // SAMPLE pattern: trial bit 7, bits 6..1 undecided
      dacn_b    <= 7'b0111111;
      dout      <= 8'b0;
    end else begin
      // next state
      st_sample <= valid;                  // DONE -> SAMPLE
      st_bit    <= {st_sample, st_bit[7:1]}; // SAMPLE -> B7 -> .. -> B0
      valid     <= st_bit[0];              // B0 -> DONE
      sample    <= st_bit[0] | valid;      // 1 in the next state when that is DONE or SAMPLE

      // Bit 7: decided at the end of B7, back to trial when DONE is entered.
      if (st_bit[7]) begin
        dacp_b[7] <= cmp;
        dacn_b[7] <= ~cmp;
      end else if (st_bit[0]) begin
        dacp_b[7] <= 1'b0;
        dacn_b[7] <= 1'b0;
      end

      // Bits 6..1: trial after bit k+1 is decided, decided at the end of Bk,
      // undecided again (the SAMPLE pattern) when DONE is entered.
      for (int k = 1; k <= 6; k++) begin
        if (st_bit[k]) begin
          dacp_b[k] <= cmp;
          dacn_b[k] <= ~cmp;
        end else if (st_bit[k+1]) begin
          dacp_b[k] <= 1'b0;
          dacn_b[k] <= 1'b0;
        end else if (st_bit[0]) begin
          dacp_b[k] <= 1'b1;
          dacn_b[k] <= 1'b1;
        end
      end

      // Result: bits 7..1 are the decided P registers, bit 0 is this edge's comparison.
      if (st_bit[0]) dout <= {dacp_b, cmp};
    end
  end

endmodule

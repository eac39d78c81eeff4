// sar_logic: synchronous control of the 8-bit differential SAR converter.
//
// Ten states, one 20 MHz clock each (500 ns a conversion): SAMPLE, B7 .. B0, DONE
// (the architecture, Operation). Every register changes on the FALLING edge of clk;
// the comparator evaluates while clk is high and its latched result cmp is valid from
// shortly after the rising edge until the next rising edge, so the falling edge that
// ends state Bk captures bit k.
//
// DAC pattern, per side, bit k = 7..1 (`_b` active low: `_b` = 0 puts that bottom plate
// at vref, the bit "1"):
//   trial bit k        dacp_b[k] = 0,    dacn_b[k] = 0      (1 on both sides)
//   decided bit k      dacp_b[k] = b_k,  dacn_b[k] = ~b_k   (~b_k on P, b_k on N)
//   undecided bit k    dacp_b[k] = 1,    dacn_b[k] = 1      (0 on both sides)
// The SAMPLE pattern (in SAMPLE and DONE) is trial bit 7 on both sides, the others 0.
// A decided P register holds b_k itself, so dout takes bits 7..1 from dacp_b.
//
// Codes are offset binary: cmp = 1 when the top-plate difference P - N is positive,
// b_k = cmp at bit k's decision, so b7 = 1 for a positive differential input.
// Bit 0 has no capacitor: its decision is the last comparison, loaded into dout[0].
//
// Timing of the outputs, all from one falling edge each:
//   - sample is 1 in DONE and SAMPLE (tracking spans both); it falls at the falling edge
//     that leaves SAMPLE (the sampling instant) and rises at the one that enters DONE.
//   - dout loads at the falling edge that enters DONE (the edge that captures bit 0) and
//     then holds for the whole next conversion (500 ns); valid is 1 for exactly the DONE
//     state (50 ns), rising with the new dout. Read dout while valid is 1, e.g. at
//     valid's falling edge: dout is then steady 50 ns before and 450 ns after.
//
// Reset: rst_n = 0 asynchronously sets SAMPLE, sample = 1, the SAMPLE pattern, dout = 0,
// valid = 0, whatever clk does. Release: rst_n is not synchronised; it must rise outside
// the flops' recovery/removal window around a falling clk edge (release it while clk is
// high, e.g. at a rising edge). The first falling edge after release leaves SAMPLE: it is
// the first sampling instant (the input has been tracked throughout reset, as sample = 1).
// The state is one-hot; only reset puts it in a legal state.

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       sample,
    output logic [7:1] dacp_b,
    output logic [7:1] dacn_b,
    output logic [7:0] dout,
    output logic       valid
);

  // One-hot state. st_sample: SAMPLE; st_bit[k]: Bk; valid is the DONE register itself.
  logic       st_sample;
  logic [7:0] st_bit;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st_sample <= 1'b1;
      st_bit    <= 8'b0;
      valid     <= 1'b0;
      sample    <= 1'b1;
      dacp_b    <= 7'b0111111;   // SAMPLE pattern: trial bit 7, bits 6..1 undecided
      dacn_b    <= 7'b0111111;
      dout      <= 8'b0;
    end else begin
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

// ---------------------------------------------------------------------------------------------
// tb_logic.sv: the SAR logic around the converter's real-number model
// ---------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_logic;

  localparam real LSB = 2.4 / 256;

  // ---- converter ------------------------------------------------------------------------------
  logic       clk = 1'b0, rst_n, cmp;            // rst_n falls from x at 0.5 ns
  logic       sample, valid;
  logic [7:1] dacp_b, dacn_b;
  logic [7:0] dout;
  real        vinp = 0.9, vinn = 0.9, vdda = 1.8;

  sar_logic      u_logic (.clk, .rst_n, .cmp, .sample, .dacp_b, .dacn_b, .dout, .valid);
  sar_core_model u_core  (.vinp, .vinn, .vdda, .clk, .sample, .dacp_b, .dacn_b, .cmp);

  always #25 clk = ~clk;

  // ---- checks ---------------------------------------------------------------------------------
  int failures = 0;
  int checks   = 0;
  bit released = 1'b0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL t=%0t %s", $realtime, what);
  endtask

  // no output unknown once reset has been applied
  always @(clk or rst_n) if (released) begin
    checks++;
    if ((^{sample, dacp_b, dacn_b, dout, valid}) === 1'bx)
      fail($sformatf("unknown output %b: sample=%b dacp_b=%b dacn_b=%b dout=%b valid=%b", {sample, dacp_b, dacn_b, dout, valid},
                     sample, dacp_b, dacn_b, dout, valid));
  end

  // differential input at the centre of a code
  task automatic centre(input int code);
    real v;
    v    = (code - 127.5) * LSB;
    vinp = 0.9 + 0.5 * v;
    vinn = 0.9 - 0.5 * v;
  endtask

  // one conversion of the input set now: wait for its result and check it
  task automatic convert(input int code);
    @(posedge valid);
    checks++;
    if (dout !== code[7:0]) fail($sformatf("code %0d read as %0d", code, dout));
  endtask

  // ---- sequence -------------------------------------------------------------------------------
  initial begin
    centre(0);
    #0.5 rst_n = 1'b0;
    #0.1 released = 1'b1;          // reset applied: outputs must be known from here on
    #174.4 rst_n = 1'b1;           // released while clk is high

    // every code, at its centre: each input is set as the previous result appears, so it is
    // tracked through DONE and SAMPLE
    for (int code = 0; code < 256; code++) begin
      centre(code);
      convert(code);
    end

    // reset in bit 4's decision: outputs at their reset values at once
    centre(200);
    @(negedge sample);
    #160 rst_n = 1'b0;
    #0.01;
    checks++;
    if (sample !== 1'b1 || dacp_b !== 7'b0111111 || dacn_b !== 7'b0111111 || dout !== 8'd0 || valid !== 1'b0)
      fail($sformatf("reset in mid-conversion: sample=%b dacp_b=%b dacn_b=%b dout=%0d valid=%b",
                     sample, dacp_b, dacn_b, dout, valid));

    // released at a rising edge; the next conversions are right
    @(posedge clk) #1 rst_n = 1'b1;
    centre(37);
    convert(37);
    centre(128);
    convert(128);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // a bench that stalls is a failure
  initial begin
    #200000;
    $display("FAIL the bench did not finish");
    $display("failures = %0d", failures + 1);
    $finish(0);
  end

endmodule

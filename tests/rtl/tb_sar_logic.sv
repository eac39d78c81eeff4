// ---------------------------------------------------------------------------------------------
// tb_sar_logic.sv: self-checking RTL bench of sar_logic
// ---------------------------------------------------------------------------------------------
// The last line is failures = N; a run that did not complete all its checks counts as failed.

`timescale 1ns / 1ps

module tb_sar_logic;

  localparam real TCLK = 50.0;  // 20 MHz

  logic       clk = 1'b0, rst_n, cmp = 1'b0;   // rst_n falls from x at 0.5 ns
  logic       sample, valid;
  logic [7:1] dacp_b, dacn_b;
  logic [7:0] dout;

  sar_logic dut (.*);

  int failures = 0;
  int checks = 0;

  // clock, falling at 50 n ns
  always #(TCLK / 2) clk = ~clk;

  // ---- ideal input, DAC and comparator --------------------------------------------------------
  // In LSB (vref/256 = LSB/2): vd = vin + (vref/256) * sum_k 2^k * (~dacp_b[k] - ~dacn_b[k]).
  // cmp follows 2 ns after each rising edge and holds until the next.
  real vin = 0.0;      // differential input, LSB
  real vheld = 0.0;    // held at the sampling instant
  int  stuck = -1;     // -1: ideal comparator; 0 or 1: comparator output stuck there

  always @(negedge sample) vheld = vin;

  function automatic real vdiff();
    real v;
    v = vheld;
    for (int k = 1; k <= 7; k++) v += 0.5 * (2.0 ** k) * (real'(!dacp_b[k]) - real'(!dacn_b[k]));
    return v;
  endfunction

  always @(posedge clk) begin
    logic d;
    d = (stuck < 0) ? (vdiff() > 0.0) : stuck[0];
    cmp <= #2 d;
  end

  // ---- reference state counter and checks -----------------------------------------------------
  // Every state's outputs are checked at the rising edge, mid-state.
  // ph: 0 SAMPLE, 1..8 B7..B0, 9 DONE; -1 before the first reset release.
  int         ph = -1;
  logic [7:0] expb;        // decisions so far (bench's own record of cmp)
  logic [7:0] expdout = 8'b0;
  realtime    tneg = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL t=%0t ph=%0d %s: sample=%b valid=%b dacp_b=%b dacn_b=%b dout=%0d", $realtime, ph, what,
             sample, valid, dacp_b, dacn_b, dout);
  endtask

  always @(negedge rst_n) begin
    ph = -1;
    expdout = 8'd0;
  end

  always @(negedge clk) begin
    tneg = $realtime;
    if (rst_n) begin
      if (ph >= 1 && ph <= 8) expb[8-ph] = cmp;     // the edge ending B(8-ph) captures it
      if (ph == 8) expdout = expb;
      ph = (ph < 0) ? 1 : (ph + 1) % 10;            // released in SAMPLE: this edge leaves it
    end
  end

  // expected {dacp_b[k], dacn_b[k]} now
  function automatic logic [1:0] pattern(input int k);
    int j;
    if (ph <= 0 || ph == 9) return (k == 7) ? 2'b00 : 2'b11;   // SAMPLE pattern (and reset)
    j = 8 - ph;                                                // state Bj
    if (k > j) return {expb[k], ~expb[k]};                     // decided
    if (k == j) return 2'b00;                                  // trial
    return 2'b11;                                              // undecided
  endfunction

  always @(posedge clk) begin
    if (rst_n !== 1'bx) begin
      checks++;
      if (sample !== (ph <= 0 || ph == 9)) fail("sample");
      if (valid !== (ph == 9)) fail("valid");
      for (int k = 1; k <= 7; k++)
        if ({dacp_b[k], dacn_b[k]} !== pattern(k)) fail($sformatf("DAC bit %0d", k));
      if (dout !== ((ph < 0) ? 8'd0 : expdout)) fail("dout");
    end
  end

  // Outputs change only within TQ after a falling edge (the RTL: in its time step; a gate-level
  // netlist run with cell delays: within 5 ns) or during reset.
`ifndef TQ
`define TQ 0.0
`endif
  always @(sample or valid or dacp_b or dacn_b or dout)
    if (rst_n === 1'b1 && ($realtime - tneg) > `TQ) fail("output changed away from a falling edge");

  // ---- stimulus -------------------------------------------------------------------------------
  task automatic convert(input real v, input logic [7:0] want, input string what);
    vin = v;
    @(negedge sample);        // sampling instant
    @(negedge valid);         // read dout at valid's falling edge
    checks++;
    if (dout !== want) begin
      failures++;
      $display("FAIL %s: vin = %0.2f LSB gave %0d, expected %0d", what, v, dout, want);
    end
  endtask

  task automatic release_reset();
    @(posedge clk);           // release while clk is high, away from the falling edge
    #1 rst_n = 1'b1;
  endtask

  function automatic real centre(input int c);
    return c - 127.5;
  endfunction

  int good = 0;

  initial begin : run
    #0.5 rst_n = 1'b0;
    #0.5;
    checks++;
    if (!(sample === 1'b1 && valid === 1'b0 && dacp_b === 7'b0111111 && dacn_b === 7'b0111111 && dout === 8'd0))
      fail("reset values");
    #(3 * TCLK);
    release_reset();

    // every code at its centre
    for (int c = 0; c <= 255; c++) begin
      convert(centre(c), c[7:0], $sformatf("code %0d", c));
      good++;
    end

    // Reset in mid-conversion: input of code 200, reset 10 ns after the edge entering B4.
    vin = centre(200);
    @(negedge sample);
    repeat (3) @(negedge clk);
    #10 rst_n = 1'b0;
    #0.5;
    checks++;
    if (!(sample === 1'b1 && valid === 1'b0 && dacp_b === 7'b0111111 && dacn_b === 7'b0111111 && dout === 8'd0))
      fail("asynchronous reset in mid-conversion");
    repeat (3) @(negedge clk);     // reset held across falling edges: outputs must stay
    release_reset();
    convert(centre(93), 8'd93, "first conversion after reset");
    convert(centre(94), 8'd94, "second conversion after reset");

    // comparator stuck high and low
    stuck = 1;
    convert(centre(3), 8'd255, "comparator stuck high");
    stuck = 0;
    convert(centre(250), 8'd0, "comparator stuck low");
    stuck = -1;
    convert(centre(128), 8'd128, "ideal again");

    @(posedge clk);
    #1;
    // 1 + 1 + 256 + 4 + 1 conversions and reset checks, plus one state check a clock.
    if (good != 256 || checks < 263 + 10 * 260) begin
      failures++;
      $display("FAIL incomplete run: %0d conversions of 256, %0d checks", good, checks);
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // watchdog: a hung run fails
  initial begin
    #(300 * 500.0);
    failures++;
    $display("FAIL watchdog: the bench did not finish in 300 conversion times");
    $display("failures = %0d", failures);
    $fatal(1, "watchdog");
  end

endmodule

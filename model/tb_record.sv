// ---------------------------------------------------------------------------------------------
// tb_record.sv: the converter's model on a sine record
// ---------------------------------------------------------------------------------------------
// Timed as the system benches: conversion i samples at the falling edge at 200 ns + i * 500 ns.
`timescale 1ns / 1ps

module tb_record;

  // ---- record settings ------------------------------------------------------------------------
  // volts, Hz and degrees at t = 0; each can be set by its plusarg (+amp= and so on)
  real    amp = 1.2, fin = 437.5e3, phase = 0.0, dc = 0.0, vcm = 0.9;
  real    vdd = 1.8, rip = 0.0, fr = 1.0e6;
  real    step = 8.0;                 // input steps while tracking, ns
  integer n = 32;
  string  out_path = "codes.txt";  // one code a line

  // ---- converter ------------------------------------------------------------------------------
  logic       clk = 1'b0, rst_n = 1'b0, cmp;
  logic       sample, valid;
  logic [7:1] dacp_b, dacn_b;
  logic [7:0] dout;
  real        vinp = 0.9, vinn = 0.9, vdda = 1.8;

  sar_logic       u_logic (.clk, .rst_n, .cmp, .sample, .dacp_b, .dacn_b, .dout, .valid);
  sar_core_model  u_core  (.vinp, .vinn, .vdda, .clk, .sample, .dacp_b, .dacn_b, .cmp);

  // ---- sources --------------------------------------------------------------------------------
  localparam real PI = 3.14159265358979;

  function automatic real input_at(input real t_ns);
    return dc + amp * $sin(2.0 * PI * fin * t_ns * 1e-9 + phase * PI / 180.0);
  endfunction

  task automatic drive();
    real v;
    v    = input_at($realtime);
    vinp = vcm + 0.5 * v;
    vinn = vcm - 0.5 * v;
    vdda = vdd + rip * $sin(2.0 * PI * fr * $realtime * 1e-9);
  endtask

  always #25 clk = ~clk;

  // the supply before every clock edge, the input in steps while the switches track
  always begin
    #24.9;
    if (rip != 0.0) drive();
    #0.1;
  end

  always @(posedge sample) begin
    while (sample) begin
      drive();
      #(step);
    end
    drive();
  end

  // ---- record ---------------------------------------------------------------------------------
  integer fd, done_count = 0;

  always @(posedge valid) begin
    $fdisplay(fd, "%0d", dout);
    done_count = done_count + 1;
    if (done_count == n) begin
      $fclose(fd);
      $finish(0);
    end
  end

  initial begin
    void'($value$plusargs("amp=%f", amp));
    void'($value$plusargs("fin=%f", fin));
    void'($value$plusargs("phase=%f", phase));
    void'($value$plusargs("dc=%f", dc));
    void'($value$plusargs("vcm=%f", vcm));
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("rip=%f", rip));
    void'($value$plusargs("fr=%f", fr));
    void'($value$plusargs("step=%f", step));
    void'($value$plusargs("n=%d", n));
    void'($value$plusargs("out=%s", out_path));
    fd = $fopen(out_path, "w");
    if (fd == 0) $fatal(1, "tb_record: cannot open %s", out_path);
    drive();
    #175 rst_n = 1'b1;
  end

endmodule

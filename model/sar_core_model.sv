// ---------------------------------------------------------------------------------------------
// sar_core_model.sv: real-number model of the analog top
// ---------------------------------------------------------------------------------------------
// Every parameter is read at time 0 from +params=FILE, which model/bench.py writes.
`timescale 1ns / 1ps

module sar_core_model (
    input  real        vinp,
    input  real        vinn,
    input  real        vdda,
    input  logic       clk,
    input  logic       sample,
    input  logic [7:1] dacp_b,
    input  logic [7:1] dacn_b,
    output logic       cmp
);

  // ---- parameters -----------------------------------------------------------------------------
  localparam int LEVELS = 13;     // tracking table, 0.3 .. 1.5 V
  localparam int DRAWS  = 131072;  // draws for 13000 conversions
  // The inputs are piecewise linear between updates; one not updated for HELD ns is a held level
  // (a step), not a slope.
  localparam real HELD  = 20.0;

  real vdd_nom, vref, vrefn;
  real w_p[7:1], w_n[7:1];        // C_k / C_T of each side
  real kdd_p, kdd_n;              // top plate's coupling from vdda
  real lvl[LEVELS];               // tracking table: input level
  real tau_p[LEVELS], tau_n[LEVELS];
  real inj_p[LEVELS], inj_n[LEVELS];  // what the opening switches leave on each plate
  real dly_p[LEVELS], dly_n[LEVELS];  // effective sampling instant after sample's fall, ns
  real t_logic;                   // clk fall to sample's fall in the logic's cells, ns
  real vos, vos_slope;            // comparator offset at vdd_nom, and its slope on vdda
  real t_dec;                     // strobe to cmp, ns
  real tau_dac;                   // bottom plate time constant, ns
  real sigma_nz;                  // decision noise on the top-plate difference
  real sigma_kt_p, sigma_kt_n;    // kT/C of each side

  real nz[DRAWS];                 // unit draws, one a clock
  real kt_p[DRAWS], kt_n[DRAWS];  // unit draws, one a conversion

  // ---- state ----------------------------------------------------------------------------------
  real    top_p, top_n;           // top plates
  real    held_p, held_n;         // top plates at the opening
  real    vdda_held;
  real    in_p_last, in_n_last, t_last;
  real    slope_p, slope_n;       // input slopes over the last step, V/ns
  logic   tracking;
  integer strobe_index, hold_index;

  // Bottom plates. A plate settles on its driver's time constant; it settles within a clock
  // (tau_dac is under 3 ns), so only the last update's steps still move at a strobe:
  // top plate = held + sum_k w_k * (target_k - at_opening_k) - moving * exp(-(t - t_moved) / tau_dac)
  real bp_to[7:1], bn_to[7:1];
  real dac_p, dac_n;              // sum_k w_k * (target_k - at_opening_k)
  real moving_p, moving_n;        // sum of the last update's steps, w_k * (target_k - before_k)
  real t_moved;

  // ---- parameter file -------------------------------------------------------------------------
  // One parameter a line: a name, then its value, or its values for w_p and w_n (bits 7 .. 1) and
  // lvl, tau_p, tau_n, inj_p, inj_n, dly_p and dly_n (the tracking table's levels). Lines that
  // begin with # are comments.
  function automatic void read_params();
    reg [8*16-1:0]  name;
    reg [8*400-1:0] line;
    string          path;
    integer         fd, k, got, seen;
    real            v[13];
    real            a0, a1, a2, a3, a4, a5, a6, a7, a8, a9, a10, a11, a12;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "sar_core_model: no +params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "sar_core_model: cannot open %s", path);
    seen = 0;
    while ($fgets(line, fd)) begin
      got = $sscanf(line, "%s %f %f %f %f %f %f %f %f %f %f %f %f %f", name,
                    a0, a1, a2, a3, a4, a5, a6, a7, a8, a9, a10, a11, a12);
      if (got < 1 || name[8*16-1 -: 8] == "#" || name == "#") continue;
      v = '{a0, a1, a2, a3, a4, a5, a6, a7, a8, a9, a10, a11, a12};
      seen++;
      if (name == "w_p" || name == "w_n") begin
        if (got != 8) $fatal(1, "sar_core_model: %0s needs 7 values", name);
        for (k = 7; k >= 1; k--)
          if (name == "w_p") w_p[k] = v[7-k]; else w_n[k] = v[7-k];
      end else if (name == "lvl" || name == "tau_p" || name == "tau_n" || name == "inj_p" || name == "inj_n" ||
                   name == "dly_p" || name == "dly_n") begin
        if (got != LEVELS + 1) $fatal(1, "sar_core_model: %0s needs %0d values", name, LEVELS);
        for (k = 0; k < LEVELS; k++) begin
          if      (name == "lvl")   lvl[k]   = v[k];
          else if (name == "tau_p") tau_p[k] = v[k];
          else if (name == "tau_n") tau_n[k] = v[k];
          else if (name == "inj_p") inj_p[k] = v[k];
          else if (name == "inj_n") inj_n[k] = v[k];
          else if (name == "dly_p") dly_p[k] = v[k];
          else                      dly_n[k] = v[k];
        end
      end else begin
        if (got != 2) $fatal(1, "sar_core_model: %0s needs one value", name);
        if      (name == "vdd")        vdd_nom    = a0;
        else if (name == "vref")       vref       = a0;
        else if (name == "vrefn")      vrefn      = a0;
        else if (name == "kdd_p")      kdd_p      = a0;
        else if (name == "kdd_n")      kdd_n      = a0;
        else if (name == "t_logic")    t_logic    = a0;
        else if (name == "vos")        vos        = a0;
        else if (name == "vos_slope")  vos_slope  = a0;
        else if (name == "t_dec")      t_dec      = a0;
        else if (name == "tau_dac")    tau_dac    = a0;
        else if (name == "sigma_nz")   sigma_nz   = a0;
        else if (name == "sigma_kt_p") sigma_kt_p = a0;
        else if (name == "sigma_kt_n") sigma_kt_n = a0;
        else $fatal(1, "sar_core_model: unknown parameter %0s", name);
      end
    end
    $fclose(fd);
    if (seen != 22) $fatal(1, "sar_core_model: %0d parameters in %s, not 22", seen, path);
  endfunction

  function automatic void read_draws();
    string  path;
    integer fd, k, got;
    real    a, b;
    for (k = 0; k < DRAWS; k++) begin
      nz[k] = 0.0; kt_p[k] = 0.0; kt_n[k] = 0.0;
    end
    if ($value$plusargs("nz=%s", path)) begin
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "sar_core_model: cannot open %s", path);
      for (k = 0; k < DRAWS && !$feof(fd); k++) begin
        got = $fscanf(fd, "%f\n", a);
        if (got == 1) nz[k] = a;
      end
      $fclose(fd);
    end
    if ($value$plusargs("kt=%s", path)) begin
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "sar_core_model: cannot open %s", path);
      for (k = 0; k < DRAWS && !$feof(fd); k++) begin
        got = $fscanf(fd, "%f %f\n", a, b);
        if (got == 2) begin
          kt_p[k] = a; kt_n[k] = b;
        end
      end
      $fclose(fd);
    end
  endfunction

  // ---- equations ------------------------------------------------------------------------------
  // a table's value at a top-plate level, linear between its evenly spaced levels
  typedef enum {TAU_P, TAU_N, INJ_P, INJ_N, DLY_P, DLY_N} table_name;

  function automatic real entry(input table_name which, input integer k);
    case (which)
      TAU_P:   return tau_p[k];
      TAU_N:   return tau_n[k];
      INJ_P:   return inj_p[k];
      INJ_N:   return inj_n[k];
      DLY_P:   return dly_p[k];
      default: return dly_n[k];
    endcase
  endfunction

  function automatic real table_at(input real v, input table_name which);
    integer k;
    real    f;
    f = (v - lvl[0]) / (lvl[1] - lvl[0]);
    if (f <= 0.0) return entry(which, 0);
    if (f >= LEVELS - 1) return entry(which, LEVELS - 1);
    k = $rtoi(f);
    return entry(which, k) + (f - k) * (entry(which, k + 1) - entry(which, k));
  endfunction

  function automatic real tau_at(input real v, input bit side_n);
    return table_at(v, side_n ? TAU_N : TAU_P);
  endfunction

  // first-order track over h ns of an input ramping from a to b:
  // v(h) = b - tau*s + (v0 - a + tau*s) * exp(-h/tau),  s = (b - a)/h
  function automatic real track(input real v0, input real a, input real b, input real h, input real tau);
    real s;
    if (h <= 0.0) return v0;
    s = (b - a) / h;
    return b - tau * s + (v0 - a + tau * s) * $exp(-h / tau);
  endfunction

  // share of the last update's steps still to come
  function automatic real unsettled();
    real age;
    age = ($realtime - t_moved) / tau_dac;
    return age < 40.0 ? $exp(-age) : 0.0;
  endfunction

  // held top plate plus the charge moved onto it since the opening, and the supply's coupling
  function automatic real top_now(input bit side_n);
    if (side_n) return held_n + dac_n - moving_n * unsettled() + kdd_n * (vdda - vdda_held);
    else        return held_p + dac_p - moving_p * unsettled() + kdd_p * (vdda - vdda_held);
  endfunction

  // ---- start ----------------------------------------------------------------------------------
  initial begin
    read_params();
    read_draws();
    strobe_index = 0;
    hold_index   = 0;
    tracking     = 1'b1;
    cmp          = 1'b0;
    top_p        = vinp;
    top_n        = vinn;
    in_p_last    = vinp;
    in_n_last    = vinn;
    slope_p      = 0.0;
    slope_n      = 0.0;
    t_last       = 0.0;
    for (int k = 1; k <= 7; k++) begin
      bp_to[k] = vrefn;
      bn_to[k] = vrefn;
    end
    dac_p    = 0.0;
    dac_n    = 0.0;
    moving_p = 0.0;
    moving_n = 0.0;
    t_moved  = 0.0;
  end

  // ---- drivers --------------------------------------------------------------------------------
  // `_b` = 0 puts the bottom plate at vref. The logic's bits of one edge arrive as separate
  // events; they are taken together 1 ps later.
  logic dac_due = 1'b0;

  always @(dacp_b or dacn_b) if (!dac_due) begin
    real to;
    dac_due = 1'b1;
    #0.001;
    dac_due  = 1'b0;
    moving_p = 0.0;
    moving_n = 0.0;
    for (int k = 1; k <= 7; k++) begin
      to = dacp_b[k] ? vrefn : vref;
      moving_p += w_p[k] * (to - bp_to[k]);
      bp_to[k] = to;
      to = dacn_b[k] ? vrefn : vref;
      moving_n += w_n[k] * (to - bn_to[k]);
      bn_to[k] = to;
    end
    dac_p += moving_p;
    dac_n += moving_n;
    t_moved = $realtime;
  end

  // ---- tracking -------------------------------------------------------------------------------
  always @(vinp or vinn) begin
    real h;
    h = $realtime - t_last;
    if (h > 0.0) begin
      slope_p = h > HELD ? 0.0 : (vinp - in_p_last) / h;
      slope_n = h > HELD ? 0.0 : (vinn - in_n_last) / h;
    end
    if (tracking) begin
      top_p = track(top_p, in_p_last, vinp, h, tau_at(top_p, 0));
      top_n = track(top_n, in_n_last, vinn, h, tau_at(top_n, 1));
    end
    in_p_last = vinp;
    in_n_last = vinn;
    t_last    = $realtime;
  end

  // switches close as sample rises: tracking starts from the floating plates
  always @(posedge sample) begin
    top_p     = top_now(0);
    top_n     = top_now(1);
    in_p_last = vinp;
    in_n_last = vinn;
    t_last    = $realtime;
    tracking  = 1'b1;
  end

  // The switches open as sample falls. The held plate is the input at the effective instant,
  // t_logic + delay(v) after the clock edge (extrapolated along the input's slope), plus what the
  // opening leaves on it, plus what the track has not yet settled (its distance from the steady
  // lag tau(v) * slope), plus kT/C.
  always @(negedge sample) begin
    real h, vp, vn, settle_p, settle_n;
    if (hold_index >= DRAWS) $fatal(1, "sar_core_model: more conversions than the %0d kT/C draws", DRAWS);
    h  = $realtime - t_last;
    vp = in_p_last + (h > HELD ? 0.0 : slope_p * h);
    vn = in_n_last + (h > HELD ? 0.0 : slope_n * h);
    settle_p = track(top_p, in_p_last, vp, h, tau_at(top_p, 0)) - (vp - tau_at(vp, 0) * slope_p);
    settle_n = track(top_n, in_n_last, vn, h, tau_at(top_n, 1)) - (vn - tau_at(vn, 1) * slope_n);
    held_p = vp + slope_p * (t_logic + table_at(vp, DLY_P)) + table_at(vp, INJ_P) + settle_p
             + sigma_kt_p * kt_p[hold_index];
    held_n = vn + slope_n * (t_logic + table_at(vn, DLY_N)) + table_at(vn, INJ_N) + settle_n
             + sigma_kt_n * kt_n[hold_index];
    vdda_held = vdda;
    dac_p     = moving_p * unsettled();
    dac_n     = moving_n * unsettled();
    hold_index = hold_index + 1;
    tracking   = 1'b0;
  end

  // ---- comparator -----------------------------------------------------------------------------
  // The strobe is gated off while sample is high, and the latch then holds the last decision.
  // One noise draw a clock, injected while the switches are open.
  always @(posedge clk) begin
    real diff, offset;
    bit  decision;
    integer draw;
    draw = strobe_index;
    strobe_index = strobe_index + 1;
    if (draw >= DRAWS) $fatal(1, "sar_core_model: more strobes than the %0d noise draws", DRAWS);
    if (!sample && !tracking) begin
      diff     = top_now(0) - top_now(1) + sigma_nz * nz[draw];
      offset   = vos + vos_slope * (vdda - vdd_nom);
      decision = (diff - offset) > 0.0;
      #(t_dec) cmp = decision;
    end
  end

endmodule

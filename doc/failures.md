# Design failures

Each failure met while designing scarp-telem, with its cause and its fix. Newest at the bottom of
each section.

## Sampling switch, array, drivers (tgate, cdac, dac_driver, decap)

- **tgate leaked 2.6 nA at ss_hot.** Cause: the PMOS at L = 0.35 um, W = 12 um, with vdd at 1.62 V,
  has its gate only 0.12 V above a 1.5 V input when open. Fix: L = 0.4 um, W = 14 um: 1.0 nA (L = 0.5
  met the leakage but gave 2.5 kOhm at ss_cold).
- **The tgate bench lost its leakage figures.** Cause: `alter venb dc=$&vdd` in the control section
  failed silently, as `{vdd}` is a netlist parameter, not a control vector. Fix: separate,
  always-open instances with their own sources.
- **The cdac bench printed nothing usable.** Cause: ngspice's control language has no `sum()`, and
  `"bit$&k""_err"` printed literal quotes. Fix: explicit additions, and `echo -n` then `echo`.
- **A MOS-capacitor sizing deck read 0.19 fF/um^2.** Cause: the gate was wired as the drain (the pin
  order is d g s b). Fix: gate on its own node: 7.95 fF/um^2.

## SAR logic, its bench, cosim and synthesis

- **The RTL bench's ideal comparator gave wrong codes.** Cause: `(!dacp_b[k]) - (!dacn_b[k])`
  wrapped in 1-bit unsigned arithmetic. Fix: `real'` casts.
- **No reset at time 0 in Icarus or Verilator.** Cause: an input that starts low gives no negedge,
  so the asynchronous reset acts only at the first falling clock edge that finds it low. Fix: the
  benches hold rst_n low across falling edges (the system frame from 0 to 175 ns).
- **Reset-to-1 falling-edge registers mapped badly.** Cause: Yosys mapped them to rising-edge dfstp
  cells each behind its own clock inverter (17) plus two lpflow cells. Fix: `dfflegalize -cell
  $_DFF_NN0_ 01` (dfrtn plus an output inverter) and `-dont_use *lpflow* *clkinv*`.
- **clkbufmap inserted nothing, silently.** Cause: cells read from Liberty carry no clkbuf_sink
  attribute. Fix: `setattr -set clkbuf_sink 1` on the flops' CLK_N.
- **vlnggen built a library named `.so`, and exited 0 on failure.** Cause: ngspice took
  `--top-module` as its own option, and named the library from a `*.v` argument that wasn't there.
  Fix: `--` before Verilator's options, rename the library, and make checks that the file exists.
- **OpenSTA 3.1.0 segfaulted** on `get_property` of a path end. Fix: parse `report_checks` text.
- **The transistor-level logic deck took 8 minutes** with a 50 ps step. Fix: 0.5 ns largest step
  (the average current moved by 1 %).

## System benches

- **`.if` in a deck broke the kit's models.** Cause: with `.if` in the netlist, ngspice evaluated
  the kit's model parameters (rrdl, cp1f, ...) before their files' `.param` lines: "Undefined
  parameter". Fix: no `.if`; a deck that wants the aggressor instantiates it itself.
- **The aggressor made the system benches too slow for CI.** Cause: its 512 transistors cost
  66 CPU s per simulated us alone without decoupling (the 1 nH and the 1 pF pad ring at 5 GHz, and
  the step follows the ringing), 17 s/us with the decaps, and the sndr record had not finished
  after 25 CPU minutes. A subcircuit multiplier on the kit cell (one chain, m = 32) fails: ngspice
  passes `m` down to sky130_fd_sc_hd__inv_2, which takes no parameters ("Mismatch: 0 formal but 1
  actual params"). Fix: the 32 identical chains, driven together, are one chain of the kit cell's
  own four transistors with m = 32 each (which the kit's FET subcircuits take) and 32 x 5 fF loads;
  benches/aggressor_check.spice runs both forms side by side and finds the same current and bounce.
  The aggressor also runs only in the benches whose rows name it (sndr, ripple, R2's code 244).
- **Runs stopped with "timestep too small" on die vss at clock edges under the trapezoidal rule**
  (the settle bench at 23.175 us, ss_cold). Fix: gear integration in the system frame, which also
  ran that bench three times faster.
- **dcl stopped at 1.65 us with "timestep too small" on node vss.** Cause: the kT/C sources'
  breakpoints (every 500 ns from 150 ns) fell on the clock's falling edges, and two breakpoints a
  rounding error apart stopped the step control. Fix: the draws change at 162.5 ns + i*500 ns.

* frame: the product top scarp_telem with the specification's test equipment around it (the
* architecture, Bench conditions). Included by every system bench; not product.
*
* The including deck defines:
*   nodes ain_p, ain_n      the bench's ideal input sources (common mode 0.9 V)
*   .param vsup             centre of both bench supplies (the corner's vdd, or moved in for ripple)
*   .param rip_amp          1 MHz ripple amplitude on both bench supplies, in phase (0: none)
*   .param rip_on           the ripple's start, at a rising zero crossing (its peak is 250 ns later)
*   .param sigma_on         1: inject the declared comparator noise and kT/C; 0: none
*   .param t_slow           from this falling clock edge on, the clock's low phase lasts 400 ns
*                           (the settle bench's held steps; other decks put it past their end)
*   the SAR logic: .include logic_cosim.spice (d_cosim, with the logic's supply current), or the
*   synthesised cells (the power bench)
* Timing (20 MHz clock rising at 25 ns + k*50 ns, registers on the falling edge): rst_n is low over
* the falling edges at 50 .. 150 ns (the cosim sees a reset at a falling edge that finds it low) and
* is released at the rising edge at 175 ns, so the switches track from 50 ns. Conversion i samples
* at the falling edge at 200 ns + i*500 ns; its code is in dout while valid is high, 600..650 ns +
* i*500 ns. Decks read code i at 625 ns + i*500 ns, and change a DC input at 601 ns + (i-1)*500 ns.

* Gear integration: with the trapezoidal rule the runs stopped with "timestep too small" on die vss
* at clock edges (doc/failures.md), and gear ran the settle bench 3 times faster.
.options method=gear

.include package.spice
.include aggressor.spice
.include noise_inj.spice
.include ../spice/sar_core.spice

* --- bench supplies, reference, clock, reset -------------------------------------------------
bsupa vdda_b 0 v = {vsup} + {rip_amp} * (time > {rip_on}) * sin(2 * pi * 1meg * (time - {rip_on}))
bsupd vddd_b 0 v = {vsup} + {rip_amp} * (time > {rip_on}) * sin(2 * pi * 1meg * (time - {rip_on}))
xpkg vdda_b vddd_b vdda vddd vss package
* The bench reference: 1.2 V between vref and vrefn, vrefn at bench ground, both at the die.
vrefp vref vrefn {vref}
vrefm vrefn 0 0
* 20 MHz, 50 %, 100 ps edges; after t_slow, 25 ns high and 400 ns low (first rise 400 ns after it).
* The edges start 1.3 ps after the round times (25 ns + k*50 ns): at the round times ngspice stopped
* with "timestep too small" on die vss at a clock edge, every time at the same edge of a given deck
* (doc/failures.md); 1.3 ps moves no figure.
vclkf clkf 0 pulse(0 {vddd} 25.0013n 100p 100p 24.9n 50n)
vclks clks 0 pulse(0 {vddd} {t_slow + 400.0013n} 100p 100p 24.9n 425n)
bclk clk 0 v = time < {t_slow} + 1n ? v(clkf) : v(clks)
vrst rst_n 0 pwl(0 0 175n 0 175.1n {vddd})

* --- product top: analog core, on-die decoupling, SAR logic ------------------------------------
xcore vinp vinn vref vrefn clk sample dacp_b7 dacp_b6 dacp_b5 dacp_b4 dacp_b3 dacp_b2 dacp_b1
+ dacn_b7 dacn_b6 dacn_b5 dacn_b4 dacn_b3 dacn_b2 dacn_b1 cmp vdda vss topp topn sar_core
xdeca vdda vss decap
xdecd vddd vss decap

* --- the aggressor ---------------------------------------------------------------------
* A deck whose row names the aggressor adds `xagg vddd vss aggressor` (benches/aggressor.spice is
* included here); the others leave it out, as the specification's rows name it only for sndr and
* ripple (and the design review for the code-244 record).

* --- seeded noise: kT/C on the inputs, comparator noise on the top plates -----------------------
* kT/C of the sampled charge, one draw per conversion and side: sqrt(kT/C) with C = 5.1 pF a side
* (254 units of about 20 fF and the top-plate parasitic) at 105 C, the hottest corner, for all
* corners (28.5 uV at 27 C, 32 uV at 105 C: 0.004 LSB either way). A draw changes at
* 137.5 ns + i*500 ns, while the switches track, so each sampling instant sees a fresh one (off
* the clock's edges and the comparator noise's steps: coincident breakpoints stopped ngspice with
* 'timestep too small').
.param ktc_sigma = {sigma_on * sqrt(1.380649e-23 * 378.15 / 5.1e-12)}
vktp vinp ain_p dc 0 trrandom(2 500n 137.5n {ktc_sigma} 0)
vktn vinn ain_n dc 0 trrandom(2 500n 137.5n {ktc_sigma} 0)
bwin win 0 v = {sigma_on} * (1 - v(sample) / {vddd})
xnz topp topn win noise_inj

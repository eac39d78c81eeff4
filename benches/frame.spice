* ---------------------------------------------------------------------------------------------
* frame.spice: product top inside the system benches' test equipment
* ---------------------------------------------------------------------------------------------
* The including deck drives ain_p and ain_n, sets vsup, rip_amp, rip_on, sigma_on and t_slow, and
* includes the logic (benches/logic_cosim.spice or spice/sar_logic_cells.spice).

* ---- includes -------------------------------------------------------------------------------
.include package.spice
.include aggressor.spice
.include noise_inj.spice
.include noise_seq.spice
.include dout_code.spice
.include ../spice/scarp_telem.spice

* ---- options --------------------------------------------------------------------------------
* Gear: under the trapezoidal rule the runs stopped with "timestep too small" on die vss at clock
* edges, and gear ran the settle bench three times faster. rshunt: 1 TOhm from every node to
* ground (1 pA a volt, far below the switch's leakage); without it the tt sndr record stopped
* with "timestep too small" at 7.4501 us on the aggressor's head source. KLU: 16 % faster than
* the sparse solver on these decks.
.options method=gear rshunt=1e12 klu
* top plates, for noise and probes
.global top_p top_n

* ---- bench supplies and reference -----------------------------------------------------------
* 1 MHz ripple from rip_on, in phase
bsupa vdda_b 0 v = {vsup} + {rip_amp} * (time > {rip_on}) * sin(2 * pi * 1meg * (time - {rip_on}))
bsupd vddd_b 0 v = {vsup} + {rip_amp} * (time > {rip_on}) * sin(2 * pi * 1meg * (time - {rip_on}))
vrefb vref_b 0 {vref}
xpkg vdda_b vddd_b vref_b 0 vdda vddd vref vrefn vss package

* ---- clock and reset ------------------------------------------------------------------------
* 20 MHz, 50 %, 100 ps edges; after t_slow, 25 ns high and 400 ns low. The edges start 1.3 ps
* after the round times: at the round times ngspice stopped with "timestep too small" on die vss.
* Conversion i samples at the falling edge at 200 ns + i*500 ns; its code is in dout while valid
* is high, 600..650 ns + i*500 ns.
vclkf clkf 0 pulse(0 {vsup} 25.0013n 100p 100p 24.9n 50n)
vclks clks 0 pulse(0 {vsup} {t_slow + 400.0013n} 100p 100p 24.9n 425n)
bclk  clk_b 0 v = time < {t_slow} + 1n ? v(clkf) : v(clks)
rclk  clk_b clk 50
* reset released at 175 ns
vrst  rst_n 0 pwl(0 0 175n 0 175.1n {vsup})
* half the rail, for the decks' threshold measurements
vhalf half 0 {vsup/2}

* ---- noise draws ----------------------------------------------------------------------------
* seeded draws, shared with the model
xseq nz_seq kt_p kt_n noise_seq

* ---- inputs ---------------------------------------------------------------------------------
* kT/C of the sampled charge, one draw per conversion and side: sqrt(kT/C) with C = 5.1 pF a side
* at 105 C, the hottest corner, for all corners (0.004 LSB). A draw changes at 137.5 ns + i*500 ns,
* while the switches track and off the clock's edges (coincident breakpoints stopped ngspice).
.param ktc_sigma = {sigma_on * sqrt(1.380649e-23 * 378.15 / 5.1e-12)}
bktp ain_pk ain_p v = {ktc_sigma} * v(kt_p)
bktn ain_nk ain_n v = {ktc_sigma} * v(kt_n)
* generator's 50 Ohm
rinp ain_pk vinp 50
rinn ain_nk vinn 50

* ---- device under test ----------------------------------------------------------------------
xtop vinp vinn vref vrefn clk rst_n dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid
+ vdda vddd vss scarp_telem

* ---- comparator noise -----------------------------------------------------------------------
* injected while the switches are open
bwin win 0 v = {sigma_on} * (v(xtop.sample) < {vsup/2})
xnz top_p top_n win nz_seq noise_inj

* A deck whose row names the aggressor adds `xagg vddd vss aggressor vhigh={vsup}`.

power: supply and reference power at 2 MS/s, logic as kit cells at transistor level (row power)
* ---------------------------------------------------------------------------------------------
* power.spice: supply and reference power at 2 MS/s
* ---------------------------------------------------------------------------------------------
* The logic is the routed cells at transistor level, so its clock and switching power are
* simulated, not estimated. No aggressor.

* ---- parameters -----------------------------------------------------------------------------
.param vsup = {vdd}
.param rip_amp = 0
.param rip_on = 0
.param sigma_on = 1
.param t_slow = 1

* ---- includes -------------------------------------------------------------------------------
.include frame.spice
.include ../spice/sar_logic_cells.spice

* ---- sources --------------------------------------------------------------------------------
* centres of codes 20, 100, 160 and 240
.func conv(t) {floor(max(t - 101n, 0) / 500n)}
.func pick(i) {i < 0.5 ? 20 : i < 1.5 ? 100 : i < 2.5 ? 160 : 240}
.func centre(c) {(c + 0.5 - 128) * 2.4 / 256}
bvp ain_p 0 v = 0.9 + 0.5 * centre(pick(conv(time)))
bvn ain_n 0 v = 0.9 - 0.5 * centre(pick(conv(time)))

* ---- control --------------------------------------------------------------------------------
.control
tran 0.5n 2.21u
rusage time
* power from the package's 0.1 Ohm drops
let pa = v(vdda_b) * (v(vdda_b) - v(xpkg.pa)) / 0.1
let pd = v(vddd_b) * (v(vddd_b) - v(xpkg.pd)) / 0.1
let pr = -v(vref_b) * i(vrefb)
meas tran vdda_w avg pa from=200n to=2200n
meas tran vddd_w avg pd from=200n to=2200n
meas tran vref_w avg pr from=200n to=2200n
let vdda_uw = vdda_w * 1e6
let vddd_uw = vddd_w * 1e6
let vref_uw = vref_w * 1e6
let total_uw = vdda_uw + vddd_uw + vref_uw
print vdda_uw vddd_uw vref_uw total_uw
* codes
meas tran code0 find v(code) at=625n
meas tran code1 find v(code) at=1125n
meas tran code2 find v(code) at=1625n
meas tran code3 find v(code) at=2125n
.endc
.end

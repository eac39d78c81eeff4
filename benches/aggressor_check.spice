aggressor_check: the system benches' aggressor against 32 chains of kit cells, on the package
* Both forms of benches/aggressor.spice on their own package and damped decaps (no converter),
* 400 ns with the first edge at 5 ns: each's average vddd current and the largest die-vss bounce,
* 100..400 ns, and how far apart they are (current_diff_pct, bounce_diff_pct).
.include package.spice
.include aggressor.spice
va vdda_b 0 {vdd}
vd vddd_b 0 {vdd}
vr vref_b 0 {vref}
xpkg vdda_b vddd_b vref_b 0 vdda vddd vref vrefn vss package
xdca vdda vss decap
xdcd vddd vss decap
xagg vddd vss aggressor vhigh={vdd}
vb vdda_c 0 {vdd}
ve vddd_c 0 {vdd}
vrc vref_c 0 {vref}
xpkc vdda_c vddd_c vref_c 0 vddac vdddc vrefc vrefnc vssc package
xdcac vddac vssc decap
xdcdc vdddc vssc decap
xcells vdddc vssc aggressor_cells vhigh={vdd}
.options method=gear
.control
tran 0.1n 400n
meas tran i_mult avg i(vd) from=100n to=400n
meas tran i_cells avg i(ve) from=100n to=400n
meas tran b_mult max v(vss) from=100n to=400n
meas tran b_cells max v(vssc) from=100n to=400n
let current_diff_pct = 100 * abs(i_mult / i_cells - 1)
let bounce_diff_pct = 100 * abs(b_mult / b_cells - 1)
let i_cells_ua = -i_cells * 1e6
let bounce_cells_mv = b_cells * 1e3
print current_diff_pct bounce_diff_pct i_cells_ua bounce_cells_mv
rusage time
.endc
.end

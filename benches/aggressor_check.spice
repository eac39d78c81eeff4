aggressor_check: the system benches' aggressor against 32 chains of kit cells, on the package
* ---------------------------------------------------------------------------------------------
* aggressor_check.spice: the m = 32 aggressor against kit-cell chains
* ---------------------------------------------------------------------------------------------
* Each form on its own package and damped decaps, no converter.

* ---- includes -------------------------------------------------------------------------------
.include package.spice
.include aggressor.spice

* ---- m = 32 form ----------------------------------------------------------------------------
va vdda_b 0 {vdd}
vd vddd_b 0 {vdd}
vr vref_b 0 {vref}
xpkg vdda_b vddd_b vref_b 0 vdda vddd vref vrefn vss package
xdca vdda vss decap
xdcd vddd vss decap
xagg vddd vss aggressor vhigh={vdd}

* ---- kit-cell form --------------------------------------------------------------------------
vb vdda_c 0 {vdd}
ve vddd_c 0 {vdd}
vrc vref_c 0 {vref}
xpkc vdda_c vddd_c vref_c 0 vddac vdddc vrefc vrefnc vssc package
xdcac vddac vssc decap
xdcdc vdddc vssc decap
xcells vdddc vssc aggressor_cells vhigh={vdd}

* ---- options --------------------------------------------------------------------------------
.options method=gear

* ---- control --------------------------------------------------------------------------------
.control
tran 0.1n 400n
* vddd current and die-vss bounce, 100..400 ns
meas tran i_mult avg i(vd) from=100n to=400n
meas tran i_cells avg i(ve) from=100n to=400n
meas tran b_mult max v(vss) from=100n to=400n
meas tran b_cells max v(vssc) from=100n to=400n
* how far apart the two forms are
let current_diff_pct = 100 * abs(i_mult / i_cells - 1)
let bounce_diff_pct = 100 * abs(b_mult / b_cells - 1)
let i_cells_ua = -i_cells * 1e6
let bounce_cells_mv = b_cells * 1e3
print current_diff_pct bounce_diff_pct i_cells_ua bounce_cells_mv
rusage time
.endc
.end

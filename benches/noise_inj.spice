* ---------------------------------------------------------------------------------------------
* noise_inj.spice: declared comparator noise, coupled onto the top plates
* ---------------------------------------------------------------------------------------------
* Test equipment. A bench cannot put a series source inside the analog top, so the draws nz
* (benches/noise_seq.spice) reach the plates through 1 fF each, half on each in opposite signs,
* scaled by (ct + cc) / cc. win is 1 while the switches are open. The 1 fF counts in the Cp.
.subckt noise_inj topp topn win nz

* ---- parameters -----------------------------------------------------------------------------
* sigma_inj_mv: the comparator bench's S-curve gave 0.52 mV at tt and 0.70 mV at ss_hot, and its
* flicker estimate over one record adds 0.16 mV in quadrature; 0.85 mV covers both within the
* 0.94 mV (0.10 LSB) budget.
.param sigma_inj_mv = 0.85
* ct_ff: top plate a side at tt, 255.35 units of 21.469 fF (ctop bench, extracted array)
.param ct_ff        = 5482
.param cc_ff        = 1
.param drive        = {sigma_inj_mv * 1e-3 * (ct_ff + cc_ff) / cc_ff}

* ---- sources --------------------------------------------------------------------------------
bdp dp0 0 v =  0.5 * v(nz) * v(win) * {drive}
bdn dn0 0 v = -0.5 * v(nz) * v(win) * {drive}

* ---- edge filter ----------------------------------------------------------------------------
* 0.1 ns: an instant step through 1 fF once put bottom plates 1 V outside the reference for one
* time point
rfp dp0 dp 100
cfp dp  0  1p
rfn dn0 dn 100
cfn dn  0  1p

* ---- coupling -------------------------------------------------------------------------------
ccp dp topp {cc_ff * 1e-15}
ccn dn topn {cc_ff * 1e-15}
.ends noise_inj

ctop: the top plate's total capacitance in unit capacitors (design review R1)
* ---------------------------------------------------------------------------------------------
* ctop.spice: C_T of the analog top's top plate, in Cu
* ---------------------------------------------------------------------------------------------

* ---- supplies and levels --------------------------------------------------------------------
* conversion state: switches open, comparator in reset
vdd1 vdda  0     {vdd}
vss1 vss   0     0
vr   vref  vrefn {vref}
vrn  vrefn 0     0
vclk clk   0     0
vsmp sample 0    0
vip  vinp  0     0.9
vin  vinn  0     0.9
* DAC inputs, SAMPLE pattern
vdp  dp    0     0
vdn  dn    0     {vdd}

* ---- analog top -----------------------------------------------------------------------------
* top plates, sar_core's own nets
.global top_p top_n
xcore vinp vinn vref vrefn clk sample dp dn dn dn dn dn dn dp dn dn dn dn dn dn cmp vdda vss sar_core
* DC level through 1 TOhm, too large to matter at 1 MHz
rbp  top_p tp_dc 1e12
rbn  top_n tp_dc 1e12
vtp  tp_dc 0     0.9
itop 0     top_p dc 0 ac 1

.include ../spice/sar_core.spice

* ---- reference array ------------------------------------------------------------------------
* Each bottom plate on a 0 V source: Cu = (sum of the bits) / 254, the unit as the DAC's steps see
* it (with the drawn array, the MIM and the top-plate sheet over its own plate).
vat  ta  0 dc 0.9 ac 1
vb7  b7  0 0
vb6  b6  0 0
vb5  b5  0 0
vb4  b4  0 0
vb3  b3  0 0
vb2  b2  0 0
vb1  b1  0 0
xarr ta 0 b7 b6 b5 b4 b3 b2 b1 0 0 0 0 0 0 0 0 cdac

* ---- control --------------------------------------------------------------------------------
.control
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
* ct_cu = C_top / Cu
let ctop = imag(1 / v(top_p)) / w
let cbits = abs(imag(i(vb7) + i(vb6) + i(vb5) + i(vb4) + i(vb3) + i(vb2) + i(vb1))) / w
let cu = cbits / 254
let ct_cu = ctop / cu
let cp_cu = ct_cu - 254
let cu_ff = cu * 1e15
let ctop_ff = ctop * 1e15
print ct_cu cp_cu cu_ff ctop_ff
rusage time
.endc
.end

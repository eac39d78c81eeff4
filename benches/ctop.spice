ctop: the top plate's total capacitance in unit capacitors (design review R1)
* ---------------------------------------------------------------------------------------------
* ctop.spice: C_T of the analog top's top plate, in Cu
* ---------------------------------------------------------------------------------------------
* AC at 1 MHz into top_p of sar_core in its conversion state: switches open (sample low),
* comparator in reset (clk low), bottom plates on their drivers. Cu comes from a second array
* whose bottom plates each sit on a 0 V source: a bit's source current is its capacitance to the
* driven top plate, so Cu = (sum of the bits) / 254, the unit as the DAC's steps see it (with the
* drawn array, the MIM plus its top-plate sheet over its own plate). ct_cu = C_top / Cu.

* ---- supplies and levels --------------------------------------------------------------------
vdd1 vdda  0     {vdd}
vss1 vss   0     0
vr   vref  vrefn {vref}
vrn  vrefn 0     0
vclk clk   0     0
vsmp sample 0    0
vip  vinp  0     0.9
vin  vinn  0     0.9
* DAC inputs in the SAMPLE pattern: bit 7 at vref on both sides
vdp  dp    0     0
vdn  dn    0     {vdd}

* ---- analog top -----------------------------------------------------------------------------
* the top plates are sar_core's nets top_p and top_n
.global top_p top_n
xcore vinp vinn vref vrefn clk sample dp dn dn dn dn dn dn dp dn dn dn dn dn dn cmp vdda vss sar_core
* top plates' DC level, through a resistor too large to matter at 1 MHz
rbp  top_p tp_dc 1e12
rbn  top_n tp_dc 1e12
vtp  tp_dc 0     0.9
itop 0     top_p dc 0 ac 1

.include ../spice/sar_core.spice

* ---- reference array ------------------------------------------------------------------------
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

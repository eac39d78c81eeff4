ctop: the top plate's total capacitance against the array's, at tt (design review R1)
* The range covers +-1.2 V only while C_T = 254 Cu + Cp <= 256 Cu (the architecture, Operation).
* AC at 1 MHz into topp of the analog top (sar_core), in its conversion state: switches open
* (sample low), comparator in reset (clk low), bottom plates driven by their drivers. The same
* into the array alone (a second cdac, bottom plates on ac ground) gives 254 Cu. Prints ct_cu
* (= 254 * C_top / C_array, the top plate in units of Cu), cp_cu (the parasitic in Cu), cu_ff.
* The P side; the N side is its mirror.
vdd1 vdda 0 {vdd}
vss1 vss 0 0
vr vref vrefn {vref}
vrn vrefn 0 0
vclk clk 0 0
vsmp sample 0 0
vip vinp 0 0.9
vin vinn 0 0.9
vdp dp 0 {vddd}
vdn dn 0 0
* the top plates are sar_core's nets top_p and top_n
.global top_p top_n
xcore vinp vinn vref vrefn clk sample dp dn dn dn dn dn dn dp dn dn dn dn dn dn cmp vdda vss sar_core
* the top plates' DC level (0.9 V, as sampled) through a resistor too large to matter at 1 MHz
rbp top_p tp_dc 1e12
rbn top_n tp_dc 1e12
vtp tp_dc 0 0.9
itop 0 top_p dc 0 ac 1
xarr ta tb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrefn cdac
rbb tb 0 1e12
rba ta 0 1e12
ita 0 ta dc 0 ac 1
.include ../spice/sar_core.spice
.control
ac lin 1 1meg 1meg
let ctop = imag(1 / v(top_p)) / (2 * pi * 1e6)
let carr = imag(1 / v(ta)) / (2 * pi * 1e6)
let ct_cu = 254 * ctop / carr
let cp_cu = ct_cu - 254
let cu_ff = carr / 254 * 1e15
let ctop_ff = ctop * 1e15
print ct_cu cp_cu cu_ff ctop_ff
rusage time
.endc
.end

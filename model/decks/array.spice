model array: bit weights, top-plate capacitance and supply coupling of sar_core
* ---------------------------------------------------------------------------------------------
* array.spice: the DAC's weights as the top plates see them
* ---------------------------------------------------------------------------------------------
* model/bench.py adds the header, the cells and sar_core.

* ---- supplies and levels --------------------------------------------------------------------
* conversion state: switches open, comparator in reset
vdd1 vdda   0     dc {vdd} ac 0
vss1 vss    0     0
vr   vref   0     dc {vref} ac 0
vrn  vrefn  0     0
vclk clk    0     0
vsmp sample 0     0
vip  vinp   0     0.9
vin  vinn   0     0.9

* ---- DAC inputs: every plate at vrefn until the control section moves one -------------------
vp7 dp7 0 {vdd}
vp6 dp6 0 {vdd}
vp5 dp5 0 {vdd}
vp4 dp4 0 {vdd}
vp3 dp3 0 {vdd}
vp2 dp2 0 {vdd}
vp1 dp1 0 {vdd}

* ---- device under test ----------------------------------------------------------------------
.global top_p top_n
xcore vinp vinn vref vrefn clk sample dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp7 dp6 dp5 dp4 dp3 dp2 dp1 cmp
+ vdda vss sar_core

* ---- top plates: DC level and test currents -------------------------------------------------
* floating at 0.9 V through 1 TOhm
rbp  top_p tp_dc 1e12
rbn  top_n tp_dc 1e12
vtp  tp_dc 0     0.9
itp  0     top_p dc 0 ac 0
itn  0     top_n dc 0 ac 0

* ---- control --------------------------------------------------------------------------------
.csparam vhigh = {vdd}
.control
set noaskquit
let w = 2 * pi * 1e6
echo "# name value" > array.txt

* bit weights: vref alone at AC, only bit k's plates on vref, gives C_k / C_T
alter vr acmag = 1
foreach bit 7 6 5 4 3 2 1
  alter vp$bit dc = 0
  ac lin 1 1meg 1meg
  let wp = real(v(top_p))
  let wn = real(v(top_n))
  echo "w_p$bit $&wp" >> array.txt
  echo "w_n$bit $&wn" >> array.txt
  alter vp$bit dc = $&vhigh
  destroy all
end
alter vr acmag = 0

* supply coupling
alter vdd1 acmag = 1
ac lin 1 1meg 1meg
let kp = real(v(top_p))
let kn = real(v(top_n))
echo "kdd_p $&kp" >> array.txt
echo "kdd_n $&kn" >> array.txt
alter vdd1 acmag = 0
destroy all

* top-plate capacitance
alter itp acmag = 1
ac lin 1 1meg 1meg
let ctp = imag(1 / v(top_p)) / w
echo "ct_p $&ctp" >> array.txt
alter itp acmag = 0
destroy all
alter itn acmag = 1
ac lin 1 1meg 1meg
let ctn = imag(1 / v(top_n)) / w
echo "ct_n $&ctn" >> array.txt
rusage time
.endc

logic_cells: the synthesised SAR logic at transistor level, 2 conversions against an ideal comparator
* ---------------------------------------------------------------------------------------------
* logic_cells.spice: the logic's kit cells in an ideal loop
* ---------------------------------------------------------------------------------------------
* The runner supplies the kit's cell netlists.

* ---- includes -------------------------------------------------------------------------------
.include ../spice/sar_logic_cells.spice

* ---- parameters -----------------------------------------------------------------------------
.param vsup = {vddd}
.param lsb = {2.4/256}

* ---- sources --------------------------------------------------------------------------------
* supply and reference
vvddd vddd 0 {vddd}
vvref vref 0 {vref}
* 20 MHz clock, rising at 0
vclk clk 0 pulse(0 {vddd} 0 100p 100p 24.9n 50n)
* low from 0: the cells' reset is a level, so the flops start known
vrst rst_n 0 pwl(0 0 110n 0 110.1n {vddd})

* centres of codes 85 and 170, alternate bits, so every DAC register moves
vind vind 0 pwl(0 {(85-127.5)*lsb} 325n {(85-127.5)*lsb} 326n {(170-127.5)*lsb})
binp inp 0 v = 0.9 + v(vind)/2
binn inn 0 v = 0.9 - v(vind)/2

* ---- ideal analog parts ---------------------------------------------------------------------
* sampling switch onto 1 pF
.model m_track sw vt={vddd/2} vh=0 ron=100 roff=1e12
strackp inp hp sample 0 m_track
strackn inn hn sample 0 m_track
chp hp 0 1p
chn hn 0 1p

* DAC, C_T = 256 Cu
btopp topp 0 v = v(hp) + v(vref)/256 * (128*(v(dacp_b7)<v(vddd)/2) + 64*(v(dacp_b6)<v(vddd)/2)
+ + 32*(v(dacp_b5)<v(vddd)/2) + 16*(v(dacp_b4)<v(vddd)/2) + 8*(v(dacp_b3)<v(vddd)/2)
+ + 4*(v(dacp_b2)<v(vddd)/2) + 2*(v(dacp_b1)<v(vddd)/2) - 128)
btopn topn 0 v = v(hn) + v(vref)/256 * (128*(v(dacn_b7)<v(vddd)/2) + 64*(v(dacn_b6)<v(vddd)/2)
+ + 32*(v(dacn_b5)<v(vddd)/2) + 16*(v(dacn_b4)<v(vddd)/2) + 8*(v(dacn_b3)<v(vddd)/2)
+ + 4*(v(dacn_b2)<v(vddd)/2) + 2*(v(dacn_b1)<v(vddd)/2) - 128)

* comparator, master-slave
bdec dec 0 v = (v(topp) > v(topn)) ? v(vddd) : 0
.model m_clkhi sw vt={vddd/2} vh=0 ron=100 roff=1e12
.model m_clklo sw vt={-vddd/2} vh=0 ron=100 roff=1e12
smaster dec cm 0 clk m_clklo
ccm cm 0 10f
ebuf cmb 0 cm 0 1
sslave cmb cmps clk 0 m_clkhi
ccmp cmps 0 10f
* cmp through a 100 ps edge: an ideal step would put the full swing on the D pins in zero time
ecmp cmpr 0 cmps 0 1
rcmp cmpr cmp 1k
ccmpf cmp 0 100f

* ---- device under test ----------------------------------------------------------------------
xlogic clk rst_n cmp sample dacp_b7 dacp_b6 dacp_b5 dacp_b4 dacp_b3 dacp_b2 dacp_b1
+ dacn_b7 dacn_b6 dacn_b5 dacn_b4 dacn_b3 dacn_b2 dacn_b1
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid vddd 0 sar_logic
* DAC outputs: a driver input and its wire
cl_p7 dacp_b7 0 10f
cl_p6 dacp_b6 0 10f
cl_p5 dacp_b5 0 10f
cl_p4 dacp_b4 0 10f
cl_p3 dacp_b3 0 10f
cl_p2 dacp_b2 0 10f
cl_p1 dacp_b1 0 10f
cl_n7 dacn_b7 0 10f
cl_n6 dacn_b6 0 10f
cl_n5 dacn_b5 0 10f
cl_n4 dacn_b4 0 10f
cl_n3 dacn_b3 0 10f
cl_n2 dacn_b2 0 10f
cl_n1 dacn_b1 0 10f
* other outputs
cl_s sample 0 5f
cl_v valid 0 5f
cl_d7 dout7 0 5f
cl_d6 dout6 0 5f
cl_d5 dout5 0 5f
cl_d4 dout4 0 5f
cl_d3 dout3 0 5f
cl_d2 dout2 0 5f
cl_d1 dout1 0 5f
cl_d0 dout0 0 5f

* ---- measurements ---------------------------------------------------------------------------
* dout as a number, and valid over vddd
.include dout_code.spice
bvn vn 0 v = v(valid)/v(vddd)

* ---- control --------------------------------------------------------------------------------
.control
save code vn sample i(vvddd)
* Largest step 0.5 ns (edges are breakpoints or timestep-controlled): at tt it gave the same codes
* and i_vddd_ua within 1 % of a 50 ps step, in 80 s instead of 8 minutes.
tran 0.5n 1.2u
* each code at valid's falling edge
compose expect values 85 170
let nfail = 0
let n = 0
while n < 2
  let fallno = n + 1
  * A failed meas keeps its old value and prints no line: a code that could not be read stays
  * at -1 and counts as a failure.
  let code$&n = -1
  meas tran code$&n find v(code) when v(vn)=0.5 fall=$&fallno
  let c = code$&n
  if abs(c - expect[n]) > 0.01
    let nfail = nfail + 1
  end
  let n = n + 1
end
meas tran t_sample0 when v(sample)=0.9 fall=1
* logic supply current
let i_avg = 1
meas tran i_avg avg i(vvddd) from=125n to=1125n
if i_avg > 0
  echo i_vddd_ua could not be measured
  let nfail = nfail + 1
else
  let i_vddd_ua = -i_avg * 1e6
  echo i_vddd_ua = $&i_vddd_ua
end
echo failures = $&nfail
.endc
.end

cosim_smoke: sar_logic in d_cosim (Verilator) with an ideal sampled input, DAC and comparator
* ---------------------------------------------------------------------------------------------
* cosim_smoke.spice: the logic in d_cosim around ideal analog parts
* ---------------------------------------------------------------------------------------------
* The logic library comes from `make cosim`.

* ---- parameters -----------------------------------------------------------------------------
.param vsup = {vddd}
.param lsb = {2.4/256}

* ---- sources --------------------------------------------------------------------------------
* supply and reference
vvddd vddd 0 {vddd}
vvref vref 0 {vref}
* 20 MHz clock, rising at 0
vclk clk 0 pulse(0 {vddd} 0 100p 100p 24.9n 50n)
* Verilator sees no event from an input that starts low, so rst_n stays low over two falling edges;
* released at 110 ns, while clk is high.
vrst rst_n 0 pwl(0 0 110n 0 110.1n {vddd})

* centres of codes 0 1 37 127 128 200 254 255, each set in the previous conversion
vind vind 0 pwl(0 {(0-127.5)*lsb}
+ 325n {(0-127.5)*lsb}    326n {(1-127.5)*lsb}
+ 825n {(1-127.5)*lsb}    826n {(37-127.5)*lsb}
+ 1325n {(37-127.5)*lsb}  1326n {(127-127.5)*lsb}
+ 1825n {(127-127.5)*lsb} 1826n {(128-127.5)*lsb}
+ 2325n {(128-127.5)*lsb} 2326n {(200-127.5)*lsb}
+ 2825n {(200-127.5)*lsb} 2826n {(254-127.5)*lsb}
+ 3325n {(254-127.5)*lsb} 3326n {(255-127.5)*lsb})
* each side about 0.9 V
binp inp 0 v = 0.9 + v(vind)/2
binn inn 0 v = 0.9 - v(vind)/2

* ---- ideal sampling switch onto 1 pF --------------------------------------------------------
* 0.1 ns against at least 50 ns of tracking; open, 1e12 ohm holds for seconds
.model m_track sw vt={vddd/2} vh=0 ron=100 roff=1e12
strackp inp hp sample 0 m_track
strackn inn hn sample 0 m_track
chp hp 0 1p
chn hn 0 1p

* ---- ideal DAC, C_T = 256 Cu ----------------------------------------------------------------
* bit k is 1 while its _b is low
btopp topp 0 v = v(hp) + v(vref)/256 * (128*(v(dacp_b7)<v(vddd)/2) + 64*(v(dacp_b6)<v(vddd)/2)
+ + 32*(v(dacp_b5)<v(vddd)/2) + 16*(v(dacp_b4)<v(vddd)/2) + 8*(v(dacp_b3)<v(vddd)/2)
+ + 4*(v(dacp_b2)<v(vddd)/2) + 2*(v(dacp_b1)<v(vddd)/2) - 128)
btopn topn 0 v = v(hn) + v(vref)/256 * (128*(v(dacn_b7)<v(vddd)/2) + 64*(v(dacn_b6)<v(vddd)/2)
+ + 32*(v(dacn_b5)<v(vddd)/2) + 16*(v(dacn_b4)<v(vddd)/2) + 8*(v(dacn_b3)<v(vddd)/2)
+ + 4*(v(dacn_b2)<v(vddd)/2) + 2*(v(dacn_b1)<v(vddd)/2) - 128)

* ---- ideal comparator -----------------------------------------------------------------------
* master-slave, deciding at the rising edge
bdec dec 0 v = (v(topp) > v(topn)) ? v(vddd) : 0
.model m_clkhi sw vt={vddd/2} vh=0 ron=100 roff=1e12
.model m_clklo sw vt={-vddd/2} vh=0 ron=100 roff=1e12
smaster dec cm 0 clk m_clklo
ccm cm 0 10f
ebuf cmb 0 cm 0 1
sslave cmb cmp clk 0 m_clkhi
ccmp cmp 0 10f

* ---- device under test: the logic in d_cosim ------------------------------------------------
* input bridge at the cells' 50 % point; 1 ps, the least delay
.model m_to_logic adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)
a_to_logic [clk rst_n cmp] [d_clk d_rst_n d_cmp] m_to_logic

* Pin lists most significant bit first (rtl/sar_logic_cosim.sv). delay 0.745 ns: OpenSTA gives the
* routed logic's clk->output as 0.79 to 0.93 ns at tt, 0.86 ns in the middle, less half the output
* bridge's 0.23 ns ramp.
.model m_sar_logic d_cosim(simulation="$ROOT/build/cosim/sar_logic_cosim.so" delay=0.745n)
a_logic [d_clk d_rst_n d_cmp]
+ [d_sample d_dacp_b7 d_dacp_b6 d_dacp_b5 d_dacp_b4 d_dacp_b3 d_dacp_b2 d_dacp_b1
+  d_dacn_b7 d_dacn_b6 d_dacn_b5 d_dacn_b4 d_dacn_b3 d_dacn_b2 d_dacn_b1
+  d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_valid] m_sar_logic

* output bridge: a 0.23 ns ramp's 20-80 % is the output flop's 0.14 ns at tt
.model m_from_logic dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.23n t_fall=0.23n)
a_from_logic [d_sample d_dacp_b7 d_dacp_b6 d_dacp_b5 d_dacp_b4 d_dacp_b3 d_dacp_b2 d_dacp_b1
+  d_dacn_b7 d_dacn_b6 d_dacn_b5 d_dacn_b4 d_dacn_b3 d_dacn_b2 d_dacn_b1
+  d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_valid]
+ [sample dacp_b7 dacp_b6 dacp_b5 dacp_b4 dacp_b3 dacp_b2 dacp_b1
+  dacn_b7 dacn_b6 dacn_b5 dacn_b4 dacn_b3 dacn_b2 dacn_b1
+  dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid] m_from_logic

* ---- measurements ---------------------------------------------------------------------------
* dout as a number, and valid over vddd
.include dout_code.spice
bvn vn 0 v = v(valid)/v(vddd)

* ---- control --------------------------------------------------------------------------------
.control
save code vn sample
tran 50p 4.2u
* each code at valid's falling edge
compose expect values 0 1 37 127 128 200 254 255
let nfail = 0
let n = 0
while n < 8
  let fallno = n + 1
  * A failed meas keeps its old value and prints no line: start each code from -1, which no
  * code equals, so a conversion that could not be read counts as a failure.
  let code$&n = -1
  meas tran code$&n find v(code) when v(vn)=0.5 fall=$&fallno
  let c = code$&n
  if abs(c - expect[n]) > 0.01
    let nfail = nfail + 1
  end
  let n = n + 1
end
* first sampling instant
meas tran t_sample0 when v(sample)=0.9 fall=1
echo failures = $&nfail
rusage time
.endc
.end

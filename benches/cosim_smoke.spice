cosim_smoke: sar_logic in d_cosim (Verilator) with an ideal sampled input, DAC and comparator
* Converts 8 inputs, each at the centre of its code, and prints code0 .. code7 and failures.
* The logic is rtl/sar_logic.sv through its wrapper rtl/sar_logic_cosim.sv, built by `make cosim`.
* Everything else is ideal and behavioural: it checks the logic, its wrapper and its bridges.
*
* Timing (20 MHz, 100 ps edges): clk rises at 0 and falls at 25 ns + 50 ns k. rst_n is low over
* two falling edges (Verilator sees no event from an input that starts low, so the reset acts at
* the first falling edge that finds rst_n low) and is released at 110 ns, while clk is high.
* Conversion n samples at the falling edge 125 ns + 500 ns n (sample falls), is in DONE from
* 525 ns + 500 ns n (valid high, 50 ns) and is read at valid's falling edge.

* --- Supplies and stimulus ---------------------------------------------------------
.param vsup = {vddd}
.param lsb = {2.4/256}
vvddd vddd 0 {vddd}
vvref vref 0 {vref}
vclk clk 0 pulse(0 {vddd} 0 100p 100p 24.9n 50n)
vrst rst_n 0 pwl(0 0 110n 0 110.1n {vddd})

* Differential input (volts), at the centre (c - 127.5) LSB of the codes 0 1 37 127 128 200 254 255;
* each value changes at 325 ns + 500 ns n, inside the conversion before it is tracked again.
vind vind 0 pwl(0 {(0-127.5)*lsb}
+ 325n {(0-127.5)*lsb}    326n {(1-127.5)*lsb}
+ 825n {(1-127.5)*lsb}    826n {(37-127.5)*lsb}
+ 1325n {(37-127.5)*lsb}  1326n {(127-127.5)*lsb}
+ 1825n {(127-127.5)*lsb} 1826n {(128-127.5)*lsb}
+ 2325n {(128-127.5)*lsb} 2326n {(200-127.5)*lsb}
+ 2825n {(200-127.5)*lsb} 2826n {(254-127.5)*lsb}
+ 3325n {(254-127.5)*lsb} 3326n {(255-127.5)*lsb})
* Each side at 0.9 V common mode, half the difference each.
binp inp 0 v = 0.9 + v(vind)/2
binn inn 0 v = 0.9 - v(vind)/2

* --- Ideal sampling: a switch closed while sample is high onto 1 pF -----------------
* 100 ohm x 1 pF = 0.1 ns against >= 50 ns of tracking; 1e12 ohm open holds for seconds.
.model m_track sw vt={vddd/2} vh=0 ron=100 roff=1e12
strackp inp hp sample 0 m_track
strackn inn hn sample 0 m_track
chp hp 0 1p
chn hn 0 1p

* --- Ideal DAC: top-plate sampling, C_T = 256 Cu, binary weights ---------------------
* Bit k on a side is 1 when its _b input is low: its bottom plate is then at vref. Each top plate
* is its held input plus vref/256 * (sum of 2^k bits now - sum at sampling); the SAMPLE pattern has
* bit 7 alone at 1 on both sides.
btopp topp 0 v = v(hp) + v(vref)/256 * (128*(v(dacp_b7)<v(vddd)/2) + 64*(v(dacp_b6)<v(vddd)/2)
+ + 32*(v(dacp_b5)<v(vddd)/2) + 16*(v(dacp_b4)<v(vddd)/2) + 8*(v(dacp_b3)<v(vddd)/2)
+ + 4*(v(dacp_b2)<v(vddd)/2) + 2*(v(dacp_b1)<v(vddd)/2) - 128)
btopn topn 0 v = v(hn) + v(vref)/256 * (128*(v(dacn_b7)<v(vddd)/2) + 64*(v(dacn_b6)<v(vddd)/2)
+ + 32*(v(dacn_b5)<v(vddd)/2) + 16*(v(dacn_b4)<v(vddd)/2) + 8*(v(dacn_b3)<v(vddd)/2)
+ + 4*(v(dacn_b2)<v(vddd)/2) + 2*(v(dacn_b1)<v(vddd)/2) - 128)

* --- Ideal comparator: decides at the rising edge, holds until the next -------------
* dec is the sign of topp - topn at vddd levels; a master switch tracks it while clk is low and
* holds from the rising edge; a slave switch passes the held value while clk is high and holds it
* while clk is low. So cmp is the decision of the last rising edge, valid from 1 ps after it.
bdec dec 0 v = (v(topp) > v(topn)) ? v(vddd) : 0
.model m_clkhi sw vt={vddd/2} vh=0 ron=100 roff=1e12
.model m_clklo sw vt={-vddd/2} vh=0 ron=100 roff=1e12
smaster dec cm 0 clk m_clklo
ccm cm 0 10f
ebuf cmb 0 cm 0 1
sslave cmb cmp clk 0 m_clkhi
ccmp cmp 0 10f

* --- The logic in d_cosim --------------------------------------------------------------
* Input bridge: clk, rst_n and cmp (volts, on the logic's rail vddd) to digital. One threshold at
* vddd/2 (in_low = in_high): the Liberty times the cells from their inputs' 50 % point, so the
* crossing is the event. Delay 1 ps, the least the bridge takes: the cells' own input delay is
* inside the clk->Q below.
.model m_to_logic adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)
a_to_logic [clk rst_n cmp] [d_clk d_rst_n d_cmp] m_to_logic

* The logic. d_cosim's input list is in_vec[2:0] of rtl/sar_logic_cosim.sv, most significant
* first: clk, rst_n, cmp. Its output list is out_vec[23:0], most significant first: sample,
* dacp_b7 .. dacp_b1, dacn_b7 .. dacn_b1, dout7 .. dout0, valid.
* delay: the output's 50 % point must fall at the routed logic's clk->output time. OpenSTA on the
* flow's routed netlist and parasitics (Liberty tt_025C_1v80, the clock tree and 10 fF a DAC output
* included) gives 0.79 to 0.93 ns after clk's 50 % point, 0.86 ns in the middle; the output bridge
* below reaches 50 % half its 0.23 ns ramp later: 0.86 - 0.115 = 0.745 ns.
.model m_sar_logic d_cosim(simulation="$ROOT/build/cosim/sar_logic_cosim.so" delay=0.745n)
a_logic [d_clk d_rst_n d_cmp]
+ [d_sample d_dacp_b7 d_dacp_b6 d_dacp_b5 d_dacp_b4 d_dacp_b3 d_dacp_b2 d_dacp_b1
+  d_dacn_b7 d_dacn_b6 d_dacn_b5 d_dacn_b4 d_dacn_b3 d_dacn_b2 d_dacn_b1
+  d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_valid] m_sar_logic

* Output bridge: digital to volts on the logic's rail, 0 and vddd. t_rise = t_fall = 0.23 ns: the
* output flop's 20-80 % transition at tt is 0.14 ns with 10 fF (OpenSTA, as above), and a linear
* ramp's 20-80 % is 0.6 of its length. An undefined output sits at vddd/2.
.model m_from_logic dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.23n t_fall=0.23n)
a_from_logic [d_sample d_dacp_b7 d_dacp_b6 d_dacp_b5 d_dacp_b4 d_dacp_b3 d_dacp_b2 d_dacp_b1
+  d_dacn_b7 d_dacn_b6 d_dacn_b5 d_dacn_b4 d_dacn_b3 d_dacn_b2 d_dacn_b1
+  d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_valid]
+ [sample dacp_b7 dacp_b6 dacp_b5 dacp_b4 dacp_b3 dacp_b2 dacp_b1
+  dacn_b7 dacn_b6 dacn_b5 dacn_b4 dacn_b3 dacn_b2 dacn_b1
+  dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid] m_from_logic

* --- Reading the codes -----------------------------------------------------------------
* code: dout as a number; vn: valid over vddd, read at its falling edge.
.include dout_code.spice
bvn vn 0 v = v(valid)/v(vddd)

.control
save code vn sample
tran 50p 4.2u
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
* The first sampling instant: sample's falling edge, expected at 125.05 ns + 0.86 ns.
meas tran t_sample0 when v(sample)=0.9 fall=1
echo failures = $&nfail
rusage time
.endc
.end

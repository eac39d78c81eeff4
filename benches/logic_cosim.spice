* ---------------------------------------------------------------------------------------------
* logic_cosim.spice: d_cosim stand-in for the SAR logic
* ---------------------------------------------------------------------------------------------
* Test equipment with the cells' ports (`make cosim`). The rail is the including deck's vsup.
.subckt sar_logic clk rst_n cmp sample dacp_b7 dacp_b6 dacp_b5 dacp_b4 dacp_b3 dacp_b2 dacp_b1
+ dacn_b7 dacn_b6 dacn_b5 dacn_b4 dacn_b3 dacn_b2 dacn_b1
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid vpwr vgnd

* ---- input bridge ---------------------------------------------------------------------------
* threshold at the cells' 50 % point; 1 ps, the least delay
.model m_to_logic adc_bridge(in_low={vsup/2} in_high={vsup/2} rise_delay=1p fall_delay=1p)
a_to_logic [clk rst_n cmp] [d_clk d_rst_n d_cmp] m_to_logic

* ---- logic ----------------------------------------------------------------------------------
* delay 0.745 ns: the routed logic's clk->output at tt (OpenSTA, 0.79 to 0.93 ns, 0.86 ns in the
* middle) less half of the output bridge's 0.23 ns ramp
.model m_sar_logic d_cosim(simulation="$ROOT/build/cosim/sar_logic_cosim.so" delay=0.745n)
a_logic [d_clk d_rst_n d_cmp]
+ [d_sample d_dacp_b7 d_dacp_b6 d_dacp_b5 d_dacp_b4 d_dacp_b3 d_dacp_b2 d_dacp_b1
+  d_dacn_b7 d_dacn_b6 d_dacn_b5 d_dacn_b4 d_dacn_b3 d_dacn_b2 d_dacn_b1
+  d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_valid] m_sar_logic

* ---- output bridge --------------------------------------------------------------------------
* 0.23 ns ramps: the output flop's 0.14 ns 20-80 % at tt into 10 fF.
.model m_from_logic dac_bridge(out_low=0 out_high={vsup} out_undef={vsup/2} t_rise=0.23n t_fall=0.23n)
a_from_logic [d_sample d_dacp_b7 d_dacp_b6 d_dacp_b5 d_dacp_b4 d_dacp_b3 d_dacp_b2 d_dacp_b1
+  d_dacn_b7 d_dacn_b6 d_dacn_b5 d_dacn_b4 d_dacn_b3 d_dacn_b2 d_dacn_b1
+  d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_valid]
+ [sample dacp_b7 dacp_b6 dacp_b5 dacp_b4 dacp_b3 dacp_b2 dacp_b1
+  dacn_b7 dacn_b6 dacn_b5 dacn_b4 dacn_b3 dacn_b2 dacn_b1
+  dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid] m_from_logic

* ---- supply current -------------------------------------------------------------------------
* A 0.4 ns triangle after each falling edge, where the registers switch. 16.9 uA is the routed
* cells' vddd current at tt in the power bench (30.4 uW at 1.8 V).
.param i_logic_avg = 16.9u
.param q_logic     = {i_logic_avg * 50n}
ilogic vpwr vgnd pulse(0 {2 * q_logic / 0.4n} 50.6n 0.2n 0.2n 0 50n)
.ends sar_logic

* logic_cosim: the SAR logic (rtl/sar_logic.sv through rtl/sar_logic_cosim.sv, `make cosim`) in
* ngspice's d_cosim, with its bridges, as the system benches run it. The bridge and delay lines
* and their reasons are those of benches/cosim_smoke.spice, which checks them with ideal parts.
* Nodes: in clk rst_n cmp; out sample dacp_b7..1 dacn_b7..1 dout7..0 valid (volts, 0 / {vddd}),
* and code, dout as a number 0..255.

* Input bridge: one threshold at vddd/2 (the cells' 50 % point); 1 ps, the least the bridge takes.
.model m_to_logic adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)
a_to_logic [clk rst_n cmp] [d_clk d_rst_n d_cmp] m_to_logic
* The logic: in_vec = clk rst_n cmp, out_vec = sample dacp_b7..1 dacn_b7..1 dout7..0 valid, most
* significant first. delay 0.525 ns: the synthesised logic's clk->output at tt (OpenSTA, 0.64 ns at
* the 50 % point) less half of the output bridge's 0.23 ns ramp.
.model m_sar_logic d_cosim(simulation="$ROOT/build/cosim/sar_logic_cosim.so" delay=0.525n)
a_logic [d_clk d_rst_n d_cmp]
+ [d_sample d_dacp_b7 d_dacp_b6 d_dacp_b5 d_dacp_b4 d_dacp_b3 d_dacp_b2 d_dacp_b1
+  d_dacn_b7 d_dacn_b6 d_dacn_b5 d_dacn_b4 d_dacn_b3 d_dacn_b2 d_dacn_b1
+  d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_valid] m_sar_logic
* Output bridge: 0 / vddd, 0.23 ns ramps (the output flop's 0.14 ns 20-80 % at tt with 10 fF).
.model m_from_logic dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.23n t_fall=0.23n)
a_from_logic [d_sample d_dacp_b7 d_dacp_b6 d_dacp_b5 d_dacp_b4 d_dacp_b3 d_dacp_b2 d_dacp_b1
+  d_dacn_b7 d_dacn_b6 d_dacn_b5 d_dacn_b4 d_dacn_b3 d_dacn_b2 d_dacn_b1
+  d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_valid]
+ [sample dacp_b7 dacp_b6 dacp_b5 dacp_b4 dacp_b3 dacp_b2 dacp_b1
+  dacn_b7 dacn_b6 dacn_b5 dacn_b4 dacn_b3 dacn_b2 dacn_b1
+  dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid] m_from_logic
* dout as a number, for the decks' read-out
.include dout_code.spice
* The logic's own supply current on die vddd, which the bridges don't draw.
.include logic_load.spice

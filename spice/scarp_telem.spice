* ---------------------------------------------------------------------------------------------
* scarp_telem.spice: product top, analog core with decoupling and logic
* ---------------------------------------------------------------------------------------------
* sar_logic is not defined here: the power bench includes the routed cells
* (spice/sar_logic_cells.spice), the other benches the d_cosim stand-in benches/logic_cosim.spice.
.include sar_core.spice

.subckt scarp_telem vinp vinn vref vrefn clk rst_n
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid vdda vddd vss

* ---- analog core and decoupling -------------------------------------------------------------
xcore vinp vinn vref vrefn clk sample dacp_b7 dacp_b6 dacp_b5 dacp_b4 dacp_b3 dacp_b2 dacp_b1
+ dacn_b7 dacn_b6 dacn_b5 dacn_b4 dacn_b3 dacn_b2 dacn_b1 cmp vdda vss sar_core
xdeca vdda vss decap
xdecd vddd vss decap

* ---- SAR logic ------------------------------------------------------------------------------
xlogic clk rst_n cmp sample dacp_b7 dacp_b6 dacp_b5 dacp_b4 dacp_b3 dacp_b2 dacp_b1
+ dacn_b7 dacn_b6 dacn_b5 dacn_b4 dacn_b3 dacn_b2 dacn_b1
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid vddd vss sar_logic

* ---- estimated wire loads: 100 um of met2 a net, 0.078 fF/um --------------------------------
* logic to analog core
cwcmp cmp     vss 7.8f
cwsmp sample  vss 7.8f
cwp7  dacp_b7 vss 7.8f
cwp6  dacp_b6 vss 7.8f
cwp5  dacp_b5 vss 7.8f
cwp4  dacp_b4 vss 7.8f
cwp3  dacp_b3 vss 7.8f
cwp2  dacp_b2 vss 7.8f
cwp1  dacp_b1 vss 7.8f
cwn7  dacn_b7 vss 7.8f
cwn6  dacn_b6 vss 7.8f
cwn5  dacn_b5 vss 7.8f
cwn4  dacn_b4 vss 7.8f
cwn3  dacn_b3 vss 7.8f
cwn2  dacn_b2 vss 7.8f
cwn1  dacn_b1 vss 7.8f
* outputs to the block's edge
cwd7  dout7   vss 7.8f
cwd6  dout6   vss 7.8f
cwd5  dout5   vss 7.8f
cwd4  dout4   vss 7.8f
cwd3  dout3   vss 7.8f
cwd2  dout2   vss 7.8f
cwd1  dout1   vss 7.8f
cwd0  dout0   vss 7.8f
cwval valid   vss 7.8f
.ends scarp_telem

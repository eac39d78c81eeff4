model instant: the sampling instant after the clock edge, with the SAR logic driving sample
* ---------------------------------------------------------------------------------------------
* instant.spice: clock edge to the switches' opening
* ---------------------------------------------------------------------------------------------
* The logic is the d_cosim stand-in, with the system benches' bridge delays.

* ---- parameters -----------------------------------------------------------------------------
.param vsup = {vdd}

* ---- supplies and levels --------------------------------------------------------------------
vdd1 vdda  0 {vdd}
vss1 vss   0 0
vr   vref  0 {vref}
vrn  vrefn 0 0
vclkb clk_b 0 pulse(0 {vdd} 25.0013n 100p 100p 24.9n 50n)
rclk  clk_b clk 50
* released at 175 ns: the falling edge at 200 ns leaves SAMPLE
vrst  rst_n 0 pwl(0 0 175n 0 175.1n {vdd})
vip  vinp  0 0.9
vin  vinn  0 0.9

* ---- device under test ----------------------------------------------------------------------
xcore vinp vinn vref vrefn clk sample dp7 dp6 dp5 dp4 dp3 dp2 dp1 dn7 dn6 dn5 dn4 dn3 dn2 dn1 cmp
+ vdda vss sar_core
xlogic clk rst_n cmp sample dp7 dp6 dp5 dp4 dp3 dp2 dp1 dn7 dn6 dn5 dn4 dn3 dn2 dn1
+ d7 d6 d5 d4 d3 d2 d1 d0 valid vdda vss sar_logic

* ---- control --------------------------------------------------------------------------------
.csparam vhalf = {vdd / 2}
.control
set noaskquit
save v(clk) v(xcore.en)
tran 0.1n 260n 0 0.1n
* t_open: clk to en at half rail, as the sndr bench measures it
meas tran t_clk_fall when v(clk)=$&vhalf fall=4
meas tran t_en_fall when v(xcore.en)=$&vhalf fall=1 td=190n
let t_open = (t_en_fall - t_clk_fall) * 1e9
echo "t_open $&t_open" > instant.txt
rusage time
.endc

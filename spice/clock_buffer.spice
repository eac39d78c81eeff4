* Clock buffer on vdda: the comparator strobe and the sampling tgates' gate pair.
* strobe follows clk (the bench's 20 MHz clock, vdda levels) through two inverters: the comparator
* evaluates while clk is high. en/en_b come from sample (SAR logic output at vddd levels, 1 = track):
* en = sample through two inverters, en_b = sample through three; en_b lags en by one small
* inverter (cb_s2 stage), so at the sampling instant the nfets open first and the pfets later: 45 ps at
* tt, 60 ps at ss_hot into 30 fF (cmp_offset bench).
* vddd and vdda are the same corner value (both rails ripple in phase), so sample drives a vdda
* inverter without a level shifter.
* Loads assumed until the tgate and layout give figures: strobe ~10 fF (the strongarm's tail gate and
* four reset pfet gates), en and en_b ~30 fF each (two lvt tgates of a few um each, plus wiring).
.subckt clock_buffer clk sample strobe en en_b vdd vss
* strobe chain: fan-out ~3 per stage into ~10 fF
xs1p cb_c1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first inverter: small input load on the bench clock; p/n = 2 for equal edges
xs1n cb_c1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xs1p
xs2p strobe cb_c1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives ~10 fF strobe load at fan-out ~3 (tens of ps edges at tt)
xs2n strobe cb_c1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xs2p
* sample chain
xe1p cb_s1 sample vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives xe2 and xe3 (9 um of gate, ~12 fF): fan-out ~3
xe1n cb_s1 sample vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xe1p
xe2p cb_s2 cb_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the en_b stage (6 um of gate) at fan-out 2, so en_b lags en by one fast stage
xe2n cb_s2 cb_s1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xe2p
xe3p en cb_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives ~30 fF (assumed) at fan-out ~3
xe3n en cb_s1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xe3p; its fall opens the nfet switches (sampling instant)
xe4p en_b cb_s2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xe3p: en and en_b see the same ~30 fF
xe4n en_b cb_s2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xe4p
.ends clock_buffer

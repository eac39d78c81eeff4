* ---------------------------------------------------------------------------------------------
* strongarm.spice: StrongARM latch comparator, NMOS pair at 0.9 V
* ---------------------------------------------------------------------------------------------
* Outputs active low, both high in reset (clk low).
* outp, above the inp device, falls first when v(inp) > v(inn). With outp on sr_latch s_b and outn
* on r_b, cmp = 1 exactly when v(inp) > v(inn).

* ---- devices --------------------------------------------------------------------------------
* The figures beside the devices come from the comparator bench (S-curve noise, delay, input
* capacitance), from the cmp_offset bench (with sr_latch and clock_buffer) and from 60 mismatch
* samples of
* this cell's offset at tt (scratch bisection), as noted.
.subckt strongarm inp inn clk outp outn vdd vss
xmt  tail clk vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail, weak on purpose: ~40 uA during integration at tt (triode, tail node ~0.09 V), which sets the pair at gm/ID 10 and a ~0.5 ns integration: noise 0.52 mV (tt), 0.70 mV (ss_hot) against 0.94 mV
xm1  xp   inp tail vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.65 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ input pair: gm/ID 10 at 20 uA (tt, integration); WL = 1.82 um2 for the offset: the kit's 3.356 mV*um Vt mismatch with its geometry factor (1.18 here) gives 4.2 mV for the pair, 4.6 mV with the latch (60 samples), budget 5 mV; gate 9.8 fF integrating, 3.9 fF in reset
xm2  xn   inn tail vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.65 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xm1
xm3  outp outn xp vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ latch nfet: WL = 1.5 um2, its Vt mismatch (4.7 mV a pair) reaches the input divided by the integration gain; at 2 x 0.3 um the latch added about 3 mV to the offset sigma (in quadrature), at 3 x 0.5 about 2
xm4  outn outp xn vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xm3
xm5  outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch pfet: conducts only once the outputs have fallen a Vtp, so its mismatch is divided by a large gain (setting the pfets' mismatch to zero moved the offset sigma by under 1 % over 40 samples); W for regeneration (about 0.16 ns time constant at tt)
xm6  outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xm5
xm7  outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset: ~6 kOhm into a few fF, ~50 ps; 0.42 um left 0.17 mV of memory of the last decision after a 1 ns reset, 0.84 um leaves 6 uV after 0.7 ns (the product resets for 25 ns)
xm8  outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xm7
xm9  xp   clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xm7, on the pair's drain
xm10 xn   clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xm9
.ends strongarm

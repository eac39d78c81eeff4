* StrongARM latch comparator (first cut, sky130A 1.8 V devices)
* Reset (clk low): the four pfet switches pull outp, outn, xp, xn to vdd; the tail is off.
* Evaluate (clk high): the tail pulls the input pair's sources down; xp and xn discharge at rates set
* by v(inp) and v(inn), then the cross-coupled pair regenerates.
* Polarity: outp is the output above the inp device. When v(inp) > v(inn), xp and then outp fall
* first: outp goes low and outn stays high. Both outputs are active low and both are high in reset.
* Wire-up (project convention): outp -> sr_latch s_b, outn -> sr_latch r_b, so q (cmp) = 1 exactly
* when v(inp) > v(inn).
.subckt strongarm inp inn clk outp outn vdd vss
xmt  tail clk vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail: TBD
xm1  xp   inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.75 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair: TBD
xm2  xn   inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.75 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair: TBD
xm3  outp outn xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch n: TBD
xm4  outn outp xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch n: TBD
xm5  outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch p: TBD
xm6  outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch p: TBD
xm7  outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset
xm8  outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset
xm9  xp   clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset
xm10 xn   clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset
.ends strongarm

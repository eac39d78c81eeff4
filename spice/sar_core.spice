* sar_core: the analog top of scarp-telem (the architecture, Blocks and ports). Not a leaf cell:
* signoff supplies the leaves, and the benches .include this level.
*
* Ports: the architecture's, plus topp and topn, the two top plates, brought out as the benches'
* access points (probes, and the coupling of the injected comparator noise; nothing drives them in
* the product).
*
* Signal path: vinp/vinn -> tgate -> top plates (cdac) -> strongarm -> sr_latch -> cmp.
* The bottom plates are driven from vref/vrefn by dac_driver, whose inputs are the logic's
* dacp_b/dacn_b (active low: 0 puts a plate at vref). clock_buffer makes the comparator's strobe from
* clk and the tgates' gate pair from the logic's sample, on vdda.
* Polarity: strongarm outp falls when v(topp) > v(topn); outp -> s_b sets q, so cmp = 1 then.
.subckt sar_core vinp vinn vref vrefn clk sample
+ dacp_b7 dacp_b6 dacp_b5 dacp_b4 dacp_b3 dacp_b2 dacp_b1
+ dacn_b7 dacn_b6 dacn_b5 dacn_b4 dacn_b3 dacn_b2 dacn_b1
+ cmp vdda vss topp topn
xclk  clk sample strobe en en_b vdda vss clock_buffer
xtgp  vinp topp en en_b vdda vss tgate
xtgn  vinn topn en en_b vdda vss tgate
xdac  topp topn bp7 bp6 bp5 bp4 bp3 bp2 bp1 bn7 bn6 bn5 bn4 bn3 bn2 bn1 vrefn cdac
xdrvp dacp_b7 dacp_b6 dacp_b5 dacp_b4 dacp_b3 dacp_b2 dacp_b1 bp7 bp6 bp5 bp4 bp3 bp2 bp1 vref vrefn dac_driver
xdrvn dacn_b7 dacn_b6 dacn_b5 dacn_b4 dacn_b3 dacn_b2 dacn_b1 bn7 bn6 bn5 bn4 bn3 bn2 bn1 vref vrefn dac_driver
xcmp  topp topn strobe outp outn vdda vss strongarm
xsr   outp outn cmp cmp_b vdda vss sr_latch
.ends sar_core

* ---------------------------------------------------------------------------------------------
* sar_core.spice: analog top of scarp-telem
* ---------------------------------------------------------------------------------------------
* Not a leaf cell: signoff supplies the leaves, and spice/scarp_telem.spice includes this level.
* strongarm outp falls when v(top_p) > v(top_n) and sets the latch, so cmp = 1 then.
* Benches reach the top plates, nets top_p and top_n, with `.global top_p top_n`; the names are
* unique to this cell, so no subcircuit port takes them.
.subckt sar_core vinp vinn vref vrefn clk sample
+ dacp_b7 dacp_b6 dacp_b5 dacp_b4 dacp_b3 dacp_b2 dacp_b1
+ dacn_b7 dacn_b6 dacn_b5 dacn_b4 dacn_b3 dacn_b2 dacn_b1
+ cmp vdda vss

* ---- blocks ---------------------------------------------------------------------------------
xclk  clk sample strobe en en_b vdda vss clock_buffer
xtgp  vinp top_p en en_b vdda vss tgate
xtgn  vinn top_n en en_b vdda vss tgate
xdac  top_p top_n bp7 bp6 bp5 bp4 bp3 bp2 bp1 bn7 bn6 bn5 bn4 bn3 bn2 bn1 vrefn cdac
xdrvp dacp_b7 dacp_b6 dacp_b5 dacp_b4 dacp_b3 dacp_b2 dacp_b1 bp7 bp6 bp5 bp4 bp3 bp2 dp1 vref vrefn dac_driver
xdrvn dacn_b7 dacn_b6 dacn_b5 dacn_b4 dacn_b3 dacn_b2 dacn_b1 bn7 bn6 bn5 bn4 bn3 bn2 dn1 vref vrefn dac_driver

* ---- driver wells ----------------------------------------------------------------------------
* Each drawn driver's isolated p-well (vrefn) sits in a deep n-well (vref). Magic extracts the two
* junctions only as linear area capacitance, a quarter of the kit's junction at 1.2 V, so the kit's
* diodes are placed here with the drawn areas (um^2) and perimeters (um) of layout/dac_driver.tcl;
* tests/test_layout_sizes.py holds them to the GDS.
xjwp vrefn vref sky130_fd_pr__model__parasitic__diode_pw2dn area=108.27 perim=84.24 $ p-well to deep n-well, side P
xjdp vss   vref sky130_fd_pr__model__parasitic__diode_ps2dn area=199.28 perim=92.48 $ deep n-well to substrate, side P
xjwn vrefn vref sky130_fd_pr__model__parasitic__diode_pw2dn area=108.27 perim=84.24 $ as xjwp, side N
xjdn vss   vref sky130_fd_pr__model__parasitic__diode_ps2dn area=199.28 perim=92.48 $ as xjdp, side N
xb1p  vinp bp1 dp1 en en_b vdda vss bit1_sampler
xb1n  vinn bn1 dn1 en en_b vdda vss bit1_sampler
xcmp  top_p top_n strobe outp outn vdda vss strongarm
xsr   outp outn cmp cmp_b vdda vss sr_latch

* ---- input capacitor -------------------------------------------------------------------------
* 1.05 pF across the input pins, 2.1 pF on each pin for the differential input. A stiff input side
* takes more of the switches' channel charge at the sampling edge, so less lands on the held plates
* with the input's slope: the end codes of dc_fit_err stay inside the array's range at ff. Across
* the pins, not to vss: caps to vss passed the aggressor's vss bounce to the top plates unequally
* through the two switches (SNDR 0.85 dB off the quiet record at tt). Twice the value moved the
* ss_cold record off its codes (45.9 dB).
xcd0 vinp vinn sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 16 x 16 um MIM, one each way round, so both pins carry the same bottom-plate parasitic
xcd1 vinn vinp sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ as xcd0, reversed

* ---- estimated wire loads -------------------------------------------------------------------
* Length x capacitance per um to substrate (the kit's Magic tech file, area and two fringes);
* routes inside the array are in its extraction.
*   met1   0.14 um wide   0.085 fF/um
*   met2   0.14 um wide   0.078 fF/um
*   met4   0.30 um wide   0.076 fF/um
* top plates: array edge to switch and comparator, 30 um of met4
cwtp top_p vss 2.3f
cwtn top_n vss 2.3f
* bottom plates: driver to array edge, 40 um of met2 each
cwp7 bp7 vss 3.1f
cwp6 bp6 vss 3.1f
cwp5 bp5 vss 3.1f
cwp4 bp4 vss 3.1f
cwp3 bp3 vss 3.1f
cwp2 bp2 vss 3.1f
cwp1 dp1 vss 3.1f
cwn7 bn7 vss 3.1f
cwn6 bn6 vss 3.1f
cwn5 bn5 vss 3.1f
cwn4 bn4 vss 3.1f
cwn3 bn3 vss 3.1f
cwn2 bn2 vss 3.1f
cwn1 dn1 vss 3.1f
* comparator outputs
cwop outp vss 0.85f $ strongarm to latch, 10 um of met1
cwon outn vss 0.85f $ as cwop
* strobe
cwst strobe vss 1.7f $ clock buffer to the strongarm, 20 um of met1
* switch gates
cwen en   vss 4.7f $ clock buffer to both switches, one each side of the array, 60 um of met2
cweb en_b vss 4.7f $ as cwen
.ends sar_core

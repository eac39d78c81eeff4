* ---------------------------------------------------------------------------------------------
* aggressor.spice: the benches' digital aggressor, test equipment
* ---------------------------------------------------------------------------------------------
* 32 chains of four sky130_fd_sc_hd__inv_2, 5 fF on each output, heads driven together by a
* 13.1 MHz square wave with 100 ps edges on die vddd and vss; first edge at td.

* ---- aggressor: one chain at m = 32 ---------------------------------------------------------
* The 32 chains are identical and driven together, so one chain of the kit cell's four transistors
* at m = 32, with 32 x 5 fF on each output, is the same circuit: 16 transistors instead of 512,
* about four times faster (aggressor_check). Only each chain's own mismatch draw is lost.
.subckt aggressor vddd vss td=5n vhigh=1.8
vhead head vss pulse(0 {vhigh} {td} 100p 100p {0.5/13.1e6 - 100p} {1/13.1e6})
x1 head n1 vddd vss inv2x32
x2 n1 n2 vddd vss inv2x32
x3 n2 n3 vddd vss inv2x32
x4 n3 n4 vddd vss inv2x32
c1 n1 vss 160f
c2 n2 vss 160f
c3 n3 vss 160f
c4 n4 vss 160f
.ends aggressor

* 32 sky130_fd_sc_hd__inv_2 in parallel: the kit cell's four transistors, each m = 32
.subckt inv2x32 a y vpwr vgnd
x0 y a vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=32
x1 vpwr a y vpwr sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=32
x2 vgnd a y vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=32
x3 y a vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=32
.ends inv2x32

* ---- aggressor_cells: 32 chains of kit cells ------------------------------------------------
.subckt aggressor_cells vddd vss td=5n vhigh=1.8
vhead head vss pulse(0 {vhigh} {td} 100p 100p {0.5/13.1e6 - 100p} {1/13.1e6})
xc0 head vddd vss chain
xc1 head vddd vss chain
xc2 head vddd vss chain
xc3 head vddd vss chain
xc4 head vddd vss chain
xc5 head vddd vss chain
xc6 head vddd vss chain
xc7 head vddd vss chain
xc8 head vddd vss chain
xc9 head vddd vss chain
xc10 head vddd vss chain
xc11 head vddd vss chain
xc12 head vddd vss chain
xc13 head vddd vss chain
xc14 head vddd vss chain
xc15 head vddd vss chain
xc16 head vddd vss chain
xc17 head vddd vss chain
xc18 head vddd vss chain
xc19 head vddd vss chain
xc20 head vddd vss chain
xc21 head vddd vss chain
xc22 head vddd vss chain
xc23 head vddd vss chain
xc24 head vddd vss chain
xc25 head vddd vss chain
xc26 head vddd vss chain
xc27 head vddd vss chain
xc28 head vddd vss chain
xc29 head vddd vss chain
xc30 head vddd vss chain
xc31 head vddd vss chain
.ends aggressor_cells

* one chain of four kit inverters
.subckt chain in vddd vss
x1 in vss vss vddd vddd n1 sky130_fd_sc_hd__inv_2
c1 n1 vss 5f
x2 n1 vss vss vddd vddd n2 sky130_fd_sc_hd__inv_2
c2 n2 vss 5f
x3 n2 vss vss vddd vddd n3 sky130_fd_sc_hd__inv_2
c3 n3 vss 5f
x4 n3 vss vss vddd vddd n4 sky130_fd_sc_hd__inv_2
c4 n4 vss 5f
.ends chain

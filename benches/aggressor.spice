* Aggressor: the specification's test equipment (the architecture, Bench conditions), not product.
* 32 chains of four sky130_fd_sc_hd__inv_2, 5 fF on each output, their heads driven together by a
* 13.1 MHz square wave with 100 ps edges, on die vddd and vss. The first edge is at td (5 ns unless
* the instance says otherwise).
.subckt aggressor vddd vss td=5n
vhead head vss pulse(0 {vddd} {td} 100p 100p {0.5/13.1e6 - 100p} {1/13.1e6})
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
.ends aggressor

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

* decap: damped on-die decoupling, one instance on vdda-vss and one on vddd-vss.
* Package per rail (the architecture, Bench conditions): 0.1 ohm + 1 nH, 1 pF pad; the loop
* through a rail pin and the shared vss pin is 2 nH and 0.2 ohm. 200 pF alone rings there at
* ~250 MHz with Q ~ 16 (the design review, R2). Here 400 pF: 100 pF direct (c1) and 300 pF (cd)
* behind rd = 2.5 ohm, about 0.56*sqrt(2 nH / 100 pF): the damping optimum for cd = 3*c1 in a
* scratch sweep with ideal parts (aggressor as 1.35 pC triangles of 0.4 ns on both edges of
* 13.1 MHz, tt): ringing 8-38 ns after an edge 0.08 mV pp on the rail (3.3 mV undamped at
* 200 pF), die vss 0.33 mV rms (0.57 mV at 200 pF undamped).
* MOS capacitors: nfet_01v8 gate on vp, source, drain and body on vn. The body is the
* p-substrate, so vn must be die vss (it is, for both instances). 7.95 fF/um^2 of gate at
* 1.8 V (scratch AC run, tt; 7.92 at ss_cold, 7.96 at ff_hot). L = 3 um fingers of 10 um:
* the channel's own series resistance (not in the model, which has no non-quasi-static charge)
* is estimated at ~0.2 ohm for c1 and ~0.07 ohm for cd, small beside rd.
* Area: 50,400 um^2 of gate per instance, about 60,000 um^2 (~245 x 245 um) with the
* diffusions; MIM stacked above (2 fF/um^2, not drawn here) could add ~25 % in the same area.
.subckt decap vp vn
* c1, 100 pF undamped part: 420 fingers of 10 x 3 um (12,600 um^2 at 7.95 fF/um^2)
xc1 vn vp vn vn sky130_fd_pr__nfet_01v8 w=4200 l=3 nf=420 ad=609 as=611.9 pd=4322 ps=4342
* cd, 300 pF damped part: 1260 fingers of 10 x 3 um (37,800 um^2)
xcd vn vpd vn vn sky130_fd_pr__nfet_01v8 w=12600 l=3 nf=1260 ad=1827 as=1830 pd=12965 ps=12985
* rd, 2.5 ohm: poly (res_generic_po, 48.2 ohm/sq) 2 um long by 38.6 um wide, ~0.56*sqrt(L/c1) with L = 2 nH, c1 = 100 pF
xrd vp vpd sky130_fd_pr__res_generic_po w=38.6 l=2
.ends decap

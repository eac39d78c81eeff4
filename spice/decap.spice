* ---------------------------------------------------------------------------------------------
* decap.spice: damped on-die decoupling, one per rail
* ---------------------------------------------------------------------------------------------
* 200 pF alone rang at ~250 MHz with Q ~ 16 on the package loop (2 nH, 0.2 ohm through a rail pin
* and the shared vss pin). 100 pF direct and 300 pF behind rd, the damping optimum for cd = 3*c1
* in a scratch sweep with ideal parts (1.35 pC aggressor triangles on both 13.1 MHz edges, tt):
* 0.08 mV pp of ringing on the rail and 0.33 mV rms on die vss (3.3 mV and 0.57 mV undamped).
* The MOS capacitors' body is the p-substrate, so vn must be die vss. Gate 7.95 fF/um^2 at 1.8 V
* (scratch AC run, tt; 7.92 ss_cold, 7.96 ff_hot). About 60,000 um^2 (~245 x 245 um) each.
.subckt decap vp vn
* c1, 100 pF undamped part: 420 fingers of 10 x 3 um (12,600 um^2 at 7.95 fF/um^2); L = 3 um
* keeps the channel's series resistance, which the model lacks, at ~0.2 ohm (~0.07 ohm for cd)
xc1 vn vp vn vn sky130_fd_pr__nfet_01v8 w=4200 l=3 nf=420 ad=609 as=611.9 pd=4322 ps=4342
* cd, 300 pF damped part: 1260 fingers of 10 x 3 um (37,800 um^2)
xcd vn vpd vn vn sky130_fd_pr__nfet_01v8 w=12600 l=3 nf=1260 ad=1827 as=1830 pd=12965 ps=12985
* rd, 2.5 ohm: poly (res_generic_po, 48.2 ohm/sq) 2 um long by 38.6 um wide, ~0.56*sqrt(L/c1) with L = 2 nH, c1 = 100 pF
xrd vp vpd sky130_fd_pr__res_generic_po w=38.6 l=2
.ends decap

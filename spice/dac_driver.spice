* ---------------------------------------------------------------------------------------------
* dac_driver.spice: seven bottom-plate inverters of one CDAC side
* ---------------------------------------------------------------------------------------------
* A "1" plate sits on vref, a "0" on vrefn, the reference's own return pin, never on die vss.
* Inputs swing at the logic's rail: with in high the PMOS gate is 0.42-0.78 V above its 1.2 V
* source, fully off.
* The NMOS sit in an isolated p-well on vrefn inside a deep n-well on vref (the kit's dnwell, same
* nfet_01v8 model), so die-vss bounce never reaches a plate. The two well diodes take the drawn
* areas and sit beside each driver in sar_core, because Magic extracts them only as capacitance.
* Widths from tools/size.py (spice/sizes.spice): tau <= 2 ns at the slow corners into each plate's
* extracted load. With nf = 2 the drain (out) is the shared middle diffusion.

.subckt dac_driver in7 in6 in5 in4 in3 in2 in1 out7 out6 out5 out4 out3 out2 out1 vref vrefn

* ---- bit 7: 128 units against 126, 2.2 pF with wiring ---------------------------------------
xp7 out7 in7 vref  vref  sky130_fd_pr__pfet_01v8 w={drv_wp7} l=0.15 nf={drv_fp7}
+ ad={0.29*drv_wp7/drv_fp7} as={0.29*drv_wp7} pd={2*(drv_wp7/drv_fp7+0.29)} ps={2*drv_fp7*(drv_wp7/drv_fp7+0.29)}
xn7 out7 in7 vrefn vrefn sky130_fd_pr__nfet_01v8 w={drv_wn7} l=0.15 nf={drv_fn7}
+ ad={0.29*drv_wn7/drv_fn7} as={0.29*drv_wn7} pd={2*(drv_wn7/drv_fn7+0.29)} ps={2*drv_fn7*(drv_wn7/drv_fn7+0.29)}

* ---- bit 6: 64 units against 190, 1.7 pF ------------------------------------------------------
xp6 out6 in6 vref  vref  sky130_fd_pr__pfet_01v8 w={drv_wp6} l=0.15 nf={drv_fp6}
+ ad={0.29*drv_wp6/drv_fp6} as={0.29*drv_wp6} pd={2*(drv_wp6/drv_fp6+0.29)} ps={2*drv_fp6*(drv_wp6/drv_fp6+0.29)}
xn6 out6 in6 vrefn vrefn sky130_fd_pr__nfet_01v8 w={drv_wn6} l=0.15 nf={drv_fn6}
+ ad={0.29*drv_wn6/drv_fn6} as={0.29*drv_wn6} pd={2*(drv_wn6/drv_fn6+0.29)} ps={2*drv_fn6*(drv_wn6/drv_fn6+0.29)}

* ---- bit 5: 32 units, 1.2 pF ------------------------------------------------------------------
xp5 out5 in5 vref  vref  sky130_fd_pr__pfet_01v8 w={drv_wp5} l=0.15 nf={drv_fp5}
+ ad={0.29*drv_wp5/drv_fp5} as={0.29*drv_wp5} pd={2*(drv_wp5/drv_fp5+0.29)} ps={2*drv_fp5*(drv_wp5/drv_fp5+0.29)}
xn5 out5 in5 vrefn vrefn sky130_fd_pr__nfet_01v8 w={drv_wn5} l=0.15 nf={drv_fn5}
+ ad={0.29*drv_wn5/drv_fn5} as={0.29*drv_wn5} pd={2*(drv_wn5/drv_fn5+0.29)} ps={2*drv_fn5*(drv_wn5/drv_fn5+0.29)}

* ---- bit 4: 16 units, 0.8 pF, wiring about half -----------------------------------------------
xp4 out4 in4 vref  vref  sky130_fd_pr__pfet_01v8 w={drv_wp4} l=0.15 nf={drv_fp4}
+ ad={0.29*drv_wp4/drv_fp4} as={0.29*drv_wp4} pd={2*(drv_wp4/drv_fp4+0.29)} ps={2*drv_fp4*(drv_wp4/drv_fp4+0.29)}
xn4 out4 in4 vrefn vrefn sky130_fd_pr__nfet_01v8 w={drv_wn4} l=0.15 nf={drv_fn4}
+ ad={0.29*drv_wn4/drv_fn4} as={0.29*drv_wn4} pd={2*(drv_wn4/drv_fn4+0.29)} ps={2*drv_fn4*(drv_wn4/drv_fn4+0.29)}

* ---- bit 3: 8 units, 0.6 pF, mostly its track ------------------------------------------------
xp3 out3 in3 vref  vref  sky130_fd_pr__pfet_01v8 w={drv_wp3} l=0.15 nf={drv_fp3}
+ ad={0.29*drv_wp3/drv_fp3} as={0.29*drv_wp3} pd={2*(drv_wp3/drv_fp3+0.29)} ps={2*drv_fp3*(drv_wp3/drv_fp3+0.29)}
xn3 out3 in3 vrefn vrefn sky130_fd_pr__nfet_01v8 w={drv_wn3} l=0.15 nf={drv_fn3}
+ ad={0.29*drv_wn3/drv_fn3} as={0.29*drv_wn3} pd={2*(drv_wn3/drv_fn3+0.29)} ps={2*drv_fn3*(drv_wn3/drv_fn3+0.29)}

* ---- bit 2: 4 units, 0.5 pF, mostly its track ------------------------------------------------
xp2 out2 in2 vref  vref  sky130_fd_pr__pfet_01v8 w={drv_wp2} l=0.15 nf={drv_fp2}
+ ad={0.29*drv_wp2/drv_fp2} as={0.29*drv_wp2} pd={2*(drv_wp2/drv_fp2+0.29)} ps={2*drv_fp2*(drv_wp2/drv_fp2+0.29)}
xn2 out2 in2 vrefn vrefn sky130_fd_pr__nfet_01v8 w={drv_wn2} l=0.15 nf={drv_fn2}
+ ad={0.29*drv_wn2/drv_fn2} as={0.29*drv_wn2} pd={2*(drv_wn2/drv_fn2+0.29)} ps={2*drv_fn2*(drv_wn2/drv_fn2+0.29)}

* ---- bit 1: 2 units, 0.4 pF, mostly its track ------------------------------------------------
xp1 out1 in1 vref  vref  sky130_fd_pr__pfet_01v8 w={drv_wp1} l=0.15 nf={drv_fp1}
+ ad={0.29*drv_wp1/drv_fp1} as={0.29*drv_wp1} pd={2*(drv_wp1/drv_fp1+0.29)} ps={2*drv_fp1*(drv_wp1/drv_fp1+0.29)}
xn1 out1 in1 vrefn vrefn sky130_fd_pr__nfet_01v8 w={drv_wn1} l=0.15 nf={drv_fn1}
+ ad={0.29*drv_wn1/drv_fn1} as={0.29*drv_wn1} pd={2*(drv_wn1/drv_fn1+0.29)} ps={2*drv_fn1*(drv_wn1/drv_fn1+0.29)}
.ends dac_driver

* dac_driver: seven bottom-plate inverters of one CDAC side, from the bench reference.
* A bottom plate at "1" sits at vref (1.2 V), at "0" on vrefn, the reference's own return pin,
* never die vss (the design review, R2). Inputs at vddd levels (0 / 1.62-1.98 V): in = vddd puts
* the plate on vrefn, and the PMOS (source 1.2 V) then has its gate 0.42-0.78 V above its source,
* fully off; in = 0 puts the plate on vref.
* Target: tau_DAC <= 2.5 ns at ss_hot (budget 3 ns, the architecture, Budgets) for a bit-7 step,
* whose load is its 128 units in series with the other 126 (~64 Cu ~ 1.5 pF at ss) and whose
* current returns through the other bits' drivers. Sizes are binary by weight from bit 7
* (every unit then sees the same R*Cu, so every bit settles with about the same tau) down to
* the minimum width 0.42 um; all at L 0.15 (minimum) for speed.
* Run (benches/dac_settle.spice, bit 7 into the array): tau 1.14 ns at ss_hot, 2.01 ns at ss_cold
* (rising plate, PMOS: at 1.2 V of drive the cold corner is the slower one), 1.35 ns at tt.
* Device figures read at ss_hot (scratch run, Vds 50 mV): pfet_01v8 at Vsg 1.2 V: 7.9 kOhm*um;
* nfet_01v8 at Vgs 1.62 V: 1.37 kOhm*um. The PMOS has only 1.2 V of drive, so it is ~5x the NMOS.
* Bodies: PMOS n-well on vref (its source: no body effect; n-well above every plate voltage).
* NMOS body on vrefn, its source. There is no vss port, and a plain sky130 NMOS body is the
* p-substrate (die vss); so these NMOS sit in an isolated p-well inside a deep n-well (the kit's
* dnwell, same nfet_01v8 model), the p-well tied to vrefn and the deep n-well to vref. This keeps
* die-vss bounce off the drivers entirely (R2). Not in this netlist: the p-well/deep-n-well diode
* (vrefn-vref, reverse biased 1.2 V) and the deep-n-well/substrate diode (vref-vss), which need
* the layout's areas and a vss port.
* Junction geometry: 0.29 um diffusions, drains (out) on the inner diffusions for nf > 1.
.subckt dac_driver in7 in6 in5 in4 in3 in2 in1 out7 out6 out5 out4 out3 out2 out1 vref vrefn
* bit 7: load 128 units in series with the other 126 (63.5 Cu, ~1.49 pF at ss); PMOS width drv_wp7 from the
* sizing flow (spice/sizes.spice, tools/size.py: tau <= 2.5 ns at the slow corners); NMOS 2 um, ~650 Ohm at ss_hot
xp7 out7 in7 vref vref sky130_fd_pr__pfet_01v8 w={drv_wp7} l=0.15 nf=4 ad={drv_wp7/2*0.29} as={drv_wp7*0.75*0.29} pd={4*(drv_wp7/4+0.29)} ps={6*(drv_wp7/4+0.29)}
xn7 out7 in7 vrefn vrefn sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* bit 6: load 64 units in series with the rest (47.9 Cu, ~1.12 pF at ss); PMOS half of bit 7's
xp6 out6 in6 vref vref sky130_fd_pr__pfet_01v8 w={drv_wp7/2} l=0.15 nf=2 ad={drv_wp7/4*0.29} as={drv_wp7/2*0.29} pd={2*(drv_wp7/4+0.29)} ps={4*(drv_wp7/4+0.29)}
xn6 out6 in6 vrefn vrefn sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 5: load 32 units in series with the rest (28.0 Cu, ~0.66 pF at ss); quarter of bit 7
xp5 out5 in5 vref vref sky130_fd_pr__pfet_01v8 w={drv_wp7/4} l=0.15 nf=1 ad={drv_wp7/4*0.29} as={drv_wp7/4*0.29} pd={2*(drv_wp7/4+0.29)} ps={2*(drv_wp7/4+0.29)}
xn5 out5 in5 vrefn vrefn sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 4: load 16 units in series with the rest (15.0 Cu, ~0.35 pF at ss); P an eighth of bit 7, N at minimum width
xp4 out4 in4 vref vref sky130_fd_pr__pfet_01v8 w={drv_wp7/8} l=0.15 nf=1 ad={drv_wp7/8*0.29} as={drv_wp7/8*0.29} pd={2*(drv_wp7/8+0.29)} ps={2*(drv_wp7/8+0.29)}
xn4 out4 in4 vrefn vrefn sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 3: load 8 units in series with the rest (7.7 Cu, ~0.18 pF at ss); P a sixteenth of bit 7, N at minimum width
xp3 out3 in3 vref vref sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xn3 out3 in3 vrefn vrefn sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 2: load 4 units in series with the rest (3.9 Cu, ~92 fF at ss); minimum width (binary would be 0.31 um P)
xp2 out2 in2 vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 out2 in2 vrefn vrefn sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 1: load 2 units in series with the rest (2.0 Cu, ~47 fF at ss); minimum width (binary would be 0.16 um P)
xp1 out1 in1 vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 out1 in1 vrefn vrefn sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac_driver

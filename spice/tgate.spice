* tgate: top-plate sampling switch, one per side (the architecture, Blocks and ports).
* a = input side, b = top-plate side. Closed with en = vdd, en_b = vss.
* lvt devices so that the switch has no dead zone at ss, 1.62 V (the design review, R5).
* Target: Ron <= 2.0 kOhm over inputs 0.3-1.5 V at ss (C_T ~ 6.0 pF at ss with the MIM high:
* 7 tau = 81 ns at the 1.94 kOhm peak inside the ~95 ns tracking time across DONE and SAMPLE).
* Leakage target <= 2 nA with 1.2 V across the open switch (R5), at every corner: the worst case
* is ss_hot, where the PMOS gate (vdd = 1.62 V) is only 0.12 V above a 1.5 V source.
* Run (benches/tgate.spice): Ron max 1.79 kOhm at 0.9 V at ss_cold (1.94 kOhm at 0.85 V in a
* 50 mV scratch sweep), 1.16 kOhm at ss_hot; leakage 1.0 nA at ss_hot.
* Both devices use nf=2 with the drain (b side) as the one shared middle diffusion: the b-side
* junction is half the source's, because it counts in the top-plate parasitic Cp (R1).
* Junction geometry: end diffusions 0.29 um long, middle diffusion 0.29 um long (W/nf wide).
* Bodies: NMOS on vss (p-substrate), PMOS n-well on vdd (the highest rail; inputs stay <= 1.5 V).
.subckt tgate a b en en_b vdd vss
* NMOS: W 5 (2 x 2.5) at L 0.15 min: carries the low inputs (0.3-0.8 V); W set with the PMOS for Ron <= 2.0 kOhm at ss_cold
xmn b en a vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
* PMOS: W 14 (2 x 7) at L 0.4: carries the high inputs (0.9-1.5 V); L 0.4, not the lvt minimum 0.35, for leakage <= 2 nA at ss_hot
* (L 0.35 W 12 leaked 2.6 nA there; L 0.5 met it but gave 2.5 kOhm at ss_cold); W for Ron <= 2.0 kOhm at ss_cold with the NMOS
xmp b en_b a vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.4 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
.ends tgate

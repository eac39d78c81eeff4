* tgate: top-plate sampling switch, one per side (the architecture, Blocks and ports).
* a = input side, b = top-plate side. Closed with en = vdd, en_b = vss.
* lvt devices so that the switch has no dead zone at ss, 1.62 V (the design review, R5).
* Target: Ron <= 2.0 kOhm over inputs 0.3-1.5 V at ss (C_T ~ 6.0 pF at ss with the MIM high:
* 7 tau = 81 ns at the 1.94 kOhm peak inside the ~95 ns tracking time across DONE and SAMPLE).
* Leakage target <= 2 nA with 1.2 V across the open switch (R5), at every corner: the worst case
* is ss_hot, where the PMOS gate (vdd = 1.62 V) is only 0.12 V above a 1.5 V source.
* First cut, W 5 / 14 (benches/tgate.spice): Ron max 1.79 kOhm at 0.9 V at ss_cold (1.94 kOhm at
* 0.85 V in a 50 mV scratch sweep), 1.16 kOhm at ss_hot; leakage 1.0 nA at ss_hot. The sizing
* flow's 20 mV tables put that peak above 2.0 kOhm, so it sets W 6 / 16.8.
* Both devices use nf=2 with the drain (b side) as the one shared middle diffusion: the b-side
* junction is half the source's, because it counts in the top-plate parasitic Cp (R1).
* Junction geometry: end diffusions 0.29 um long, middle diffusion 0.29 um long (W/nf wide).
* Bodies: NMOS on vss (p-substrate), PMOS n-well on vdd (the highest rail; inputs stay <= 1.5 V).
.subckt tgate a b en en_b vdd vss
* NMOS: W tg_wn (two fingers) at L 0.15 min: carries the low inputs (0.3-0.8 V); W from the sizing flow
* (spice/sizes.spice, tools/size.py): with the PMOS, Ron <= 2.0 kOhm at ss_cold and ss_hot
xmn b en a vss sky130_fd_pr__nfet_01v8_lvt w={tg_wn} l=0.15 nf=2 ad={tg_wn/2*0.29} as={tg_wn*0.29} pd={2*(tg_wn/2+0.29)} ps={4*(tg_wn/2+0.29)}
* PMOS: W tg_wp (two fingers) at L 0.4: carries the high inputs (0.9-1.5 V); L 0.4, not the lvt minimum 0.35, for leakage <= 2 nA at ss_hot
* (L 0.35 W 12 leaked 2.6 nA there; L 0.5 met it but gave 2.5 kOhm at ss_cold); W tg_wp = 2.8 tg_wn from the sizing flow
xmp b en_b a vdd sky130_fd_pr__pfet_01v8_lvt w={tg_wp} l=0.4 nf=2 ad={tg_wp/2*0.29} as={tg_wp*0.29} pd={2*(tg_wp/2+0.29)} ps={4*(tg_wp/2+0.29)}
.ends tgate

* ---------------------------------------------------------------------------------------------
* tgate.spice: lvt transmission gate, the sampling switch
* ---------------------------------------------------------------------------------------------
* Widths from tools/size.py (spice/sizes.spice). b, the top plate, is the shared middle diffusion
* of two fingers, so its junction, part of the top plate's Cp, is half the a side's.
.subckt tgate a b en en_b vdd vss

* NMOS: carries inputs up to about 0.9 V at ss; tg_wn sets the slow corners' HD3 (the PMOS alone
* is weak there), at L 0.15 because its channel charge adds to the held gain at ff
xmn b en a vss sky130_fd_pr__nfet_01v8_lvt w={tg_wn} l=0.15 nf=2
+ ad={tg_wn/2*0.29} as={tg_wn*0.29} pd={tg_wn+0.58} ps={2*tg_wn+1.16}

* PMOS: carries inputs from about 0.7 V up; W tg_wp at L 0.4 is the most that the leakage at
* ss_hot and the held gain at ff allow (lvt L 0.35 leaks three times as much per um)
xmp b en_b a vdd sky130_fd_pr__pfet_01v8_lvt w={tg_wp} l=0.4 nf=2
+ ad={tg_wp/2*0.29} as={tg_wp*0.29} pd={tg_wp+0.58} ps={2*tg_wp+1.16}

.ends tgate

* Package: the specification's test equipment (the architecture, Bench conditions), not product.
* Each supply pin reaches the die through 0.1 Ohm + 1 nH; each supply pad carries 1 pF to die vss.
* One shared vss pin. Bench side: vdda_b, vddd_b, and bench ground 0 for vss.
.subckt package vdda_b vddd_b vdda vddd vss
rpa vdda_b pa 0.1
lpa pa vdda 1n
cpa vdda vss 1p
rpd vddd_b pd 0.1
lpd pd vddd 1n
cpd vddd vss 1p
rps 0 ps 0.1
lps ps vss 1n
.ends package

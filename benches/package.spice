* ---------------------------------------------------------------------------------------------
* package.spice: package model of the supply and reference pins
* ---------------------------------------------------------------------------------------------
* Test equipment. The reference's return vrefn_b has its own pin; bench ground 0 reaches die vss
* through the one shared vss pin.
.subckt package vdda_b vddd_b vref_b vrefn_b vdda vddd vref vrefn vss

* analog supply
rpa vdda_b pa    0.1
lpa pa     vdda  1n
cpa vdda   vss   1p

* digital supply
rpd vddd_b pd    0.1
lpd pd     vddd  1n
cpd vddd   vss   1p

* reference
rpr vref_b pr    0.1
lpr pr     vref  1n
cpr vref   vss   1p

* reference return
rpn vrefn_b pn   0.1
lpn pn      vrefn 1n
cpn vrefn   vss  1p

* shared ground
rps 0      ps    0.1
lps ps     vss   1n
.ends package

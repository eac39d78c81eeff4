dcl_offn: the dcl records with -0.5 LSB of differential input offset (design review H2)
* ---------------------------------------------------------------------------------------------
* dcl_offn.spice: DC linearity with -0.5 LSB at the input
* ---------------------------------------------------------------------------------------------
* Half an LSB is about one sigma of the comparator's own offset.

* ---- parameters -----------------------------------------------------------------------------
.param vin_off = -4.6875m

* ---- includes -------------------------------------------------------------------------------
.include dcl_record.spice

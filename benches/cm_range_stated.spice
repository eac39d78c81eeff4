cm_range_stated: code centres and over-range inputs at the stated common-mode range's ends
* ---------------------------------------------------------------------------------------------
* cm_range_stated.spice: the stated input common-mode range at the corner's supply
* ---------------------------------------------------------------------------------------------

* ---- parameters -----------------------------------------------------------------------------
* 0.7 V up to 1.0 V, and at most vdda - 0.72 V (0.9 V at 1.62 V)
.param cm_lo = 0.7
.param cm_hi = {min(1.0, vdd - 0.72)}

* ---- includes -------------------------------------------------------------------------------
.include cm_range_record.spice

cm_range: code centres and over-range inputs at input common modes 0.7 and 1.0 V (rows cm_fit, cm_over)
* ---------------------------------------------------------------------------------------------
* cm_range.spice: input common-mode range of the whole converter
* ---------------------------------------------------------------------------------------------

* ---- parameters -----------------------------------------------------------------------------
.param cm_lo = 0.7
.param cm_hi = 1.0

* ---- includes -------------------------------------------------------------------------------
.include cm_range_record.spice

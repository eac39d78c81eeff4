dcl: DC linearity, 2 x 32 conversions, best-fit line (rows dc_fit_err, dc_gain_err)
* ---------------------------------------------------------------------------------------------
* dcl.spice: DC linearity over two 32-conversion records
* ---------------------------------------------------------------------------------------------
* No aggressor, as the row names none.

* ---- parameters -----------------------------------------------------------------------------
.param vin_off = 0

* ---- includes -------------------------------------------------------------------------------
.include dcl_record.spice

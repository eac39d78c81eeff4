sndr_quiet: the sndr record with no aggressor, same seeds (design review R2)
* ---------------------------------------------------------------------------------------------
* sndr_quiet.spice: the 32-point sine record without the aggressor
* ---------------------------------------------------------------------------------------------

* ---- parameters -----------------------------------------------------------------------------
* 7/32 of fs, no input offset
.param cycles_in = 7
.param offset_in = 0

* ---- includes -------------------------------------------------------------------------------
.include sndr_record.spice
.end

sndr_quiet: the sndr record with no aggressor, same seeds (design review R2)
* ---------------------------------------------------------------------------------------------
* sndr_quiet.spice: the 32-point sine record without the aggressor
* ---------------------------------------------------------------------------------------------

* ---- includes -------------------------------------------------------------------------------
.include sndr_record.spice
.end

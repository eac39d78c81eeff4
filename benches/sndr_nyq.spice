sndr_nyq: 32-point coherent full-scale sine at 15/32 of fs, no aggressor (design review H3)
* ---------------------------------------------------------------------------------------------
* sndr_nyq.spice: the 32-point sine record near fs/2, quiet
* ---------------------------------------------------------------------------------------------
* Quiet because the model, which this record is held to, has no aggressor.

* ---- parameters -----------------------------------------------------------------------------
* 15/32 of fs, no input offset
.param cycles_in = 15
.param offset_in = 0

* ---- includes -------------------------------------------------------------------------------
.include sndr_record.spice
.end

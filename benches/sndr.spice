sndr: 32-point coherent full-scale sine at 7/32 of fs, aggressor running (row sndr)
* ---------------------------------------------------------------------------------------------
* sndr.spice: the 32-point sine record with the aggressor
* ---------------------------------------------------------------------------------------------

* ---- parameters -----------------------------------------------------------------------------
* 7/32 of fs, no input offset
.param cycles_in = 7
.param offset_in = 0

* ---- includes -------------------------------------------------------------------------------
.include sndr_record.spice

* ---- sources --------------------------------------------------------------------------------
* aggressor
xagg vddd vss aggressor vhigh={vsup}
.end

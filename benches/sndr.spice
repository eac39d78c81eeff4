sndr: 32-point coherent full-scale sine at 7/32 of fs, aggressor running (row sndr)
* ---------------------------------------------------------------------------------------------
* sndr.spice: the 32-point sine record with the aggressor
* ---------------------------------------------------------------------------------------------

* ---- includes -------------------------------------------------------------------------------
.include sndr_record.spice

* ---- sources --------------------------------------------------------------------------------
* aggressor
xagg vddd vss aggressor vhigh={vsup}
.end

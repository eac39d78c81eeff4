sndr_offp: the sndr record with +0.5 LSB of differential input offset, aggressor running (design review H3)
* ---------------------------------------------------------------------------------------------
* sndr_offp.spice: the 32-point sine record with +0.5 LSB of input offset
* ---------------------------------------------------------------------------------------------

* ---- parameters -----------------------------------------------------------------------------
* 7/32 of fs, +0.5 LSB (4.6875 mV differential)
.param cycles_in = 7
.param offset_in = 4.6875m

* ---- includes -------------------------------------------------------------------------------
.include sndr_record.spice

* ---- sources --------------------------------------------------------------------------------
* aggressor
xagg vddd vss aggressor vhigh={vsup}
.end

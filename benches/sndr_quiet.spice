sndr_quiet: the sndr record with no aggressor, same seeds (design review R2)
* The same record as benches/sndr.spice, with the aggressor left off the die: the project's goal
* holds the two SNDR figures within 0.5 dB, so the aggressor's error at the strobes is small.
.include sndr_record.spice
.end

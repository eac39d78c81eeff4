sndr: 32-point coherent full-scale sine at 7/32 of fs, aggressor running (row sndr)
* The specification's main figure: typical corner, transistors, aggressor running, unwindowed.
* The record is benches/sndr_record.spice; this deck adds the aggressor. The post script prints
* sndr_db, sfdr_db, enob, the codes, how many samples sit at 0 or 255 (design review R1), and the
* CPU time; the deck prints the measured sampling delay t_sample_delay_ns (design review R6).
.include sndr_record.spice
xagg vddd vss aggressor vhigh={vsup}
.end

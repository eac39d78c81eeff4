latch_delay: set and reset delays of the drawn sr_latch alone
* ---------------------------------------------------------------------------------------------
* latch_delay.spice: the NAND latch's delay from an input's fall to q
* ---------------------------------------------------------------------------------------------

* ---- sources --------------------------------------------------------------------------------
* supply
vvdd vdd 0 {vdd}
* inputs: reset at 2 ns for a known state, set at 6 ns, reset at 10 ns
vset   s_b 0 pwl(0 {vdd} 6n {vdd} 6.1n 0 8n 0 8.1n {vdd})
vreset r_b 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 4n 0 4.1n {vdd} 10n {vdd} 10.1n 0 12n 0 12.1n {vdd})

* ---- device under test ----------------------------------------------------------------------
xdut s_b r_b q qb vdd 0 sr_latch
* logic input bridge and wiring, as in cmp_offset
cq  q  0 2f
cqb qb 0 2f

* ---- control --------------------------------------------------------------------------------
.control
set noaskquit
save v(vdd) v(s_b) v(r_b) v(q)
tran 1p 14n

* ---- measurements ---------------------------------------------------------------------------
let vh = 0.5*v(vdd)[0]
* set: s_b falls, q rises
meas tran set_delay trig v(s_b) val=$&vh fall=1 td=5n targ v(q) val=$&vh rise=1 td=5n
* reset: r_b falls, q falls
meas tran reset_delay trig v(r_b) val=$&vh fall=1 td=9n targ v(q) val=$&vh fall=1 td=9n
let latch_set_ns = 1e9*set_delay
let latch_reset_ns = 1e9*reset_delay
let latch_delay_ns = 1e9*max(set_delay, reset_delay)
echo "latch_set_ns = $&latch_set_ns"
echo "latch_reset_ns = $&latch_reset_ns"
echo "latch_delay_ns = $&latch_delay_ns"
rusage time
.endc
.end

strobe_delay: strobe and en delays of the drawn clock_buffer alone
* ---------------------------------------------------------------------------------------------
* strobe_delay.spice: the strobe's delay after the clock and en's after sample
* ---------------------------------------------------------------------------------------------

* ---- sources --------------------------------------------------------------------------------
* supplies: the buffer on vdda, sample from the logic on vddd
vvdd vdd 0 {vdd}
* 20 MHz bench clock
vclk clk 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
* sample low from 10.3 ns: the sampling instant
vsample sample 0 pulse({vddd} 0 10.3n 100p 100p 199.8n 400n)

* ---- device under test ----------------------------------------------------------------------
xdut clk sample strobe en en_b vdd 0 clock_buffer
* loads estimated in spice/clock_buffer.spice
cstrobe strobe 0 10f
cen     en     0 60f
cenb    en_b   0 130f

* ---- control --------------------------------------------------------------------------------
.control
set noaskquit
save v(vdd) v(clk) v(sample) v(strobe) v(en) v(en_b)
tran 1p 40n

* ---- measurements ---------------------------------------------------------------------------
let vh = 0.5*v(vdd)[0]
* comparator start: clk's rise to strobe's rise
meas tran strobe_d trig v(clk) val=$&vh rise=1 targ v(strobe) val=$&vh rise=1
* sampling instant: sample's fall to en's fall
meas tran en_d trig v(sample) val=$&vh fall=1 targ v(en) val=$&vh fall=1
let strobe_delay_ps = 1e12*strobe_d
let en_delay_ps = 1e12*en_d
echo "strobe_delay_ps = $&strobe_delay_ps"
echo "en_delay_ps = $&en_delay_ps"
rusage time
.endc
.end

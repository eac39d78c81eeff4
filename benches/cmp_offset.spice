cmp_offset: offset of the comparator chain (clock_buffer, strongarm, sr_latch) for one mismatch sample, no noise
* ---------------------------------------------------------------------------------------------
* cmp_offset.spice: offset, delay and power of the comparator chain
* ---------------------------------------------------------------------------------------------
* Run with --seed N for a mismatch sample; without a seed it gives the systematic offset.

* ---- parameters -----------------------------------------------------------------------------
.param lsb = {2.4/256}

* ---- clock buffer ---------------------------------------------------------------------------
* supplies
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}
* 20 MHz bench clock
vclk clk 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
* sample low from 10.3 ns
vsample sample 0 pulse({vddd} 0 10.3n 100p 100p 199.8n 400n)
xcb clk sample strobe en en_b vddb 0 clock_buffer
* switch gates, as spice/clock_buffer.spice estimates them
cen en 0 60f
cenb en_b 0 130f

* ---- inputs ---------------------------------------------------------------------------------
* v(pre) before 50 ns, v(trial) after
vcm cm 0 0.9
vpre pre 0 dc 0
vtrial trial 0 dc 0
* delay run: +-0.5 LSB steps
vfix fix 0 pwl(0 {-lsb/2} 60n {-lsb/2} 60.1n {lsb/2} 110n {lsb/2} 110.1n {-lsb/2})
vdmode dmode 0 dc 0
voff off 0 dc 0
bvd vdiff 0 v = v(dmode)*(v(fix) + v(off)) + (1-v(dmode))*(time < 50n ? v(pre) : v(trial))
einp inp cm vdiff 0 0.5
einn inn cm vdiff 0 -0.5

* ---- comparator and latch -------------------------------------------------------------------
xcmp inp inn strobe outp outn vddc 0 strongarm
* q is cmp
xsr outp outn q qb vddc 0 sr_latch
* wiring to the logic's input bridge
cq q 0 2f
cqb qb 0 2f
.ic v(q)={vdd} v(qb)=0
* a second latch, both inputs high as in reset, for its input capacitance
vlsb ls_b 0 dc {vdd} ac 1
vlrb lr_b 0 dc {vdd}
xsrc ls_b lr_b lq lqb vddc 0 sr_latch

* ---- control --------------------------------------------------------------------------------
.control
set noaskquit
op
let v0 = v(vddc)
set vddv = "$&v0"
* sr_latch input capacitance on each strongarm output, from its input current at 1 MHz
ac lin 1 1meg 1meg
let clatch_ff = 1e15*abs(imag(i(vlsb)))/(2*pi*1e6)
echo "clatch_ff = $&clatch_ff"
destroy $curplot
let vh = 0.5*$vddv
set vhs = "$&vh"
* offset: two bisections, cmp left at 1 and at 0 before each trial
* Each step is a transient of two strobes: the first, at +-50 mV, sets cmp; the second, at the
* trial input, decides. 14 steps from +-30 mV resolve 4 uV.
save v(q)
foreach side 1 0
  if $side = 1
    alter vpre dc = 50e-3
  else
    alter vpre dc = -50e-3
  end
  set lo = -30e-3
  set hi = 30e-3
  repeat 14
    let mid = ($lo + $hi)/2
    set mids = "$&mid"
    alter vtrial dc = $mids
    tran 20p 90n
    let qend = v(q)[length(v(q))-1]
    if qend > $vhs
      set hi = "$mids"
    else
      set lo = "$mids"
    end
    destroy $curplot
  end
  let v0 = ($lo + $hi)/2
  if $side = 1
    set flip1 = "$&v0"
  else
    set flip0 = "$&v0"
  end
end
* offset and hysteresis
let off = ($flip1 + $flip0)/2
set offs = "$&off"
let offset_mv = 1e3*off
let offset_abs_mv = 1e3*abs(off)
let hysteresis_mv = 1e3*($flip1 - $flip0)
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"
echo "hysteresis_mv = $&hysteresis_mv"
* delay run: +-0.5 LSB about the flip point
alter voff dc = $offs
alter vdmode dc = 1
delete all
save v(strobe) v(clk) v(q) v(sample) v(en) v(en_b) i(vddc)
tran 10p 140n
let vh = 0.5*$vddv
let v10 = 0.1*$vddv
let v90 = 0.9*$vddv
* strobe and clock delays, slower sign
meas tran drise trig v(strobe) val=$&vh rise=1 td=70n targ v(q) val=$&vh rise=1 td=70n
meas tran dfall trig v(strobe) val=$&vh rise=1 td=120n targ v(q) val=$&vh fall=1 td=120n
meas tran dclk trig v(clk) val=$&vh rise=1 td=70n targ v(q) val=$&vh rise=1 td=70n
meas tran dclk2 trig v(clk) val=$&vh rise=1 td=120n targ v(q) val=$&vh fall=1 td=120n
let delay_cmp_ns = 1e9*max(drise, dfall)
let delay_clk_ns = 1e9*max(dclk, dclk2)
echo "delay_cmp_ns = $&delay_cmp_ns"
echo "delay_clk_ns = $&delay_clk_ns"
* strobe rise, 10-90 %
meas tran str_rise trig v(strobe) val=$&v10 rise=2 targ v(strobe) val=$&v90 rise=2
let strobe_edge_ps = 1e12*str_rise
echo "strobe_edge_ps = $&strobe_edge_ps"
* sample's fall to en's fall and en_b's rise
meas tran en_d trig v(sample) val=$&vh fall=1 targ v(en) val=$&vh fall=1
meas tran enb_d trig v(sample) val=$&vh fall=1 targ v(en_b) val=$&vh rise=1
let en_delay_ps = 1e12*en_d
let en_b_delay_ps = 1e12*enb_d
let en_skew_ps = 1e12*(enb_d - en_d)
echo "en_delay_ps = $&en_delay_ps"
echo "en_b_delay_ps = $&en_b_delay_ps"
echo "en_skew_ps = $&en_skew_ps"
* power, one decision in 50 ns
meas tran q_cmp integ i(vddc) from=50n to=100n
let p_cmp_uw = -1e6*$vddv*q_cmp/50e-9
echo "p_cmp_uw = $&p_cmp_uw"
rusage time
.endc
.end

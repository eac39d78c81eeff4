cmp_offset: offset of the comparator chain (clock_buffer, strongarm, sr_latch) for one mismatch sample, no noise
* Prints:
*   offset_mv       signed: the differential input (inp - inn) at which cmp flips, the mean of two
*                   bisections, one with cmp left at 1 by the strobe before each trial, one with it at 0
*   offset_abs_mv   its magnitude
*   hysteresis_mv   the flip point after a 1 less the flip point after a 0 (memory of the last decision)
*   delay_cmp_ns    strobe rise (50 %) to cmp (50 %) at +-0.5 LSB (4.6875 mV) about the flip point,
*                   the slower sign
*   delay_clk_ns    the same from the bench clock, so with the clock_buffer
*   strobe_edge_ps  10-90 % rise of the strobe; en_delay_ps, en_b_delay_ps, en_skew_ps: sample's fall to
*                   en's fall and en_b's rise, and their difference
*   clatch_ff       the sr_latch's input capacitance on each strongarm output (its first inverter's gates)
*   p_cmp_uw        strongarm + sr_latch power at the 20 MHz strobe, one decision a period
* Run it with --seed N for a mismatch sample; without one it shows the chain's systematic offset.
* The bench clock is the specification's: 20 MHz, 50 %, 100 ps edges. Each bisection step is its own
* transient of two strobes: the first, at -50 or +50 mV, leaves cmp at 0 or 1; the second, at the trial
* input, decides. 14 steps from +-30 mV resolve 4 uV.

.param lsb = {2.4/256}
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}
vclk clk 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
* sample from the SAR logic at vddd levels: tracking until 10.3 ns, then low for the whole run, so
* the clock_buffer passes the three strobes (it holds the strobe low while sample is high)
vsample sample 0 pulse({vddd} 0 10.3n 100p 100p 199.8n 400n)
xcb clk sample strobe en en_b vddb 0 clock_buffer
cen en 0 60f
cenb en_b 0 130f
* the switches' gates, as spice/clock_buffer.spice estimates them: en 60 fF, en_b 130 fF

* inputs: 0.9 V common mode; before 50 ns the differential input is v(pre), after it v(trial)
vcm cm 0 0.9
vpre pre 0 dc 0
vtrial trial 0 dc 0
* for the delay run: -0.5 LSB at the first strobe (25 ns), +0.5 LSB at the second, -0.5 LSB at the third
vfix fix 0 pwl(0 {-lsb/2} 60n {-lsb/2} 60.1n {lsb/2} 110n {lsb/2} 110.1n {-lsb/2})
vdmode dmode 0 dc 0
voff off 0 dc 0
bvd vdiff 0 v = v(dmode)*(v(fix) + v(off)) + (1-v(dmode))*(time < 50n ? v(pre) : v(trial))
einp inp cm vdiff 0 0.5
einn inn cm vdiff 0 -0.5

xcmp inp inn strobe outp outn vddc 0 strongarm
* wire-up: outp -> s_b, outn -> r_b; q is cmp
xsr outp outn q qb vddc 0 sr_latch
cq q 0 2f
cqb qb 0 2f
* 2 fF: wiring to the logic's input bridge
.ic v(q)={vdd} v(qb)=0

.control
set noaskquit
op
let v0 = v(vddc)
set vddv = "$&v0"
let v0 = @m.xsr.xbs1n.msky130_fd_pr__nfet_01v8[cgg] + @m.xsr.xbs1p.msky130_fd_pr__pfet_01v8[cgg]
let clatch_ff = 1e15*v0
echo "clatch_ff = $&clatch_ff"
let vh = 0.5*$vddv
set vhs = "$&vh"
* ---------- two bisections: the strobe at 25 ns sets cmp (pre = +-50 mV), the one at 75 ns decides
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
let off = ($flip1 + $flip0)/2
set offs = "$&off"
let offset_mv = 1e3*off
let offset_abs_mv = 1e3*abs(off)
let hysteresis_mv = 1e3*($flip1 - $flip0)
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"
echo "hysteresis_mv = $&hysteresis_mv"
* ---------- the chain at +-0.5 LSB about the flip point: delays, edges, power
alter voff dc = $offs
alter vdmode dc = 1
delete all
save v(strobe) v(clk) v(q) v(sample) v(en) v(en_b) i(vddc)
tran 10p 140n
let vh = 0.5*$vddv
let v10 = 0.1*$vddv
let v90 = 0.9*$vddv
meas tran drise trig v(strobe) val=$&vh rise=1 td=70n targ v(q) val=$&vh rise=1 td=70n
meas tran dfall trig v(strobe) val=$&vh rise=1 td=120n targ v(q) val=$&vh fall=1 td=120n
meas tran dclk trig v(clk) val=$&vh rise=1 td=70n targ v(q) val=$&vh rise=1 td=70n
meas tran dclk2 trig v(clk) val=$&vh rise=1 td=120n targ v(q) val=$&vh fall=1 td=120n
let delay_cmp_ns = 1e9*max(drise, dfall)
let delay_clk_ns = 1e9*max(dclk, dclk2)
echo "delay_cmp_ns = $&delay_cmp_ns"
echo "delay_clk_ns = $&delay_clk_ns"
meas tran str_rise trig v(strobe) val=$&v10 rise=2 targ v(strobe) val=$&v90 rise=2
let strobe_edge_ps = 1e12*str_rise
echo "strobe_edge_ps = $&strobe_edge_ps"
meas tran en_d trig v(sample) val=$&vh fall=1 targ v(en) val=$&vh fall=1
meas tran enb_d trig v(sample) val=$&vh fall=1 targ v(en_b) val=$&vh rise=1
let en_delay_ps = 1e12*en_d
let en_b_delay_ps = 1e12*enb_d
let en_skew_ps = 1e12*(enb_d - en_d)
echo "en_delay_ps = $&en_delay_ps"
echo "en_b_delay_ps = $&en_b_delay_ps"
echo "en_skew_ps = $&en_skew_ps"
meas tran q_cmp integ i(vddc) from=50n to=100n
let p_cmp_uw = -1e6*$vddv*q_cmp/50e-9
echo "p_cmp_uw = $&p_cmp_uw"
rusage time
.endc
.end

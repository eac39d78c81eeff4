model comparator: offset, its supply slope and the decision time of sar_core's comparator
* ---------------------------------------------------------------------------------------------
* comparator.spice: flip point of strongarm and latch, by bisection
* ---------------------------------------------------------------------------------------------

* ---- supplies and levels --------------------------------------------------------------------
* switches open, so the strobe runs on the bench clock
vdd1 vdda   0 {vdd}
vss1 vss    0 0
vr   vref   0 {vref}
vrn  vrefn  0 0
vsmp sample 0 0
vclkb clk_b 0 pulse(0 {vdd} 25.0013n 100p 100p 24.9n 50n)
rclk  clk_b clk 50
vdp  dp     0 0
vdn  dn     0 {vdd}
vip  vinp   0 0.9
vin  vinn   0 0.9

* ---- differential input ---------------------------------------------------------------------
* top plates held through 100 Ohm at 0.9 V +- diff / 2, diff = trial + span * stair: the first
* strobe sees the trial less 30 mV, so every trial starts from a 0, the second the trial itself
vctr  ctr   0 0
vspan span  0 30m
vstair stair 0 pwl(0 -1 50n -1 51n 0)
bdp   hp    0 v = 0.9 + 0.5 * (v(ctr) + v(span) * v(stair))
bdn   hn    0 v = 0.9 - 0.5 * (v(ctr) + v(span) * v(stair))
rhp   hp    top_p 100
rhn   hn    top_n 100

* ---- device under test ----------------------------------------------------------------------
.global top_p top_n
xcore vinp vinn vref vrefn clk sample dp dn dn dn dn dn dn dp dn dn dn dn dn dn cmp
+ vdda vss sar_core

* ---- control --------------------------------------------------------------------------------
* A bisection of 9 trials between -30 and +30 mV at vdd, vdd + 0.1 V and vdd - 0.1 V; each trial
* is a run of its own from the operating point, so no trial remembers another. cmp is read 10 ns
* after the second strobe.
.csparam vnom  = {vdd}
.csparam vhigh = {vdd + 0.1}
.csparam vlow  = {vdd - 0.1}
.control
set noaskquit
save v(cmp) v(clk)
let vhalf = vnom / 2
echo "# level flip_v" > flips.txt
foreach level vnom vhigh vlow
  let supply = $level
  alter vdd1 dc = $&supply
  let lo = -30m
  let hi = 30m
  let k = 0
  while k < 9
    let mid = (lo + hi) / 2
    alter vctr dc = $&mid
    tran 0.1n 86n 0 0.1n
    meas tran cnow find v(cmp) at=85n
    if cnow > vhalf
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let k = k + 1
  end
  let flip = (lo + hi) / 2
  echo "$level $&flip" >> flips.txt

  * decision time at half an LSB over the flip, at vdd
  if supply = vnom
    let over = flip + 4.6875m
    alter vctr dc = $&over
    tran 0.1n 86n 0 0.1n
    meas tran tclk when v(clk)=$&vhalf rise=2
    meas tran tcmp when v(cmp)=$&vhalf rise=1 td=70n
    let t_dec = (tcmp - tclk) * 1e9
    echo "t_dec $&t_dec" > decision.txt
    destroy all
  end
end
rusage time
.endc

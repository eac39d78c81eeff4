rsource: largest source resistance that tracks a full-scale step to 0.25 LSB
* ---------------------------------------------------------------------------------------------
* rsource.spice: tracking error against the source resistance
* ---------------------------------------------------------------------------------------------
* Fourteen copies of the analog top, each with its own source resistance rs in series with both
* input pins, seven values in two directions. Each copy samples one full-scale input (+1.2 V or
* -1.2 V differential), converts it as one step to the bottom-plate pattern of code 255 or 0
* (the top plates then sit at the common mode), sees the opposite full-scale input from 400 ns,
* and at DONE (600 ns) gets back the SAMPLE pattern, which kicks its top plates out to the old
* input, while its switches close. The error is the differential top plate less the input at the
* clock edge that ends SAMPLE (700 ns), before the switches open. rsource_max_ohm interpolates
* log(error) between the two copies around 0.25 LSB (2.34 mV).

* --- includes ------------------------------------------------------------------------------
.include ../spice/sar_core.spice

* --- options -------------------------------------------------------------------------------
.options method=gear

* --- parameters ----------------------------------------------------------------------------
* logic timing as in benches/track.spice: outputs move 0.576 ns after each clk fall, 0.23 ns ramps
.param t_logic = 0.576n
.param t_ramp  = 0.23n
.param t_conv  = 220n
.param t_done  = {600n + t_logic}
.param t_step  = 400n

* --- test equipment ------------------------------------------------------------------------
* one copy: the source resistance on each pin, then the analog top
.subckt leg ap an clk sample p7 p6 n7 n6 vref vrefn vdda rs=50
rp ap vinp {rs}
rn an vinn {rs}
xcore vinp vinn vref vrefn clk sample p7 p6 p6 p6 p6 p6 p6 n7 n6 n6 n6 n6 n6 n6 cmp vdda 0
+ sar_core
.ends leg

* --- sources -------------------------------------------------------------------------------
* supplies and reference
vdda  vdda  0 {vdd}
vrefp vref  0 {vref}
vrefm vrefn 0 0

* 20 MHz clock through 50 Ohm
vclk  clk_b 0 pulse(0 {vddd} 25.0013n 100p 100p 24.9n 50n)
rclk  clk_b clk 50

* sample: tracking to the edge at 200 ns, and again from DONE to the edge at 700 ns
vsmp  sample 0 pwl(0 {vddd} {200n + t_logic} {vddd} {200n + t_logic + t_ramp} 0
+ {t_done} 0 {t_done + t_ramp} {vddd} {700n + t_logic} {vddd} {700n + t_logic + t_ramp} 0)

* inputs: +1.2 V then -1.2 V (up_*), and the reverse (dn_*)
vupp  up_p 0 pwl(0 1.5 {t_step} 1.5 {t_step + 1n} 0.3)
vupn  up_n 0 pwl(0 0.3 {t_step} 0.3 {t_step + 1n} 1.5)
vdnp  dn_p 0 pwl(0 0.3 {t_step} 0.3 {t_step + 1n} 1.5)
vdnn  dn_n 0 pwl(0 1.5 {t_step} 1.5 {t_step + 1n} 0.3)

* bottom-plate inputs (0 puts a plate at vref): SAMPLE pattern, then code 255 (up) or 0 (dn)
vhi   hi 0 {vddd}
vlo   lo 0 0
vstep to_hi 0 pwl(0 0 {t_conv} 0 {t_conv + t_ramp} {vddd} {t_done} {vddd} {t_done + t_ramp} 0)
vback to_lo 0 pwl(0 {vddd} {t_conv} {vddd} {t_conv + t_ramp} 0 {t_done} 0 {t_done + t_ramp} {vddd})

* --- device under test ---------------------------------------------------------------------
* bit 7 and bits 6..1 of each side: up ends with P all at vrefn, N all at vref; dn the reverse
xu1 up_p up_n clk sample to_hi hi lo to_lo vref vrefn vdda leg rs=50
xu2 up_p up_n clk sample to_hi hi lo to_lo vref vrefn vdda leg rs=300
xu3 up_p up_n clk sample to_hi hi lo to_lo vref vrefn vdda leg rs=600
xu4 up_p up_n clk sample to_hi hi lo to_lo vref vrefn vdda leg rs=1000
xu5 up_p up_n clk sample to_hi hi lo to_lo vref vrefn vdda leg rs=1500
xu6 up_p up_n clk sample to_hi hi lo to_lo vref vrefn vdda leg rs=2200
xu7 up_p up_n clk sample to_hi hi lo to_lo vref vrefn vdda leg rs=3300
xd1 dn_p dn_n clk sample lo to_lo to_hi hi vref vrefn vdda leg rs=50
xd2 dn_p dn_n clk sample lo to_lo to_hi hi vref vrefn vdda leg rs=300
xd3 dn_p dn_n clk sample lo to_lo to_hi hi vref vrefn vdda leg rs=600
xd4 dn_p dn_n clk sample lo to_lo to_hi hi vref vrefn vdda leg rs=1000
xd5 dn_p dn_n clk sample lo to_lo to_hi hi vref vrefn vdda leg rs=1500
xd6 dn_p dn_n clk sample lo to_lo to_hi hi vref vrefn vdda leg rs=2200
xd7 dn_p dn_n clk sample lo to_lo to_hi hi vref vrefn vdda leg rs=3300

* --- measurements and control --------------------------------------------------------------
.control
tran 0.5n 701n
rusage time

* error of each copy at the clock edge, the worse direction, in mV
let rs = vector(7)
let rs[0] = 50
let rs[1] = 300
let rs[2] = 600
let rs[3] = 1000
let rs[4] = 1500
let rs[5] = 2200
let rs[6] = 3300
let err = vector(7)
let k = 1
while k <= 7
  let up = abs(v(xu$&k.xcore.top_p) - v(xu$&k.xcore.top_n) - v(up_p) + v(up_n))
  let dn = abs(v(xd$&k.xcore.top_p) - v(xd$&k.xcore.top_n) - v(dn_p) + v(dn_n))
  meas tran e_up find up at=700.05n
  meas tran e_dn find dn at=700.05n
  let err[k - 1] = 1e3 * max(e_up, e_dn)
  let r_now = rs[k - 1]
  let e_now = err[k - 1]
  echo "err_r$&r_now""_mv = $&e_now"
  let k = k + 1
end

* crossing of 0.25 LSB, log(error) linear in rs
let limit = 0.25 * 9.375
let rmax = 0
let k = 1
while k < 7
  if err[k - 1] <= limit
    if err[k] > limit
      let rmax = rs[k - 1] + (rs[k] - rs[k - 1]) * ln(limit / err[k - 1]) / ln(err[k] / err[k - 1])
    end
  end
  let k = k + 1
end
echo "err_limit_mv = $&limit"
echo "rsource_max_ohm = $&rmax"
.endc
.end

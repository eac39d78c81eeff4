rsource: largest source resistance that tracks a full-scale step to 0.25 LSB
* ---------------------------------------------------------------------------------------------
* rsource.spice: tracking error against the source resistance
* ---------------------------------------------------------------------------------------------
* Each copy samples a full-scale input, steps to code 255 or 0, sees the opposite full scale from
* 400 ns, and at DONE (600 ns) gets the SAMPLE pattern back, which kicks its plates out to the old
* input as its switches close. The error is read at the edge that ends SAMPLE (700 ns).

* ---- includes -------------------------------------------------------------------------------
.include ../spice/sar_core.spice

* ---- options --------------------------------------------------------------------------------
.options method=gear

* ---- parameters -----------------------------------------------------------------------------
* logic timing as in benches/track.spice: outputs move 0.796 ns after each clk fall, 0.23 ns ramps
.param t_logic = 0.796n
.param t_ramp  = 0.23n
.param t_conv  = 220n
.param t_done  = {600n + t_logic}
.param t_step  = 400n

* ---- test equipment -------------------------------------------------------------------------
* one copy with its source resistance
.subckt leg ap an clk sample p7 p6 n7 n6 vref vrefn vdda rs=50
rp ap vinp {rs}
rn an vinn {rs}
xcore vinp vinn vref vrefn clk sample p7 p6 p6 p6 p6 p6 p6 n7 n6 n6 n6 n6 n6 n6 cmp vdda 0
+ sar_core
.ends leg

* ---- sources --------------------------------------------------------------------------------
* supplies and reference
vdda  vdda  0 {vdd}
vrefp vref  0 {vref}
vrefm vrefn 0 0

* 20 MHz clock through 50 Ohm
vclk  clk_b 0 pulse(0 {vddd} 25.0013n 100p 100p 24.9n 50n)
rclk  clk_b clk 50

* sample, tracking to 200 ns and from DONE
vsmp  sample 0 pwl(0 {vddd} {200n + t_logic} {vddd} {200n + t_logic + t_ramp} 0
+ {t_done} 0 {t_done + t_ramp} {vddd} {700n + t_logic} {vddd} {700n + t_logic + t_ramp} 0)

* full-scale inputs, up and down
vupp  up_p 0 pwl(0 1.5 {t_step} 1.5 {t_step + 1n} 0.3)
vupn  up_n 0 pwl(0 0.3 {t_step} 0.3 {t_step + 1n} 1.5)
vdnp  dn_p 0 pwl(0 0.3 {t_step} 0.3 {t_step + 1n} 1.5)
vdnn  dn_n 0 pwl(0 1.5 {t_step} 1.5 {t_step + 1n} 0.3)

* bottom plates: SAMPLE, code 255 or 0
vhi   hi 0 {vddd}
vlo   lo 0 0
vstep to_hi 0 pwl(0 0 {t_conv} 0 {t_conv + t_ramp} {vddd} {t_done} {vddd} {t_done + t_ramp} 0)
vback to_lo 0 pwl(0 {vddd} {t_conv} {vddd} {t_conv + t_ramp} 0 {t_done} 0 {t_done + t_ramp} {vddd})

* ---- device under test ----------------------------------------------------------------------
* seven source resistances each way: up ends with P at vrefn, N at vref; dn the reverse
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

* ---- measurements and control ---------------------------------------------------------------
.control
tran 0.5n 701n
rusage time

* error at the clock edge, worse direction
let rs = vector(7)
let rs[0] = 50
let rs[1] = 300
let rs[2] = 600
let rs[3] = 1000
let rs[4] = 1500
let rs[5] = 2200
let rs[6] = 3300
let err = vector(7)
meas tran sup_p find v(up_p) at=700.05n
meas tran sup_n find v(up_n) at=700.05n
meas tran sdn_p find v(dn_p) at=700.05n
meas tran sdn_n find v(dn_n) at=700.05n
* each copy's top plates at the edge (written out: ngspice does not expand a variable inside a
* node name)
meas tran tup_p1 find v(xu1.xcore.top_p) at=700.05n
meas tran tup_n1 find v(xu1.xcore.top_n) at=700.05n
meas tran tdn_p1 find v(xd1.xcore.top_p) at=700.05n
meas tran tdn_n1 find v(xd1.xcore.top_n) at=700.05n
let err[0] = 1e3 * max(abs(tup_p1 - tup_n1 - sup_p + sup_n), abs(tdn_p1 - tdn_n1 - sdn_p + sdn_n))
meas tran tup_p2 find v(xu2.xcore.top_p) at=700.05n
meas tran tup_n2 find v(xu2.xcore.top_n) at=700.05n
meas tran tdn_p2 find v(xd2.xcore.top_p) at=700.05n
meas tran tdn_n2 find v(xd2.xcore.top_n) at=700.05n
let err[1] = 1e3 * max(abs(tup_p2 - tup_n2 - sup_p + sup_n), abs(tdn_p2 - tdn_n2 - sdn_p + sdn_n))
meas tran tup_p3 find v(xu3.xcore.top_p) at=700.05n
meas tran tup_n3 find v(xu3.xcore.top_n) at=700.05n
meas tran tdn_p3 find v(xd3.xcore.top_p) at=700.05n
meas tran tdn_n3 find v(xd3.xcore.top_n) at=700.05n
let err[2] = 1e3 * max(abs(tup_p3 - tup_n3 - sup_p + sup_n), abs(tdn_p3 - tdn_n3 - sdn_p + sdn_n))
meas tran tup_p4 find v(xu4.xcore.top_p) at=700.05n
meas tran tup_n4 find v(xu4.xcore.top_n) at=700.05n
meas tran tdn_p4 find v(xd4.xcore.top_p) at=700.05n
meas tran tdn_n4 find v(xd4.xcore.top_n) at=700.05n
let err[3] = 1e3 * max(abs(tup_p4 - tup_n4 - sup_p + sup_n), abs(tdn_p4 - tdn_n4 - sdn_p + sdn_n))
meas tran tup_p5 find v(xu5.xcore.top_p) at=700.05n
meas tran tup_n5 find v(xu5.xcore.top_n) at=700.05n
meas tran tdn_p5 find v(xd5.xcore.top_p) at=700.05n
meas tran tdn_n5 find v(xd5.xcore.top_n) at=700.05n
let err[4] = 1e3 * max(abs(tup_p5 - tup_n5 - sup_p + sup_n), abs(tdn_p5 - tdn_n5 - sdn_p + sdn_n))
meas tran tup_p6 find v(xu6.xcore.top_p) at=700.05n
meas tran tup_n6 find v(xu6.xcore.top_n) at=700.05n
meas tran tdn_p6 find v(xd6.xcore.top_p) at=700.05n
meas tran tdn_n6 find v(xd6.xcore.top_n) at=700.05n
let err[5] = 1e3 * max(abs(tup_p6 - tup_n6 - sup_p + sup_n), abs(tdn_p6 - tdn_n6 - sdn_p + sdn_n))
meas tran tup_p7 find v(xu7.xcore.top_p) at=700.05n
meas tran tup_n7 find v(xu7.xcore.top_n) at=700.05n
meas tran tdn_p7 find v(xd7.xcore.top_p) at=700.05n
meas tran tdn_n7 find v(xd7.xcore.top_n) at=700.05n
let err[6] = 1e3 * max(abs(tup_p7 - tup_n7 - sup_p + sup_n), abs(tdn_p7 - tdn_n7 - sdn_p + sdn_n))
let k = 0
while k < 7
  let r_now = rs[k]
  let e_now = err[k]
  echo -n "err_r$&r_now"
  echo "_mv = $&e_now"
  let k = k + 1
end

.endc
.end

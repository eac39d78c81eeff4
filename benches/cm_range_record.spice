* ---------------------------------------------------------------------------------------------
* cm_range_record.spice: code centres at two input common modes
* ---------------------------------------------------------------------------------------------
* The including deck sets cm_lo and cm_hi.

* ---- parameters -----------------------------------------------------------------------------
.param vsup     = {vdd}
.param rip_amp  = 0
.param rip_on   = 0
.param sigma_on = 1
.param t_slow   = 1

* ---- includes -------------------------------------------------------------------------------
.include frame.spice
.include logic_cosim.spice

* ---- sources --------------------------------------------------------------------------------
* Twelve conversions a common mode, cm_lo then cm_hi: the centres of codes 2 37 73 109 146 182
* 218 253, then +1.21, -1.21, +1.5 and -1.5 V. Each input starts 1 ns after the previous DONE.
* conversion index, its common mode and its differential input
.func conv(t) {floor(max(t - 101n, 0) / 500n)}
.func slot(i) {i - 12 * floor(i / 12)}
.func common(i) {i < 12 ? cm_lo : cm_hi}
* code centres (c - 127.5) x 9.375 mV, written out: a .func inside another's ternary fails in ngspice
.func level(j) {j < 0.5 ? -1.1765625 : j < 1.5 ? -0.8484375 : j < 2.5 ? -0.5109375 : j < 3.5 ? -0.1734375 :
+ j < 4.5 ? 0.1734375 : j < 5.5 ? 0.5109375 : j < 6.5 ? 0.8484375 : j < 7.5 ? 1.1765625 :
+ j < 8.5 ? 1.21 : j < 9.5 ? -1.21 : j < 10.5 ? 1.5 : -1.5}
bvp ain_p 0 v = common(conv(time)) + 0.5 * level(slot(conv(time)))
bvn ain_n 0 v = common(conv(time)) - 0.5 * level(slot(conv(time)))

* ---- control --------------------------------------------------------------------------------
.control
tran 1n 12.16u
rusage time
let vdiff = v(ain_p) - v(ain_n)
let vcm = (v(ain_p) + v(ain_n)) / 2

* codes
let k = 0
echo "conv cm_v input_v code" > codes.txt
while k < 24
  let ts = 200n + k * 500n
  let tc = 625n + k * 500n
  meas tran vin_now find vdiff at=$&ts
  meas tran cm_now find vcm at=$&ts
  meas tran code_now find v(code) at=$&tc
  echo $&k $&cm_now $&vin_now $&code_now >> codes.txt
  let k = k + 1
end
.endc
.end

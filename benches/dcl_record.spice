* ---------------------------------------------------------------------------------------------
* dcl_record.spice: the two 32-conversion DC records
* ---------------------------------------------------------------------------------------------
* The including deck sets vin_off, a differential offset added to every input.

* ---- parameters -----------------------------------------------------------------------------
.param vsup = {vdd}
.param rip_amp = 0
.param rip_on = 0
.param sigma_on = 1
.param t_slow = 1

* ---- includes -------------------------------------------------------------------------------
.include frame.spice
.include logic_cosim.spice

* ---- sources --------------------------------------------------------------------------------
* Record A, conversions 0..31: the centres of codes 8k+4. Record B, 32..63: codes 8k + (k mod 8),
* so every low-bit pattern appears and a fault in bits 2..0 can't hide behind record A's 100.
* Each input starts 1 ns after the previous DONE (tracking ~99 ns).
* conversion index, code asked for, and its centre as a differential voltage (1 LSB = 2.4 V / 256)
.func conv(t) {floor(max(t - 101n, 0) / 500n)}
.func kk(i) {i < 32 ? i : i - 32}
.func asked(i) {i < 32 ? 8 * kk(i) + 4 : 8 * kk(i) + kk(i) - 8 * floor(kk(i) / 8)}
.func centre(c) {(c + 0.5 - 128) * 2.4 / 256}
bvp ain_p 0 v = 0.9 + 0.5 * (centre(asked(conv(time))) + vin_off)
bvn ain_n 0 v = 0.9 - 0.5 * (centre(asked(conv(time))) + vin_off)

* ---- control --------------------------------------------------------------------------------
.control
tran 1n 32.16u
rusage time
* input at each sampling edge, code at valid
let vdiff = v(ain_p) - v(ain_n)
let k = 0
echo "conv input_v code" > codes.txt
while k < 64
  let ts = 200n + k * 500n
  let tc = 625n + k * 500n
  meas tran vin_now find vdiff at=$&ts
  meas tran code_now find v(code) at=$&tc
  echo $&k $&vin_now $&code_now >> codes.txt
  let k = k + 1
end
.endc
.end

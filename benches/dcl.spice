dcl: DC linearity, 2 x 32 conversions, best-fit line (rows dc_fit_err, dc_gain_err)
* The specification's DC row: every corner, transistors, over 32 DC conversions across the range
* each code within 1 LSB of the best-fit line and gain error within 5 %.
* Record A (the architecture's bench conditions): the centres of codes 8k+4, k = 0..31.
* Record B (second review, case 1): the centres of codes 8k + (k mod 8), so every low-bit pattern
* appears and a fault in bits 2..0 can't hide behind the 100 of record A.
* Conversion i (0..63) takes record A's k = i, then record B's k = i - 32. The input of conversion i
* is applied 1 ns after the falling edge that enters DONE of conversion i-1 (tracking ~ 99 ns).
* No aggressor: the row doesn't name one. The package, both decaps and the logic's current are on.
* Writes codes.txt (conversion, input at its sampling edge, code) for the post script, and the CPU
* time; the post script prints
* fit_err_lsb, gain_err_pct (the worse of the two records), each record's own, end codes and gain.

.param vsup = {vdd}
.param rip_amp = 0
.param rip_on = 0
.param sigma_on = 1
.param t_slow = 1
.include frame.spice
.include logic_cosim.spice

* conversion index, code asked for, and its centre as a differential voltage (1 LSB = 2.4 V / 256)
.func conv(t) {floor(max(t - 101n, 0) / 500n)}
.func kk(i) {i < 32 ? i : i - 32}
.func asked(i) {i < 32 ? 8 * kk(i) + 4 : 8 * kk(i) + kk(i) - 8 * floor(kk(i) / 8)}
.func centre(c) {(c + 0.5 - 128) * 2.4 / 256}
bvp ain_p 0 v = 0.9 + 0.5 * centre(asked(conv(time)))
bvn ain_n 0 v = 0.9 - 0.5 * centre(asked(conv(time)))

.control
tran 1n 32.16u
rusage time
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

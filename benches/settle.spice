settle: top-plate settling at every strobe against the same step held 400 ns (row settle_err)
* The specification's settling row: slow corner, the array (extracted once drawn; the schematic
* until then) with its drivers, the comparator's input, the tgates and the package: the top plate is
* within 0.25 LSB of its final value at every strobe.
* Method: six conversions at 20 MHz (the DAC steps at the falling edge plus the logic's delay, the
* strobe 25 ns later), then the same six inputs converted again with the clock's low phase
* stretched to 400 ns (t_slow), so every DAC step is held 400 ns before its strobe. Noise is off, so
* both passes decide the same bits and take the same steps. The error at strobe m of conversion i is
* the differential top-plate voltage at the start of that strobe's rising edge, fast pass minus
* slow pass; the post script prints err_lsb (the largest, in LSB of 9.375 mV) and where it is.
* Inputs: the centres of codes 0, 127, 128, 255, 85, 170.
* Timing: fast conversion i samples at 200 ns + 500 ns i (i = 0..5), strobes at 225 ns + 500 ns i
* + 50 ns m (m = 0..7, bits 7..0). t_slow = 3150 ns ends the DONE of conversion 5; slow conversion j
* samples at 3575 ns + 4250 ns j, strobes at 3975 ns + 4250 ns j + 425 ns m.
.param vsup = {vdd}
.param rip_amp = 0
.param rip_on = 0
.param sigma_on = 0
.param t_slow = 3150n
.include frame.spice
.include logic_cosim.spice
.func centre(c) {(c + 0.5 - 128) * 2.4 / 256}
.func pick(j) {j < 0.5 ? 0 : j < 1.5 ? 127 : j < 2.5 ? 128 : j < 3.5 ? 255 : j < 4.5 ? 85 : 170}
* which of the six inputs: fast pass from 101 ns + 500 ns i, slow pass from 3101 ns + 4250 ns j
.func which(t) {t < 3101n ? floor(max(t - 101n, 0) / 500n) : floor((t - 3101n) / 4250n)}
bvp ain_p 0 v = 0.9 + 0.5 * centre(pick(which(time)))
bvn ain_n 0 v = 0.9 - 0.5 * centre(pick(which(time)))

.control
tran 1n 29.2u
rusage time
let vtop = v(top_p) - v(top_n)
let i = 0
echo "conv strobe fast_v slow_v code" > strobes.txt
while i < 6
  let m = 0
  let tc = 625n + i * 500n
  meas tran code_now find v(code) at=$&tc
  while m < 8
    let tf = 225n + i * 500n + m * 50n
    let tsl = 3975n + i * 4250n + m * 425n
    meas tran vf find vtop at=$&tf
    meas tran vs find vtop at=$&tsl
    echo $&i $&m $&vf $&vs $&code_now >> strobes.txt
    let m = m + 1
  end
  let i = i + 1
end
.endc
.end

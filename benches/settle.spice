settle: top-plate settling at every strobe against the same step held 400 ns (row settle_err)
* ---------------------------------------------------------------------------------------------
* settle.spice: top-plate settling at every strobe
* ---------------------------------------------------------------------------------------------
* Six conversions at 20 MHz, then the same six with the clock's low phase stretched to 400 ns,
* so every DAC step is held 400 ns before its strobe. Noise is off, so both passes take the same
* steps; the error at a strobe is the fast pass's top-plate difference less the slow pass's.

* ---- parameters -----------------------------------------------------------------------------
.param vsup = {vdd}
.param rip_amp = 0
.param rip_on = 0
* noise off
.param sigma_on = 0
* slow clock after conversion 5
.param t_slow = 3150n

* ---- includes -------------------------------------------------------------------------------
.include frame.spice
.include logic_cosim.spice

* ---- sources --------------------------------------------------------------------------------
* centres of codes 0, 127, 128, 255, 85 and 170
.func centre(c) {(c + 0.5 - 128) * 2.4 / 256}
.func pick(j) {j < 0.5 ? 0 : j < 1.5 ? 127 : j < 2.5 ? 128 : j < 3.5 ? 255 : j < 4.5 ? 85 : 170}
* input index: fast pass from 101 ns + 500 ns i, slow pass from 3101 ns + 4250 ns j
.func which(t) {t < 3101n ? floor(max(t - 101n, 0) / 500n) : floor((t - 3101n) / 4250n)}
bvp ain_p 0 v = 0.9 + 0.5 * centre(pick(which(time)))
bvn ain_n 0 v = 0.9 - 0.5 * centre(pick(which(time)))

* ---- control --------------------------------------------------------------------------------
.control
tran 1n 29.2u
rusage time
* Strobe m (bits 7..0) of conversion i at 225 ns + 500 ns i + 50 ns m in the fast pass, at
* 3975 ns + 4250 ns i + 425 ns m in the slow one, each read at the start of its rising edge.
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

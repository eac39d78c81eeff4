offset: untrimmed offset of the whole converter, one mismatch sample (row offset, 30 samples)
* ---------------------------------------------------------------------------------------------
* offset.spice: untrimmed offset of the whole converter
* ---------------------------------------------------------------------------------------------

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
* Eight inputs x_k = -0.5 + k/8 LSB about the 127/128 edge. With code = floor(x + 128 - o), the
* mean of (x + 127.5 - code) over them is the offset o, to 1/8 LSB, whatever o is.
.func conv(t) {floor(max(t - 101n, 0) / 500n)}
.func xlsb(i) {-0.5 + i / 8}
bvp ain_p 0 v = 0.9 + 0.5 * xlsb(conv(time)) * 2.4 / 256
bvn ain_n 0 v = 0.9 - 0.5 * xlsb(conv(time)) * 2.4 / 256

* ---- control --------------------------------------------------------------------------------
.control
tran 1n 4.16u
rusage time
* input at each sampling edge, code at valid
let vdiff = v(ain_p) - v(ain_n)
let k = 0
echo "conv input_v code" > codes.txt
while k < 8
  let ts = 200n + k * 500n
  let tc = 625n + k * 500n
  meas tran vin_now find vdiff at=$&ts
  meas tran code_now find v(code) at=$&tc
  echo $&k $&vin_now $&code_now >> codes.txt
  let k = k + 1
end
.endc
.end

offset: untrimmed offset of the whole converter, one mismatch sample (row offset, 30 samples)
* The specification's stretch row: untrimmed offset within 2 LSB over the mismatch run (30 samples
* at tt with the kit's mismatch models and fixed seeds; signoff draws them).
* Short search: eight conversions at x_k = -0.5 + k/8 LSB (k = 0..7) about the 127/128 edge (0 V).
* For a quantiser code = floor(x + 128 - o) with offset o (LSB), the mean over x evenly spread across
* one LSB of (x + 127.5 - code) is o, to 1/8 LSB; it holds whatever o is. The post script prints
* offset_lsb = |o| and offset_signed_lsb = o (positive: the edge sits above 0 V).
.param vsup = {vdd}
.param rip_amp = 0
.param rip_on = 0
.param sigma_on = 1
.param t_slow = 1
.include frame.spice
.include logic_cosim.spice
.func conv(t) {floor(max(t - 101n, 0) / 500n)}
.func xlsb(i) {-0.5 + i / 8}
bvp ain_p 0 v = 0.9 + 0.5 * xlsb(conv(time)) * 2.4 / 256
bvn ain_n 0 v = 0.9 - 0.5 * xlsb(conv(time)) * 2.4 / 256

.control
tran 1n 4.16u
rusage time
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

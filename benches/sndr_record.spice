* sndr_record: the specification's 32-point sine record, shared by benches/sndr.spice (aggressor
* running) and benches/sndr_quiet.spice (no aggressor, same seeds: design review R2). Not a deck.
* Input: 1.2 V differential amplitude (full scale, never scaled to the converter's own range),
* 7/32 of fs = 437.5 kHz, common mode 0.9 V, phase pi/32 at the falling edge that ends SAMPLE of the
* first recorded conversion (200 ns): 5.625 deg there, so -25.875 deg at t = 0 (0.0875 cycles earlier).
* 32 conversions sample at 200 ns + i*500 ns and are read at 625 ns + i*500 ns.
.param vsup = {vdd}
.param rip_amp = 0
.param rip_on = 0
.param sigma_on = 1
.param t_slow = 1
.include frame.spice
.include logic_cosim.spice
vinp ain_p 0 dc 0.9 sin(0.9 0.6 437.5k 0 0 -25.875)
vinn ain_n 0 dc 0.9 sin(0.9 -0.6 437.5k 0 0 -25.875)

.control
tran 1n 16.16u
rusage time
let vdiff = v(ain_p) - v(ain_n)
* the sampling instant: the tgates' nmos gate (en) crossing vdda/2 after the edge that ends SAMPLE
meas tran t_clk_fall when v(clk) = 0.9 fall = 4
meas tran t_en_fall when v(xcore.en) = 0.9 fall = 1 td = 190n
let t_sample_delay_ns = (t_en_fall - t_clk_fall) * 1e9
print t_sample_delay_ns
let k = 0
echo "conv input_v code" > codes.txt
while k < 32
  let ts = 200n + k * 500n
  let tc = 625n + k * 500n
  meas tran vin_now find vdiff at=$&ts
  meas tran code_now find v(code) at=$&tc
  echo $&k $&vin_now $&code_now >> codes.txt
  let k = k + 1
end
.endc

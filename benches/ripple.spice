ripple: 100 mV pp 1 MHz on both supplies with the aggressor running, mid-scale code (row ripple_shift)
* The specification's ripple row: every corner, transistors, 100 mV peak-to-peak 1 MHz ripple on both
* supplies in phase, its trough inside the range, aggressor running: the mid-scale code moves at most
* 1 LSB over 32 conversions. Input: the centre of code 128 (+4.6875 mV differential).
* Conversion 0 (samples at 200 ns) is the quiet code: no ripple, no aggressor yet. The aggressor's
* first edge is at 655 ns, after that code is read (625 ns). The ripple starts at its rising zero
* crossing at 950 ns, so its peak is at the sampling instant of conversion 2 (1200 ns); conversion 1
* sees a partial ripple and is not counted. Conversions 2..33 are the 32 counted.
* Supplies: centred on the corner's vdd, moved in to 1.67 V / 1.93 V so the whole wave stays inside
* 1.62 .. 1.98 V. The post script prints code_shift_lsb (largest |code - quiet code|), the quiet
* code, the range of the 32 codes and the CPU time.
.param vsup = {min(max(vdd, 1.67), 1.93)}
.param rip_amp = 0.05
.param rip_on = 950n
.param sigma_on = 1
.param t_slow = 1
.include frame.spice
.include logic_cosim.spice
xagg vddd vss aggressor td=655n vhigh={vsup}
vinp ain_p 0 dc {0.9 + 0.5 * 4.6875m}
vinn ain_n 0 dc {0.9 - 0.5 * 4.6875m}

.control
tran 1n 17.16u
rusage time
let k = 0
echo "conv code" > codes.txt
while k < 34
  let tc = 625n + k * 500n
  meas tran code_now find v(code) at=$&tc
  echo $&k $&code_now >> codes.txt
  let k = k + 1
end
.endc
.end

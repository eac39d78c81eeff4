agg244: 32 conversions at the centre of code 244 with the aggressor running (design review R2)
* Near the ends of the range a die-vss bounce at a strobe would act differentially if the DAC's "0"
* were on die vss; with the drivers' low side on vrefn it acts as common mode. The project's row
* holds the 32 codes within one code of each other; the post script prints code_spread_lsb (largest
* minus smallest code), code_dev_lsb (largest |code - 244|) and the CPU time.
.param vsup = {vdd}
.param rip_amp = 0
.param rip_on = 0
.param sigma_on = 1
.param t_slow = 1
.include frame.spice
.include logic_cosim.spice
xagg vddd vss aggressor vhigh={vsup}
* centre of code 244: (244.5 - 128) * 2.4 V / 256 = 1.0921875 V differential
vinp ain_p 0 dc {0.9 + 0.5 * 1.0921875}
vinn ain_n 0 dc {0.9 - 0.5 * 1.0921875}

.control
tran 1n 16.16u
rusage time
let k = 0
echo "conv code" > codes.txt
while k < 32
  let tc = 625n + k * 500n
  meas tran code_now find v(code) at=$&tc
  echo $&k $&code_now >> codes.txt
  let k = k + 1
end
.endc
.end

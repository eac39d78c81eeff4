agg244: 32 conversions at the centre of code 244 with the aggressor running (design review R2)
* ---------------------------------------------------------------------------------------------
* agg244.spice: near-full-scale codes under the aggressor
* ---------------------------------------------------------------------------------------------
* Near the range's ends, die-vss bounce at a strobe would act differentially if a DAC "0" sat on
* die vss; with the drivers' low side on vrefn it is common mode.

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
* aggressor
xagg vddd vss aggressor vhigh={vsup}
* centre of code 244: (244.5 - 128) * 2.4 V / 256 = 1.0921875 V differential
vinp ain_p 0 dc {0.9 + 0.5 * 1.0921875}
vinn ain_n 0 dc {0.9 - 0.5 * 1.0921875}

* ---- control --------------------------------------------------------------------------------
.control
tran 1n 16.16u
rusage time
* 32 codes at valid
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

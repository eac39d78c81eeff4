ripple: 100 mV pp 1 MHz on both supplies with the aggressor running, mid-scale code (row ripple_shift)
* ---------------------------------------------------------------------------------------------
* ripple.spice: mid-scale code under supply ripple and the aggressor
* ---------------------------------------------------------------------------------------------
* Conversion 0 is the quiet code, read before the ripple and the aggressor start. Conversion 1
* sees a partial ripple; conversions 2..33 are the 32 counted.

* ---- parameters -----------------------------------------------------------------------------
* supplies moved in to 1.67 .. 1.93 V, so the whole wave stays inside 1.62 .. 1.98 V
.param vsup = {min(max(vdd, 1.67), 1.93)}
.param rip_amp = 0.05
* ripple from a rising zero crossing, its peak at conversion 2's sampling instant (1200 ns)
.param rip_on = 950n
.param sigma_on = 1
.param t_slow = 1

* ---- includes -------------------------------------------------------------------------------
.include frame.spice
.include logic_cosim.spice

* ---- sources --------------------------------------------------------------------------------
* aggressor after the quiet code
xagg vddd vss aggressor td=655n vhigh={vsup}
* centre of code 128
vinp ain_p 0 dc {0.9 + 0.5 * 4.6875m}
vinn ain_n 0 dc {0.9 - 0.5 * 4.6875m}

* ---- control --------------------------------------------------------------------------------
.control
tran 1n 17.16u
rusage time
* 34 codes at valid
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

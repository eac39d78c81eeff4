track: the sampling network alone on the sndr record's sine, 32 held samples
* ---------------------------------------------------------------------------------------------
* track.spice: tracked and held top plates of the sndr record
* ---------------------------------------------------------------------------------------------
* The bottom plates stay in the SAMPLE pattern, so no conversion moves the top plates and each
* track starts from the last held sample.

* ---- includes -------------------------------------------------------------------------------
.include ../spice/sar_core.spice

* ---- options --------------------------------------------------------------------------------
.options method=gear

* ---- parameters -----------------------------------------------------------------------------
* sample follows each clk fall by the logic's delay: 50 ps to the clock's midpoint, 1 ps bridge,
* 0.745 ns clk to output, 0.23 ns ramp (benches/logic_cosim.spice)
.param f_in      = 437.5k
.param amp_in    = 0.6
.param phase_in  = -25.875
.param t_logic   = 0.796n
.param t_ramp    = 0.23n
.param t_first   = 200n

* ---- sources --------------------------------------------------------------------------------
* supplies and reference
vdda  vdda  0 {vdd}
vrefp vref  0 {vref}
vrefm vrefn 0 0

* 20 MHz clock through 50 Ohm
vclk  clk_b 0 pulse(0 {vddd} 25.0013n 100p 100p 24.9n 50n)
rclk  clk_b clk 50

* sample, low from SAMPLE to DONE
vsmp  sample 0 pulse({vddd} 0 {t_first + t_logic} {t_ramp} {t_ramp} {400n - t_ramp} 500n)

* SAMPLE pattern; bit 1 steps last
vb7   b7 0 0
vbx   bx 0 {vddd}
vb1   b1 0 pwl(0 {vddd} 15.81u {vddd} 15.8102u 0)

* input sine through 50 Ohm a pin
vinp  ain_p 0 dc 0.9 sin(0.9 {amp_in} {f_in} 0 0 {phase_in})
vinn  ain_n 0 dc 0.9 sin(0.9 {-amp_in} {f_in} 0 0 {phase_in})
rinp  ain_p vinp 50
rinn  ain_n vinn 50

* ---- device under test ----------------------------------------------------------------------
* top plates, sar_core's own nets
.global top_p top_n
xcore vinp vinn vref vrefn clk sample b7 bx bx bx bx bx b1 b7 bx bx bx bx bx b1 cmp vdda 0 sar_core

* ---- measurements and control ---------------------------------------------------------------
.control
save v(top_p) v(top_n) v(ain_p) v(ain_n) v(clk) v(xcore.en)
tran 1n 16.16u
rusage time
let vdiff = v(ain_p) - v(ain_n)
let vheld = v(top_p) - v(top_n)

* sampling delay from the clock
meas tran t_clk_fall when v(clk) = 0.9 fall = 4
meas tran t_en_fall when v(xcore.en) = 0.9 fall = 1 td = 190n
let t_sample_delay_ns = (t_en_fall - t_clk_fall) * 1e9
echo "t_sample_delay_ns = $&t_sample_delay_ns"

* input at each instant, held plate 15 ns after the edge, before the strobe
let k = 0
echo "conv input_v held_v" > codes.txt
while k < 32
  let ts = t_en_fall + k * 500n
  let th = 200n + 15n + k * 500n
  meas tran vin_now find vdiff at=$&ts
  meas tran vheld_now find vheld at=$&th
  echo $&k $&vin_now $&vheld_now >> codes.txt
  let k = k + 1
end

* top plate in unit capacitors: bit 1 (2 Cu on each side) moves the held common mode; C_T sets
* the ideal quantiser's range as the array sets the converter's
let vcm = (v(top_p) + v(top_n)) / 2
meas tran cm_before find vcm at=15.795u
meas tran cm_after find vcm at=15.845u
let ct_cu = 2 * 1.2 / (cm_after - cm_before)
echo "ct_cu = $&ct_cu"
echo "ct_cu" > array.txt
echo $&ct_cu >> array.txt
.endc
.end

model track: input-dependent tracking delay and DAC settling of sar_core
* ---------------------------------------------------------------------------------------------
* track.spice: the sampling network's lag, then bit 7's settling
* ---------------------------------------------------------------------------------------------

* ---- supplies and levels --------------------------------------------------------------------
vdd1 vdda  0 {vdd}
vss1 vss   0 0
vr   vref  0 {vref}
vrn  vrefn 0 0
vclk clk   0 0
* sample: tracking to 1.6 us, then falls as vinp crosses each level, after 150 ns of tracking
vsmp sample 0 pwl(
+ 0 {vdd} 1.6u {vdd} 1.6001u 0 1850.000n 0 1850.230n {vdd} 1999.885n {vdd} 2000.115n 0
+ 2050.000n 0 2050.230n {vdd} 2199.885n {vdd} 2200.115n 0 2250.000n 0 2250.230n {vdd}
+ 2399.885n {vdd} 2400.115n 0 2450.000n 0 2450.230n {vdd} 2599.885n {vdd} 2600.115n 0
+ 2650.000n 0 2650.230n {vdd} 2799.885n {vdd} 2800.115n 0 2850.000n 0 2850.230n {vdd}
+ 2999.885n {vdd} 3000.115n 0 3050.000n 0 3050.230n {vdd} 3199.885n {vdd} 3200.115n 0
+ 3250.000n 0 3250.230n {vdd} 3399.885n {vdd} 3400.115n 0 3450.000n 0 3450.230n {vdd}
+ 3599.885n {vdd} 3600.115n 0 3650.000n 0 3650.230n {vdd} 3799.885n {vdd} 3800.115n 0
+ 3850.000n 0 3850.230n {vdd} 3999.885n {vdd} 4000.115n 0 4050.000n 0 4050.230n {vdd}
+ 4199.885n {vdd} 4200.115n 0 4250.000n 0 4250.230n {vdd} 4399.885n {vdd} 4400.115n 0
+ 4650.000n 0 4650.230n {vdd} 4799.885n {vdd} 4800.115n 0 4850.000n 0 4850.230n {vdd}
+ 4999.885n {vdd} 5000.115n 0 5050.000n 0 5050.230n {vdd} 5199.885n {vdd} 5200.115n 0
+ 5250.000n 0 5250.230n {vdd} 5399.885n {vdd} 5400.115n 0 5450.000n 0 5450.230n {vdd}
+ 5599.885n {vdd} 5600.115n 0 5650.000n 0 5650.230n {vdd} 5799.885n {vdd} 5800.115n 0
+ 5850.000n 0 5850.230n {vdd} 5999.885n {vdd} 6000.115n 0 6050.000n 0 6050.230n {vdd}
+ 6199.885n {vdd} 6200.115n 0 6250.000n 0 6250.230n {vdd} 6399.885n {vdd} 6400.115n 0
+ 6450.000n 0 6450.230n {vdd} 6599.885n {vdd} 6600.115n 0 6650.000n 0 6650.230n {vdd}
+ 6799.885n {vdd} 6800.115n 0 6850.000n 0 6850.230n {vdd} 6999.885n {vdd} 7000.115n 0
+ 7050.000n 0 7050.230n {vdd} 7199.885n {vdd} 7200.115n 0 )

* ---- DAC inputs: the SAMPLE pattern, then bit 7 of P to vrefn -------------------------------
vp7 dp7 0 pwl(0 0 1.65u 0 1.6501u {vdd} 1.78u {vdd} 1.7801u 0)
vn7 dn7 0 0
vlo dlo 0 {vdd}

* ---- inputs ---------------------------------------------------------------------------------
* 1 V/us ramps to 1.5 us, 0.9 V for the settling, then 0.5 V/us up and back down by 7.4 us
vgp ain_p 0 pwl(
+ 0 0.2 100n 0.2 1.5u 1.6 1.52u 0.9 1.78u 0.9 1.79u 0.2 1.8u 0.2 4.6u 1.6 7.4u 0.2 )
vgn ain_n 0 pwl(
+ 0 1.6 100n 1.6 1.5u 0.2 1.52u 0.9 1.78u 0.9 1.79u 1.6 1.8u 1.6 4.6u 0.2 7.4u 1.6 )
rgp ain_p vinp 50
rgn ain_n vinn 50

* ---- device under test ----------------------------------------------------------------------
.global top_p top_n
xcore vinp vinn vref vrefn clk sample dp7 dlo dlo dlo dlo dlo dlo dn7 dlo dlo dlo dlo dlo dlo cmp
+ vdda vss sar_core

* ---- control --------------------------------------------------------------------------------
.csparam vhalf = {vdd / 2}
.control
set noaskquit
save v(ain_p) v(ain_n) v(top_p) v(top_n) v(sample) v(xcore.en)
tran 1n 7.4u 0 1n
echo "# level tau_p_ns tau_n_ns" > track.txt
* tracking: a steady top plate lags its source by tau(v) * slope
let slope = 1e6
let k = 0
while k < 13
  let level = 0.3 + 0.1 * k
  let tp = 100n + (level - 0.2) / slope
  let tn = 100n + (1.6 - level) / slope
  meas tran gp find v(ain_p) at=$&tp
  meas tran op find v(top_p) at=$&tp
  meas tran gn find v(ain_n) at=$&tn
  meas tran on find v(top_n) at=$&tn
  let taup = (gp - op) / slope * 1e9
  let taun = (on - gn) / slope * 1e9
  echo "$&level $&taup $&taun" >> track.txt
  let k = k + 1
end

* bit 7's step on top_p: tau_dac = (t at 1 % - t at 10 % of the step) / ln 10
meas tran v0 find v(top_p) at=1.649u
meas tran v1 find v(top_p) at=1.749u
let th10 = v1 + 0.1 * (v0 - v1)
let th01 = v1 + 0.01 * (v0 - v1)
meas tran t10 when v(top_p)=$&th10 fall=1 td=1.649u
meas tran t01 when v(top_p)=$&th01 fall=1 td=1.649u
let tau_dac = (t01 - t10) / ln(10) * 1e9
echo "tau_dac $&tau_dac" > settle.txt

* The openings on the ramps: the held plate 45 ns later less the source at sample's fall is
* e = inj(v) + slope * delay(v), so the two ramps give inj and the sampling delay at each level.
echo "# level e_up_p e_dn_p e_up_n e_dn_n" > inject.txt
let k = 0
while k < 13
  let level = 0.3 + 0.1 * k
  let tu = 1.8u + (level - 0.2) / 0.5e6
  let td = 4.6u + (1.6 - level) / 0.5e6
  let tn_fall = 1.8u + (1.6 - level) / 0.5e6
  let tn_rise = 4.6u + (level - 0.2) / 0.5e6
  let hu = tu + 45n
  let hd = td + 45n
  let hnu = tn_rise + 45n
  let hnd = tn_fall + 45n
  meas tran g_pu find v(ain_p) at=$&tu
  meas tran opu find v(top_p) at=$&hu
  meas tran g_pd find v(ain_p) at=$&td
  meas tran opd find v(top_p) at=$&hd
  meas tran g_nu find v(ain_n) at=$&tn_rise
  meas tran onu find v(top_n) at=$&hnu
  meas tran g_nd find v(ain_n) at=$&tn_fall
  meas tran ond find v(top_n) at=$&hnd
  let eup = opu - g_pu
  let edp = opd - g_pd
  let eun = onu - g_nu
  let edn = ond - g_nd
  echo "$&level $&eup $&edp $&eun $&edn" >> inject.txt
  let k = k + 1
end

* sample's fall to en's
meas tran t_sf when v(sample)=$&vhalf fall=1 td=1.9u
meas tran t_ef when v(xcore.en)=$&vhalf fall=1 td=1.9u
let t_se = (t_ef - t_sf) * 1e9
echo "t_se $&t_se" >> settle.txt
rusage time
.endc

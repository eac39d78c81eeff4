dac_settle bench: bit 7's driver into its 128 units, the rest of the array as the series load
* ---------------------------------------------------------------------------------------------
* dac_settle.spice: bit 7's driver settling into the extracted array
* ---------------------------------------------------------------------------------------------
* Budget: tau_DAC <= 3 ns at ss_hot, 0.25 LSB inside 25 ns. The other bits' drivers hold their
* plates on vrefn, so bit 7's current returns through them as in the converter. Ideal reference,
* no package and no wiring outside the array.

* ---- options --------------------------------------------------------------------------------
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

* ---- sources and loads ----------------------------------------------------------------------
* supplies and reference
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vvrefn vrefn 0 0
vvref vref vrefn {vref}
vcm cm 0 0.9
* comparator input
cin_p topp 0 10f
cin_n topn 0 10f

* tgates, open from 5 ns
ven en 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
venb en_b 0 pwl(0 0 5n 0 5.1n {vdd})
xswp cm topp en en_b vdd 0 tgate
xswn cm topn en en_b vdd 0 tgate

* bit 7 steps at 20 and 220 ns
vin7 in7 0 pwl(0 0 20n 0 20.1n {vddd} 220n {vddd} 220.1n 0)
vhi hi 0 {vddd}
vlo lo 0 0

* ---- device under test ----------------------------------------------------------------------
xdrvp in7 hi hi hi hi hi hi bp7 bp6 bp5 bp4 bp3 bp2 bp1 vref vrefn dac_driver
xdrvn lo hi hi hi hi hi hi bn7 bn6 bn5 bn4 bn3 bn2 bn1 vref vrefn dac_driver
xdac topp topn bp7 bp6 bp5 bp4 bp3 bp2 bp1 bn7 bn6 bn5 bn4 bn3 bn2 bn1 vrefn cdac

* ---- control --------------------------------------------------------------------------------
.control
set noaskquit
save v(topp) v(bp7) v(in7)
tran 20p 420n 0 20p
* 1 LSB a side, vref/256
let lsb = 1.2/256
* falling step of topp: before the edge, and 180 ns after
meas tran vf0 find v(topp) at=19n
meas tran vf1 find v(topp) at=200n
meas tran of1 find v(bp7) at=200n
let th10 = vf1 + 0.1*(vf0 - vf1)
let th01 = vf1 + 0.01*(vf0 - vf1)
meas tran tf10 when v(topp)=$&th10 fall=1 td=19n
meas tran tf01 when v(topp)=$&th01 fall=1 td=19n
meas tran vf25 find v(topp) at=45n
meas tran of25 find v(bp7) at=45n
* rising step
meas tran vr0 find v(topp) at=219n
meas tran vr1 find v(topp) at=400n
meas tran or1 find v(bp7) at=400n
let th10r = vr1 - 0.1*(vr1 - vr0)
let th01r = vr1 - 0.01*(vr1 - vr0)
meas tran tr10 when v(topp)=$&th10r rise=1 td=219n
meas tran tr01 when v(topp)=$&th01r rise=1 td=219n
meas tran vr25 find v(topp) at=245n
meas tran or25 find v(bp7) at=245n
* tau, the slower edge
let tauf = 1e9*(tf01 - tf10)/ln(10)
let taur = 1e9*(tr01 - tr10)/ln(10)
let tau = tauf
if taur > tauf
  let tau = taur
end
* a time constant that is not positive is a measurement that went wrong: fail the row
if tauf <= 0
  let tau = -1
end
if taur <= 0
  let tau = -1
end
* errors 25 ns after each edge
let step_v = vf0 - vf1
let ef = abs(vf25 - vf1)/lsb
let er = abs(vr25 - vr1)/lsb
let err = ef
if er > ef
  let err = er
end
let oef = abs(of25 - of1)/lsb
let oer = abs(or25 - or1)/lsb
let oerr = oef
if oer > oef
  let oerr = oer
end
echo "topp_step_v = $&step_v"
echo "tau_fall_ns = $&tauf"
echo "tau_rise_ns = $&taur"
echo "tau_ns = $&tau"
echo "err_fall_lsb = $&ef"
echo "err_rise_lsb = $&er"
echo "err_lsb = $&err"
echo "out7_err_lsb = $&oerr"
rusage time
.endc
.end

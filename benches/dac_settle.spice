dac_settle bench: bit 7's driver into its 128 units, the rest of the array as the series load
* First-cut figure for the settling budget (the architecture, Budgets: tau_DAC <= 3 ns at
* ss_hot, 0.25 LSB inside 25 ns); the system settle bench with the package is separate.
* The array as the sign-off gives it (the drawn array's capacitance-only extraction, with its
* plates' wiring) with one dac_driver a side; the other bits' drivers hold their plates on vrefn,
* so bit 7's current returns through them as in the converter. Top plates carry an open tgate each
* (its b-side junctions) and 10 fF for the comparator input; no wiring outside the array.
* Reference: ideal 1.2 V between vref and vrefn, vrefn at bench ground; no package.
* Sequence: tgates close on 0.9 V until 5 ns (bit 7 at vref, the SAMPLE pattern); in7 rises at
* 20 ns (out7 to vrefn, topp falls ~0.6 V) and falls at 220 ns (out7 back to vref); 100 ps edges.
* Prints tau_fall_ns and tau_rise_ns (topp's tail, (t at 1 % - t at 10 % of the step) / ln 10),
* tau_ns (the larger), err_fall_lsb and err_rise_lsb (|topp - its value 180 ns after the edge|,
* 25 ns after the input edge's start, in LSB = vref/256 = 4.69 mV a side), err_lsb (the larger)
* and out7_err_lsb (the bottom plate's own error at 25 ns, same unit, larger of both edges).

.options reltol=1e-5 vntol=1e-8 abstol=1e-14
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vvrefn vrefn 0 0
vvref vref vrefn {vref}
vcm cm 0 0.9
cin_p topp 0 10f
cin_n topn 0 10f

* tgate gates: closed until 5 ns, then open
ven en 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
venb en_b 0 pwl(0 0 5n 0 5.1n {vdd})
xswp cm topp en en_b vdd 0 tgate
xswn cm topn en en_b vdd 0 tgate

* bit 7 input, P side: 0 (plate at vref) until 20 ns, vddd until 220 ns, then 0 again
vin7 in7 0 pwl(0 0 20n 0 20.1n {vddd} 220n {vddd} 220.1n 0)
vhi hi 0 {vddd}
vlo lo 0 0
xdrvp in7 hi hi hi hi hi hi bp7 bp6 bp5 bp4 bp3 bp2 bp1 vref vrefn dac_driver
xdrvn lo hi hi hi hi hi hi bn7 bn6 bn5 bn4 bn3 bn2 bn1 vref vrefn dac_driver
xdac topp topn bp7 bp6 bp5 bp4 bp3 bp2 bp1 bn7 bn6 bn5 bn4 bn3 bn2 bn1 vrefn cdac

.control
set noaskquit
save v(topp) v(bp7) v(in7)
tran 20p 420n 0 20p
let lsb = 1.2/256
* falling step of topp: start before the edge, final 180 ns after it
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

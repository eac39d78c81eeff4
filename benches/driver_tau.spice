driver_tau bench: bit 7's driver alone into its plate's lumped load
* ---------------------------------------------------------------------------------------------
* driver_tau.spice: bit 7's plate time constant, drawn drivers, lumped plates
* ---------------------------------------------------------------------------------------------

* ---- options --------------------------------------------------------------------------------
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

* ---- parameters -----------------------------------------------------------------------------
* Each plate is the load that tools/size.py sized its driver for (the comments of
* spice/sizes.spice, slow corners): its units in series with the rest of the array, plus its
* extracted wiring.
.param load7 = 2231f  load6 = 1707f  load5 = 1194f  load4 = 811f
.param load3 = 600f   load2 = 493f   load1 = 433f

* ---- sources ----------------------------------------------------------------------------------
* reference
vvrefn vrefn 0 0
vvref vref vrefn {vref}

* bit 7 steps at 20 and 120 ns
vin7 in7 0 pwl(0 0 20n 0 20.1n {vddd} 120n {vddd} 120.1n 0)
vhi hi 0 {vddd}
vlo lo 0 0

* ---- device under test ----------------------------------------------------------------------
xdrvp in7 hi hi hi hi hi hi bp7 bp6 bp5 bp4 bp3 bp2 bp1 vref vrefn dac_driver
xdrvn lo hi hi hi hi hi hi bn7 bn6 bn5 bn4 bn3 bn2 bn1 vref vrefn dac_driver

* ---- loads ------------------------------------------------------------------------------------
* side P plates
cp7 bp7 vrefn {load7}
cp6 bp6 vrefn {load6}
cp5 bp5 vrefn {load5}
cp4 bp4 vrefn {load4}
cp3 bp3 vrefn {load3}
cp2 bp2 vrefn {load2}
cp1 bp1 vrefn {load1}
* side N plates
cn7 bn7 vrefn {load7}
cn6 bn6 vrefn {load6}
cn5 bn5 vrefn {load5}
cn4 bn4 vrefn {load4}
cn3 bn3 vrefn {load3}
cn2 bn2 vrefn {load2}
cn1 bn1 vrefn {load1}

* ---- control --------------------------------------------------------------------------------
.control
set noaskquit
save v(bp7) v(in7)
tran 10p 220n 0 10p

* falling plate: levels, then the 10 % and 1 % crossings
meas tran vf0 find v(bp7) at=19n
meas tran vf1 find v(bp7) at=119n
let th10 = vf1 + 0.1*(vf0 - vf1)
let th01 = vf1 + 0.01*(vf0 - vf1)
meas tran tf10 when v(bp7)=$&th10 fall=1 td=19n
meas tran tf01 when v(bp7)=$&th01 fall=1 td=19n

* rising plate
meas tran vr0 find v(bp7) at=119n
meas tran vr1 find v(bp7) at=219n
let th10r = vr1 - 0.1*(vr1 - vr0)
let th01r = vr1 - 0.01*(vr1 - vr0)
meas tran tr10 when v(bp7)=$&th10r rise=1 td=119n
meas tran tr01 when v(bp7)=$&th01r rise=1 td=119n

* tau, the slower edge
let tauf = 1e9*(tf01 - tf10)/ln(10)
let taur = 1e9*(tr01 - tr10)/ln(10)
let tau = tauf
if taur > tauf
  let tau = taur
end
* A time constant that is not positive is a measurement that went wrong: fail the row.
if tauf <= 0
  let tau = -1
end
if taur <= 0
  let tau = -1
end
let swing = vr1 - vf1
echo "plate_swing_v = $&swing"
echo "tau_fall_ns = $&tauf"
echo "tau_rise_ns = $&taur"
echo "tau_ns = $&tau"
rusage time
.endc
.end

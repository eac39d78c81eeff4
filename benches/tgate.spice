tgate bench: Ron over the input range, open-switch leakage and b-side capacitance
* ---------------------------------------------------------------------------------------------
* tgate.spice: the sampling switch's Ron, leakage and b-side capacitance
* ---------------------------------------------------------------------------------------------
* Run at ss_cold and ss_hot for Ron, at ff_hot for leakage, at tt for Cp.

* ---- sources and switches -------------------------------------------------------------------
* supply and gate levels
vvdd vdd 0 {vdd}
von on 0 {vdd}
voff off 0 0

* closed switch, 1 mV across
va a 0 0.9
vb b a dc -1m
xclosed a b on off vdd 0 tgate

* open switches, 1.2 V both ways
vl1a la1 0 1.5
vl1b lb1 0 0.3
xopen1 la1 lb1 off on vdd 0 tgate
vl2a la2 0 0.3
vl2b lb2 0 1.5
xopen2 la2 lb2 off on vdd 0 tgate

* open switch, b side at AC
vc3a ca3 0 0.9
vc3b cb3 0 dc 0.9 ac 1
xopen3 ca3 cb3 off on vdd 0 tgate

* ---- control --------------------------------------------------------------------------------
.control
set noaskquit
* largest Ron and its input
dc va 0.3 1.5 0.1
let ron = 1m/abs(i(vb))
print v(a) ron
let rmax = vecmax(ron)
let vworst = -1
let k = 0
while k < length(ron)
  if ron[k] = rmax
    let vworst = v(a)[k]
  end
  let k = k + 1
end
echo "ron_max_ohm = $&rmax"
echo "ron_worst_vin = $&vworst"
* leakage into b, both directions
op
let il1 = 1e9*abs(i(vl1b))
let il2 = 1e9*abs(i(vl2b))
let leak = il1
if il2 > il1
  let leak = il2
end
echo "leak_a_high_na = $&il1"
echo "leak_b_high_na = $&il2"
echo "leak_na = $&leak"
* b side's share of Cp
ac lin 1 1e6 1e6
let cb = 1e15*abs(imag(i(vc3b)))/(2*pi*1e6)
echo "cb_ff = $&cb"
.endc
.end

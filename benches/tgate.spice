tgate bench: Ron over the input range, open-switch leakage and b-side capacitance
* The sampling switch alone (spice/tgate.spice), supplies at the corner's vdd.
* Prints ron_max_ohm (largest small-signal Ron, 1 mV across the closed switch, inputs 0.3-1.5 V in
* 0.1 V steps), ron_worst_vin (the input of that point), leak_na (largest |current into b| with 1.2 V
* across the open switch, both directions; meaningful at ff_hot) and cb_ff (capacitance at b with
* the switch open, a and b at 0.9 V, at 1 MHz: the switch's share of the top-plate parasitic Cp).
* Run at ss_cold and ss_hot for Ron (the design review, R5), at ff_hot for leakage, at tt for Cp.

vvdd vdd 0 {vdd}
von on 0 {vdd}
voff off 0 0

* closed switch: b sits 1 mV below a, Ron = 1 mV / I
va a 0 0.9
vb b a dc -1m
xclosed a b on off vdd 0 tgate

* open switches with 1.2 V across: a high, b low; then a low, b high
vl1a la1 0 1.5
vl1b lb1 0 0.3
xopen1 la1 lb1 off on vdd 0 tgate
vl2a la2 0 0.3
vl2b lb2 0 1.5
xopen2 la2 lb2 off on vdd 0 tgate

* open switch for the b-side capacitance, a and b at 0.9 V
vc3a ca3 0 0.9
vc3b cb3 0 dc 0.9 ac 1
xopen3 ca3 cb3 off on vdd 0 tgate

.control
set noaskquit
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
ac lin 1 1e6 1e6
let cb = 1e15*abs(imag(i(vc3b)))/(2*pi*1e6)
echo "cb_ff = $&cb"
.endc
.end

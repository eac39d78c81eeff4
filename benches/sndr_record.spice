* ---------------------------------------------------------------------------------------------
* sndr_record.spice: the 32-point full-scale coherent sine record
* ---------------------------------------------------------------------------------------------
* Included by the sndr, sndr_quiet, sndr_nyq, sndr_offp and sndr_offn benches.

* ---- parameters -----------------------------------------------------------------------------
* The including deck sets cycles_in, the input's cycles in the 32 conversions (odd), and
* offset_in, the differential input offset. A default here would override the deck's value.
.param vsup     = {vdd}
.param rip_amp  = 0
.param rip_on   = 0
.param sigma_on = 1
.param t_slow   = 1
.param f_in     = {cycles_in * 62.5k}
.param phase_in = {5.625 - 4.5 * cycles_in}
.param dc_p     = {0.9 + offset_in / 2}
.param dc_n     = {0.9 - offset_in / 2}
.csparam cycles_in = {cycles_in}

* ---- includes -------------------------------------------------------------------------------
.include frame.spice
.include logic_cosim.spice

* ---- sources --------------------------------------------------------------------------------
* Full scale, 1.2 V differential, never scaled to the converter's own range, at cycles_in/32 of
* fs. The phase is pi/32 (5.625 deg) at the first sampling edge (200 ns), which lies 4.5 deg a
* cycle after t = 0 (-25.875 deg at t = 0 for 7/32 of fs).
vinp ain_p 0 dc {dc_p} sin({dc_p}  0.6 {f_in} 0 0 {phase_in})
vinn ain_n 0 dc {dc_n} sin({dc_n} -0.6 {f_in} 0 0 {phase_in})

* ---- control --------------------------------------------------------------------------------
.control
tran 1n 16.16u
rusage time
let vdiff = v(ain_p) - v(ain_n)
let half = v(half)[0]

* record, for the post script
echo "cycles" > record.txt
echo $&cycles_in >> record.txt

* sampling delay from the clock
meas tran t_clk_fall when v(clk) = $&half fall = 4
meas tran t_en_fall when v(xtop.xcore.en) = $&half fall = 1 td = 190n
let t_sample_delay_ns = (t_en_fall - t_clk_fall) * 1e9
print t_sample_delay_ns

* bottom plates against the die reference
* Bit 1's plates follow the input while tracking, so their driver outputs stand for them.
let plate_out = -1
foreach plate bp7 bp6 bp5 bp4 bp3 bp2 dp1 bn7 bn6 bn5 bn4 bn3 bn2 dn1
  let above = vecmax(v(xtop.xcore.$plate) - v(vref))
  let below = vecmax(v(vrefn) - v(xtop.xcore.$plate))
  if above > plate_out
    let plate_out = above
  end
  if below > plate_out
    let plate_out = below
  end
end
let plate_out_mv = plate_out * 1000
print plate_out_mv

* top plates against the die rails, sampling instant to the eighth strobe's rise
let top_p_low  = v(top_p) - v(vss) + 0.2
let top_p_high = v(vdda) + 0.2 - v(top_p)
let top_n_low  = v(top_n) - v(vss) + 0.2
let top_n_high = v(vdda) + 0.2 - v(top_n)
let top_plate_margin = 1
let k = 0
while k < 32
  let t_open = 190n + k * 500n
  let t_last = 570n + k * 500n
  meas tran t_held when v(xtop.xcore.en) = $&half fall = 1 td = $&t_open
  meas tran t_strobe when v(xtop.xcore.strobe) = $&half rise = 1 td = $&t_last
  foreach bound top_p_low top_p_high top_n_low top_n_high
    meas tran bound_min min $bound from = $&t_held to = $&t_strobe
    if bound_min < top_plate_margin
      let top_plate_margin = bound_min
    end
  end
  let k = k + 1
end
let top_plate_margin_mv = top_plate_margin * 1000
print top_plate_margin_mv

* codes
let k = 0
echo "conv input_v code" > codes.txt
while k < 32
  let ts = 200n + k * 500n
  let tc = 625n + k * 500n
  meas tran vin_now find vdiff at=$&ts
  meas tran code_now find v(code) at=$&tc
  echo $&k $&vin_now $&code_now >> codes.txt
  let k = k + 1
end
.endc

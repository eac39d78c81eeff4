comparator: strongarm S-curve noise (erf fit in comparator_post.py), decision delay, input capacitance
* ---------------------------------------------------------------------------------------------
* comparator.spice: strongarm S-curve noise, read by node on any netlist
* ---------------------------------------------------------------------------------------------
* The comparator bench with its noise densities read from the forced nodes, not from the
* devices' names: an extracted netlist numbers its devices and splits a device into fingers.
* The strongarm alone, as the S-curve needs it: an ideal strobe with 50 ps edges (about the
* clock_buffer's) and 1 fF on each output for the sr_latch's input (0.89 fF at tt, cmp_offset).
* The buffer and latch would triple the S-curve's CPU time and take no part in the decision.

* ---- options --------------------------------------------------------------------------------
* inner nodes reached by the .noise bias forcing
.global xp xn tail
* the sparse solver: KLU breaks .noise
.options sparse

* ---- parameters -----------------------------------------------------------------------------
.param lsb = {2.4/256}
.param dv = 0.5m
.param nrep = 500
* noise step = delay / ts_div (a convergence check halves the step with ts_div = 60)
.param ts_div = 30
* strobe timing: the 20 MHz clock's until the S-curve's
.param tedge = 50p
.param tev = {25n - tedge}
.param trst = {25n - tedge}
.param ts = 40p
.param tsc = {tev + trst + 2*tedge}
.param tch = {50p + tedge + trst/2}
* noise steps 1.7 ps off the strobe and level edges, so no two breakpoints coincide
.param tsoff = 1.7p

* ---- sources --------------------------------------------------------------------------------
vddc vddc 0 {vdd}
* parameters the control section reads
vp_nrep p_nrep 0 {nrep}
vp_tsdiv p_tsdiv 0 {ts_div}
vp_tsc p_tsc 0 {tsc}
vp_ts p_ts 0 {ts}
btk p_tk 0 v = temper + 273.15

* strobe; chold holds it for .noise
vsp sp 0 pulse(0 {vdd} {tsc-tev-tedge+50p} {tedge} {tedge} {tev} {tsc})
vchold chold 0 dc 0
bstrb strobe 0 v = max(v(sp), v(chold))

* inputs, vdiff = dmode*fix + vos + sc*lev
* fix: +-0.5 LSB at the strobes at 25, 75 and 125 ns
vcm cm 0 0.9
vfix fix 0 pwl(0 {-lsb/2} 60n {-lsb/2} 60.1n {lsb/2} 110n {lsb/2} 110.1n {-lsb/2})
vdmode dmode 0 dc 1
vvos vos 0 dc 0
vsc sc 0 dc 0
* lev: one level a period, stepping mid-reset
vlev lev 0 pwl(0 0 {tsc-10p} 0 {tsc} {3*dv} {2*tsc-10p} {3*dv} {2*tsc} {-2*dv} {3*tsc-10p} {-2*dv}
+ {3*tsc} {1*dv} {4*tsc-10p} {1*dv} {4*tsc} {-3*dv} {5*tsc-10p} {-3*dv} {5*tsc} {2*dv}
+ {6*tsc-10p} {2*dv} {6*tsc} {-1*dv} {7*tsc-10p} {-1*dv} {7*tsc} 0) r=0 td={tch}
bvd vdiff 0 v = v(dmode)*v(fix) + v(vos) + v(sc)*v(lev)
einp inp_e cm vdiff 0 0.5
einn inn cm vdiff 0 -0.5
vacp inp inp_e dc 0 ac 1

* ---- device under test ----------------------------------------------------------------------
xcmp inp inn strobe outp outn vddc 0 strongarm
cl_p outp 0 1f
cl_n outn 0 1f
bocm ocm 0 v = (v(outp)+v(outn))/2
bodiff odiff 0 v = abs(v(outp)-v(outn))

* ---- .noise bias forcing --------------------------------------------------------------------
* xp, xn, tail and the outputs forced through 1 ohm to their sampled voltages (1e12 ohm, open, in
* the transients), and noiseless. A branch's noise current between two forced nodes flows
* through their two 1 ohm resistors, so the sense (a 0/1 weight on each node) sees each branch squared by the
* difference of its nodes' weights. Nine weightings give every branch's density by node pair,
* the parallel fingers of one device together.
rf_xp xp f_xp 1e12 noisy=0
vf_xp f_xp 0 dc 0
rf_xn xn f_xn 1e12 noisy=0
vf_xn f_xn 0 dc 0
rf_tail tail f_tail 1e12 noisy=0
vf_tail f_tail 0 dc 0
rf_outp outp f_outp 1e12 noisy=0
vf_outp f_outp 0 dc 0
rf_outn outn f_outn 1e12 noisy=0
vf_outn f_outn 0 dc 0
vw_t w_t 0 dc 0
vw_p w_p 0 dc 0
vw_n w_n 0 dc 0
vw_op w_op 0 dc 0
vw_on w_on 0 dc 0
bsense sense 0 v = v(w_t)*v(tail,f_tail) + v(w_p)*v(xp,f_xp) + v(w_n)*v(xn,f_xn)
+ + v(w_op)*v(outp,f_outp) + v(w_on)*v(outn,f_outn)

* ---- noise injection ------------------------------------------------------------------------
* Each conducting device gets its channel noise as a seeded current, drain to source: steps of ts,
* sigma = sqrt(S / (2 ts)), S its one-sided .noise density ("id") at its phase's bias, gated by its
* phase. The latch nfets carry their integration density for the whole strobe-high time, which
* overstates their noise early in the integration, while they are still off.
* phase gate
bge ge 0 v = min(max(v(strobe)/v(vddc), 0), 1)
* unit draws
vnz_mt nz_mt 0 dc 0 trrandom(2 {ts} {tsoff} 1 0)
vnz_m1 nz_m1 0 dc 0 trrandom(2 {ts} {tsoff} 1 0)
vnz_m2 nz_m2 0 dc 0 trrandom(2 {ts} {tsoff} 1 0)
vnz_m3 nz_m3 0 dc 0 trrandom(2 {ts} {tsoff} 1 0)
vnz_m4 nz_m4 0 dc 0 trrandom(2 {ts} {tsoff} 1 0)
vnz_m5 nz_m5 0 dc 0 trrandom(2 {ts} {tsoff} 1 0)
vnz_m6 nz_m6 0 dc 0 trrandom(2 {ts} {tsoff} 1 0)
vnz_m7 nz_m7 0 dc 0 trrandom(2 {ts} {tsoff} 1 0)
vnz_m8 nz_m8 0 dc 0 trrandom(2 {ts} {tsoff} 1 0)
vnz_m9 nz_m9 0 dc 0 trrandom(2 {ts} {tsoff} 1 0)
vnz_m10 nz_m10 0 dc 0 trrandom(2 {ts} {tsoff} 1 0)
* sigmas, set by the control section
vk_mt k_mt 0 dc 0
vk_m1 k_m1 0 dc 0
vk_m2 k_m2 0 dc 0
vk_m3 k_m3 0 dc 0
vk_m4 k_m4 0 dc 0
vk_m5 k_m5 0 dc 0
vk_m6 k_m6 0 dc 0
vk_m7 k_m7 0 dc 0
vk_m8 k_m8 0 dc 0
vk_m9 k_m9 0 dc 0
vk_m10 k_m10 0 dc 0
* integration-phase devices (drain, source)
bn_mt tail 0 i = v(nz_mt)*v(k_mt)*v(ge)
bn_m1 xp tail i = v(nz_m1)*v(k_m1)*v(ge)
bn_m2 xn tail i = v(nz_m2)*v(k_m2)*v(ge)
bn_m3 outp xp i = v(nz_m3)*v(k_m3)*v(ge)
bn_m4 outn xn i = v(nz_m4)*v(k_m4)*v(ge)
bn_m5 outp vddc i = v(nz_m5)*v(k_m5)*v(ge)
bn_m6 outn vddc i = v(nz_m6)*v(k_m6)*v(ge)
* reset-phase devices, in triode
bn_m7 outp vddc i = v(nz_m7)*v(k_m7)*(1-v(ge))
bn_m8 outn vddc i = v(nz_m8)*v(k_m8)*(1-v(ge))
bn_m9 xp vddc i = v(nz_m9)*v(k_m9)*(1-v(ge))
bn_m10 xn vddc i = v(nz_m10)*v(k_m10)*(1-v(ge))

* ---- control --------------------------------------------------------------------------------
.control
set noaskquit
* Numbers that cross plots or the reset are kept as strings (set): a vector belongs to its plot.
* reset-phase operating point and input capacitance
op
let v0 = v(vddc)
set vddv = "$&v0"
let v0 = v(p_tk)
set tkv = "$&v0"
let v0 = v(p_nrep)
set nrepv = "$&v0"
let v0 = v(p_tsdiv)
set tsdivv = "$&v0"
ac lin 1 10meg 10meg
let v0 = abs(imag(i(vacp)))/(2*pi*1e7)
set cin_reset = "$&v0"
* noiseless offset, one strobe a bisection step
alter vdmode dc = 0
save v(outp) v(outn)
set lo = -30e-3
set hi = 30e-3
repeat 16
  let mid = ($lo + $hi)/2
  set mids = "$&mid"
  alter vvos dc = $mids
  tran 20p 45n
  let dsg = v(outn) - v(outp)
  let lastv = dsg[length(dsg)-1]
  if lastv > 0
    set hi = "$mids"
  else
    set lo = "$mids"
  end
  destroy $curplot
end
* (inp - inn) at the flip: outp falls (cmp = 1) above it
let vflip = ($lo + $hi)/2
set vflips = "$&vflip"
let v0 = 1e3*vflip
echo "offset_search_mv = $&v0"
alter vvos dc = $vflips
alter vdmode dc = 1
delete all
* noiseless delay run
save v(strobe) v(ocm) v(odiff) v(outp) v(outn) v(xp) v(xn) v(tail)
tran 10p 140n
let vh = 0.5*$vddv
let v90 = 0.9*$vddv
* decision delay, the slower sign: outputs vdd/2 apart, as both first fall together
meas tran drise trig v(strobe) val=$&vh rise=1 td=70n targ v(odiff) val=$&vh rise=1 td=70n
meas tran dfall trig v(strobe) val=$&vh rise=1 td=120n targ v(odiff) val=$&vh rise=1 td=120n
let v0 = max(drise, dfall)
set dv_s = "$&v0"
let delay_ns = 1e9*v0
echo "delay_ns = $&delay_ns"
* integration bias at ocm = 0.9 vdd
meas tran tint when v(ocm)=$&v90 fall=1 td=75n
meas tran b_xp find v(xp) at=$&tint
meas tran b_xn find v(xn) at=$&tint
meas tran b_tail find v(tail) at=$&tint
meas tran b_outp find v(outp) at=$&tint
meas tran b_outn find v(outn) at=$&tint
* reset bias
meas tran r_xp find v(xp) at=70n
set r_xps = "$&r_xp"
meas tran r_xn find v(xn) at=70n
set r_xns = "$&r_xn"
meas tran r_tail find v(tail) at=70n
set r_tails = "$&r_tail"
meas tran r_outp find v(outp) at=70n
set r_outps = "$&r_outp"
meas tran r_outn find v(outn) at=70n
set r_outns = "$&r_outn"
* integration-phase densities: strobe high, nodes forced
alter vdmode dc = 0
alter vchold dc = $vddv
alter vf_xp dc = $&b_xp
alter vf_xn dc = $&b_xn
alter vf_tail dc = $&b_tail
alter vf_outp dc = $&b_outp
alter vf_outn dc = $&b_outn
alter rf_xp = 1
alter rf_xn = 1
alter rf_tail = 1
alter rf_outp = 1
alter rf_outn = 1
delete all
* input capacitance and the pair's gm at the integration bias: inp's current, and xp's
* current into its 1 ohm
ac lin 1 10meg 10meg
let v0 = abs(imag(i(vacp)))/(2*pi*1e7)
set cin_int = "$&v0"
let v0 = abs(real(v(xp,f_xp)))
set gm_m1s = "$&v0"
let cin_ff = 1e15*max($cin_reset, $cin_int)
let cin_reset_ff = 1e15*$cin_reset
let cin_int_ff = 1e15*$cin_int
echo "cin_ff = $&cin_ff"
echo "cin_reset_ff = $&cin_reset_ff"
echo "cin_int_ff = $&cin_int_ff"
* Sensed nodes and what each sees (branches: t tail-0, a xp-tail, b xn-tail, c outp-xp,
* d outn-xn, e outp-vdd, f outn-vdd, g xp-vdd, h xn-vdd):
* t: t+a+b; p: a+c+g; n: b+d+h; op: c+e; on: d+f; pp (xp, outp): a+e+g; nn: b+f+h;
* tp (tail, xp): t+b+c+g; tn: t+a+d+h.
alter vw_t dc = 1
noise v(sense) vacp lin 1 1g 1g 1
let v0 = onoise_spectrum^2
set q_t = "$&v0"
alter vw_t dc = 0
alter vw_p dc = 1
noise v(sense) vacp lin 1 1g 1g 1
let v0 = onoise_spectrum^2
set q_p = "$&v0"
alter vw_op dc = 1
noise v(sense) vacp lin 1 1g 1g 1
let v0 = onoise_spectrum^2
set q_pp = "$&v0"
alter vw_p dc = 0
noise v(sense) vacp lin 1 1g 1g 1
let v0 = onoise_spectrum^2
set q_op = "$&v0"
alter vw_op dc = 0
alter vw_on dc = 1
noise v(sense) vacp lin 1 1g 1g 1
let v0 = onoise_spectrum^2
set q_on = "$&v0"
alter vw_n dc = 1
noise v(sense) vacp lin 1 1g 1g 1
let v0 = onoise_spectrum^2
set q_nn = "$&v0"
alter vw_on dc = 0
noise v(sense) vacp lin 1 1g 1g 1
let v0 = onoise_spectrum^2
set q_n = "$&v0"
alter vw_t dc = 1
noise v(sense) vacp lin 1 1g 1g 1
let v0 = onoise_spectrum^2
set q_tn = "$&v0"
alter vw_n dc = 0
alter vw_p dc = 1
noise v(sense) vacp lin 1 1g 1g 1
let v0 = onoise_spectrum^2
set q_tp = "$&v0"
* integration-phase branch densities (g and h, the reset pfets, are off)
let v0 = max(($q_t + $q_p - $q_tp)/2, 0)
set s_m1 = "$&v0"
let v0 = max(($q_t + $q_n - $q_tn)/2, 0)
set s_m2 = "$&v0"
let v0 = max(($q_p + $q_op - $q_pp)/2, 0)
set s_m3 = "$&v0"
let v0 = max(($q_n + $q_on - $q_nn)/2, 0)
set s_m4 = "$&v0"
let v0 = max($q_op - $s_m3, 0)
set s_m5 = "$&v0"
let v0 = max($q_on - $s_m4, 0)
set s_m6 = "$&v0"
let v0 = max($q_t - $s_m1 - $s_m2, 0)
set s_mt = "$&v0"
* flicker at 1 MHz: the pair branch a there, less its thermal part
alter vw_p dc = 0
noise v(sense) vacp lin 1 1meg 1meg 1
let v0 = onoise_spectrum^2
set f_t = "$&v0"
alter vw_t dc = 0
alter vw_p dc = 1
noise v(sense) vacp lin 1 1meg 1meg 1
let v0 = onoise_spectrum^2
set f_p = "$&v0"
alter vw_t dc = 1
noise v(sense) vacp lin 1 1meg 1meg 1
let v0 = onoise_spectrum^2
set f_tp = "$&v0"
let v0 = max(($f_t + $f_p - $f_tp)/2 - $s_m1, 0)
set s_m1f1m = "$&v0"
* reset-phase densities: strobe low, nodes at reset
alter vchold dc = 0
alter vf_xp dc = $r_xps
alter vf_xn dc = $r_xns
alter vf_tail dc = $r_tails
alter vf_outp dc = $r_outps
alter vf_outn dc = $r_outns
alter vw_p dc = 0
noise v(sense) vacp lin 1 1g 1g 1
let v0 = onoise_spectrum^2
set q_t = "$&v0"
alter vw_t dc = 0
alter vw_p dc = 1
noise v(sense) vacp lin 1 1g 1g 1
let v0 = onoise_spectrum^2
set q_p = "$&v0"
alter vw_op dc = 1
noise v(sense) vacp lin 1 1g 1g 1
let v0 = onoise_spectrum^2
set q_pp = "$&v0"
alter vw_p dc = 0
noise v(sense) vacp lin 1 1g 1g 1
let v0 = onoise_spectrum^2
set q_op = "$&v0"
alter vw_op dc = 0
alter vw_on dc = 1
noise v(sense) vacp lin 1 1g 1g 1
let v0 = onoise_spectrum^2
set q_on = "$&v0"
alter vw_n dc = 1
noise v(sense) vacp lin 1 1g 1g 1
let v0 = onoise_spectrum^2
set q_nn = "$&v0"
alter vw_on dc = 0
noise v(sense) vacp lin 1 1g 1g 1
let v0 = onoise_spectrum^2
set q_n = "$&v0"
alter vw_t dc = 1
noise v(sense) vacp lin 1 1g 1g 1
let v0 = onoise_spectrum^2
set q_tn = "$&v0"
alter vw_n dc = 0
alter vw_p dc = 1
noise v(sense) vacp lin 1 1g 1g 1
let v0 = onoise_spectrum^2
set q_tp = "$&v0"
alter vw_t dc = 0
alter vw_p dc = 0
* reset pfets: e and f hold xm7 and xm8 (the latch pfets are off), g and h xm9 and xm10
let v0 = max(($q_t + $q_p - $q_tp)/2, 0)
set r_a = "$&v0"
let v0 = max(($q_t + $q_n - $q_tn)/2, 0)
set r_b = "$&v0"
let v0 = max(($q_p + $q_op - $q_pp)/2, 0)
set r_c = "$&v0"
let v0 = max(($q_n + $q_on - $q_nn)/2, 0)
set r_d = "$&v0"
let v0 = max($q_op - $r_c, 0)
set s_m7 = "$&v0"
let v0 = max($q_on - $r_d, 0)
set s_m8 = "$&v0"
let v0 = max($q_p - $r_a - $r_c, 0)
set s_m9 = "$&v0"
let v0 = max($q_n - $r_b - $r_d, 0)
set s_m10 = "$&v0"
* gm-based check of .noise, flicker corner
let v0 = $s_m1/(4*1.380649e-23*$tkv*$gm_m1s)
echo "gamma_m1 = $&v0"
let v0 = $s_m1f1m/$s_m1
echo "in_m1_fc_mhz = $&v0"
* Pair flicker at the input, 2 S_1/f(1 MHz) 1 MHz / gm^2 per unit of ln f from 62.5 kHz (one
* record) to 1 GHz: an estimate, not injected.
let v0 = 1e3*sqrt(2*$s_m1f1m*1e6/($gm_m1s^2)*ln(1e9/62.5e3))
echo "sigma_flicker_mv = $&v0"
* S-curve timing from this corner's delay
* Evaluation 3x the delay + 0.3 ns: 10 uV decides in about 1.7x the 0.5 LSB delay at tt, and with
* 2x, 9 of 3500 strobes were undecided at ss_cold. Reset 0.8x the delay, at least 0.7 ns, which
* leaves 6 uV of memory at tt. ts = delay / 30, within 10-80 ps, puts 10 or more noise steps in
* the integration. alterparam + reset rebuild the circuit.
let v0 = 3*$dv_s + 0.3e-9
set tevv = "$&v0"
let v0 = max(0.8*$dv_s, 0.7e-9)
set trstv = "$&v0"
let v0 = min(max($dv_s/$tsdivv, 10e-12), 80e-12)
set tsv = "$&v0"
alterparam tev = $tevv
alterparam trst = $trstv
alterparam ts = $tsv
reset
op
let v0 = v(p_tsc)
set tscv = "$&v0"
let v0 = 1e9*$tscv
echo "scurve_tsc_ns = $&v0"
let v0 = 1e12*$tsv
echo "scurve_ts_ps = $&v0"
* densities and injected sigmas
let v0 = 1e12*sqrt($s_mt)
echo "in_mt_pa = $&v0"
let v0 = sqrt($s_mt/(2*$tsv))
set sig_mt = "$&v0"
let v0 = 1e12*sqrt($s_m1)
echo "in_m1_pa = $&v0"
let v0 = sqrt($s_m1/(2*$tsv))
set sig_m1 = "$&v0"
let v0 = 1e12*sqrt($s_m2)
echo "in_m2_pa = $&v0"
let v0 = sqrt($s_m2/(2*$tsv))
set sig_m2 = "$&v0"
let v0 = 1e12*sqrt($s_m3)
echo "in_m3_pa = $&v0"
let v0 = sqrt($s_m3/(2*$tsv))
set sig_m3 = "$&v0"
let v0 = 1e12*sqrt($s_m4)
echo "in_m4_pa = $&v0"
let v0 = sqrt($s_m4/(2*$tsv))
set sig_m4 = "$&v0"
let v0 = 1e12*sqrt($s_m5)
echo "in_m5_pa = $&v0"
let v0 = sqrt($s_m5/(2*$tsv))
set sig_m5 = "$&v0"
let v0 = 1e12*sqrt($s_m6)
echo "in_m6_pa = $&v0"
let v0 = sqrt($s_m6/(2*$tsv))
set sig_m6 = "$&v0"
let v0 = 1e12*sqrt($s_m7)
echo "in_m7_pa = $&v0"
let v0 = sqrt($s_m7/(2*$tsv))
set sig_m7 = "$&v0"
let v0 = 1e12*sqrt($s_m8)
echo "in_m8_pa = $&v0"
let v0 = sqrt($s_m8/(2*$tsv))
set sig_m8 = "$&v0"
let v0 = 1e12*sqrt($s_m9)
echo "in_m9_pa = $&v0"
let v0 = sqrt($s_m9/(2*$tsv))
set sig_m9 = "$&v0"
let v0 = 1e12*sqrt($s_m10)
echo "in_m10_pa = $&v0"
let v0 = sqrt($s_m10/(2*$tsv))
set sig_m10 = "$&v0"
* S-curve, noise on
alter vvos dc = $vflips
alter vsc dc = 1
alter vdmode dc = 0
alter vk_mt dc = $sig_mt
alter vk_m1 dc = $sig_m1
alter vk_m2 dc = $sig_m2
alter vk_m3 dc = $sig_m3
alter vk_m4 dc = $sig_m4
alter vk_m5 dc = $sig_m5
alter vk_m6 dc = $sig_m6
alter vk_m7 dc = $sig_m7
alter vk_m8 dc = $sig_m8
alter vk_m9 dc = $sig_m9
alter vk_m10 dc = $sig_m10
let v0 = (7*$nrepv + 1)*$tscv
set tstop = "$&v0"
delete all
save v(lev) v(outp) v(outn) v(vos)
tran $tscv $tstop 0 $tsv
linearize v(lev) v(outp) v(outn) v(vos)
wrdata comparator_scurve.txt v(lev) v(outp) v(outn) v(vos)
rusage all
.endc
.end

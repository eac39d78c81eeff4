cdac_ct: each top plate's total capacitance and each bit's weight, in unit capacitors
* ----------------------------------------------------------------------------------------------
* cdac_ct.spice: top-plate C_T and bit weights of the array alone
* ----------------------------------------------------------------------------------------------
* Each 0 V source's current is the driven top plate's coupling to its net. Cu is a side's bit
* capacitances over 254, so ct_cu = C_T / Cu = 254 + Cp/Cu.

* ---- sources, side P driven -------------------------------------------------------------------
vtp_p  tp_p  0 dc 0.9 ac 1    $ drive
vtn_p  tn_p  0 dc 0.9         $ other top plate
vb7_p  b7_p  0 0
vb6_p  b6_p  0 0
vb5_p  b5_p  0 0
vb4_p  b4_p  0 0
vb3_p  b3_p  0 0
vb2_p  b2_p  0 0
vb1_p  b1_p  0 0
vr_p   r_p   0 0              $ dummies

* ---- sources, side N driven -------------------------------------------------------------------
vtp_n  tp_n  0 dc 0.9         $ other top plate
vtn_n  tn_n  0 dc 0.9 ac 1    $ drive
vb7_n  b7_n  0 0
vb6_n  b6_n  0 0
vb5_n  b5_n  0 0
vb4_n  b4_n  0 0
vb3_n  b3_n  0 0
vb2_n  b2_n  0 0
vb1_n  b1_n  0 0
vr_n   r_n   0 0              $ dummies

* ---- device under test ------------------------------------------------------------------------
* Side P driven in xside_p, side N in xside_n; the undriven side's bottom plates share its top
* plate's source, as undriven nets on AC ground.
xside_p tp_p tn_p b7_p b6_p b5_p b4_p b3_p b2_p b1_p tn_p tn_p tn_p tn_p tn_p tn_p tn_p r_p cdac
xside_n tp_n tn_n tp_n tp_n tp_n tp_n tp_n tp_n tp_n b7_n b6_n b5_n b4_n b3_n b2_n b1_n r_n cdac

* ---- control ----------------------------------------------------------------------------------
.control
set noaskquit
ac lin 1 1e6 1e6
let w = 2*pi*1e6

* bit capacitances and totals, side P then side N
let cbp = vector(8)
let cbn = vector(8)
let cbp[7] = abs(imag(i(vb7_p)))/w
let cbp[6] = abs(imag(i(vb6_p)))/w
let cbp[5] = abs(imag(i(vb5_p)))/w
let cbp[4] = abs(imag(i(vb4_p)))/w
let cbp[3] = abs(imag(i(vb3_p)))/w
let cbp[2] = abs(imag(i(vb2_p)))/w
let cbp[1] = abs(imag(i(vb1_p)))/w
let cbn[7] = abs(imag(i(vb7_n)))/w
let cbn[6] = abs(imag(i(vb6_n)))/w
let cbn[5] = abs(imag(i(vb5_n)))/w
let cbn[4] = abs(imag(i(vb4_n)))/w
let cbn[3] = abs(imag(i(vb3_n)))/w
let cbn[2] = abs(imag(i(vb2_n)))/w
let cbn[1] = abs(imag(i(vb1_n)))/w
let cbp[0] = 0
let cbn[0] = 0
let ctp = abs(imag(i(vtp_p)))/w
let ctn = abs(imag(i(vtn_n)))/w
let cup = (cbp[7]+cbp[6]+cbp[5]+cbp[4]+cbp[3]+cbp[2]+cbp[1])/254
let cun = (cbn[7]+cbn[6]+cbn[5]+cbn[4]+cbn[3]+cbn[2]+cbn[1])/254

* top plates in unit capacitors
let ctp_cu = ctp/cup
let ctn_cu = ctn/cun
let cpp_cu = ctp_cu - 254
let cpn_cu = ctn_cu - 254
let ct_cu = ctp_cu
if ctn_cu > ctp_cu
  let ct_cu = ctn_cu
end
let cu_ff = 1e15*cup
let cun_ff = 1e15*cun
let cpp_ff = 1e15*(ctp - 254*cup)
let cpn_ff = 1e15*(ctn - 254*cun)
let cross_ff = 1e15*abs(imag(i(vtn_p)))/w
let dummies_ff = 1e15*abs(imag(i(vr_p)))/w
echo "cu_ff = $&cu_ff"
echo "cun_ff = $&cun_ff"
echo "ctp_cu = $&ctp_cu"
echo "ctn_cu = $&ctn_cu"
echo "cpp_cu = $&cpp_cu"
echo "cpn_cu = $&cpn_cu"
echo "cpp_ff = $&cpp_ff"
echo "cpn_ff = $&cpn_ff"
echo "cross_ff = $&cross_ff"
echo "dummies_ff = $&dummies_ff"
echo "ct_cu = $&ct_cu"

* bit weights against 2^k Cu of the own side
let errmax = -1
let k = 7
while k > 0
  let ep = 100*(cbp[k]/(2^k*cup) - 1)
  let en = 100*(cbn[k]/(2^k*cun) - 1)
  if abs(ep) > errmax
    let errmax = abs(ep)
  end
  if abs(en) > errmax
    let errmax = abs(en)
  end
  echo -n "bit$&k"
  echo "_err_pct = $&ep"
  echo -n "bit$&k"
  echo "n_err_pct = $&en"
  let k = k - 1
end
echo "bit_err_max_pct = $&errmax"
.endc
.end

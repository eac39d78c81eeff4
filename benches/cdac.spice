* ---------------------------------------------------------------------------------------------
* cdac.spice: bit weights and mismatch of the two arrays
* ---------------------------------------------------------------------------------------------

* ---- sources ---------------------------------------------------------------------------------
* top plates, 1 V AC
vtp topp 0 dc 0.9 ac 1
vtn topn 0 dc 0.9 ac 1

* bottom plates at AC ground, one ammeter a bit
vp7 bp7 0 0
vp6 bp6 0 0
vp5 bp5 0 0
vp4 bp4 0 0
vp3 bp3 0 0
vp2 bp2 0 0
vp1 bp1 0 0
vn7 bn7 0 0
vn6 bn6 0 0
vn5 bn5 0 0
vn4 bn4 0 0
vn3 bn3 0 0
vn2 bn2 0 0
vn1 bn1 0 0

* dummy ring
vvrefn vrefn 0 0

* ---- device under test -----------------------------------------------------------------------
xdac topp topn bp7 bp6 bp5 bp4 bp3 bp2 bp1 bn7 bn6 bn5 bn4 bn3 bn2 bn1 vrefn cdac

* ---- control ---------------------------------------------------------------------------------
.control
set noaskquit
ac lin 1 1e6 1e6

* bit capacitances
let w = 2*pi*1e6
let cp = vector(8)
let cn = vector(8)
let cp[7] = abs(imag(i(vp7)))/w
let cp[6] = abs(imag(i(vp6)))/w
let cp[5] = abs(imag(i(vp5)))/w
let cp[4] = abs(imag(i(vp4)))/w
let cp[3] = abs(imag(i(vp3)))/w
let cp[2] = abs(imag(i(vp2)))/w
let cp[1] = abs(imag(i(vp1)))/w
let cn[7] = abs(imag(i(vn7)))/w
let cn[6] = abs(imag(i(vn6)))/w
let cn[5] = abs(imag(i(vn5)))/w
let cn[4] = abs(imag(i(vn4)))/w
let cn[3] = abs(imag(i(vn3)))/w
let cn[2] = abs(imag(i(vn2)))/w
let cn[1] = abs(imag(i(vn1)))/w
let cp[0] = 0
let cn[0] = 0

* unit and totals
let ctp = cp[7]+cp[6]+cp[5]+cp[4]+cp[3]+cp[2]+cp[1]
let ctn = cn[7]+cn[6]+cn[5]+cn[4]+cn[3]+cn[2]+cn[1]
let cup = ctp/254
let cun = ctn/254
let ctp_ff = 1e15*ctp
let ctn_ff = 1e15*ctn
let cup_ff = 1e15*cup
let cun_ff = 1e15*cun
echo "cu_ff = $&cup_ff"
echo "cun_ff = $&cun_ff"
echo "ct_ff = $&ctp_ff"
echo "ctn_ff = $&ctn_ff"

* bit errors
* A bit's weight in the code is the sum of both sides' steps. With C_T = 254 Cu (the top-plate
* parasitic adds at most 2 Cu) and 1 LSB = 2 vref / 256:
*     err_lsb_k = (128 / 254) * ((C_kp / Cu_p - 2^k) + (C_kn / Cu_n - 2^k))
* The maxima start at -1 so that a bench that computed no bit fails its max rows.
let errmax = -1
let lsbmax = -1
let elsb = vector(8)
let s2 = 0
let k = 7
while k > 0
  let dp = cp[k]/cup - 2^k
  let dn = cn[k]/cun - 2^k
  let ep = 100*dp/2^k
  let en = 100*dn/2^k
  let elsb[k] = 128/254*(dp + dn)
  let el = elsb[k]
  let s2 = s2 + (dp^2 + dn^2)/(2^k*(1 - 2^k/254))
  if abs(ep) > errmax
    let errmax = abs(ep)
  end
  if abs(en) > errmax
    let errmax = abs(en)
  end
  if abs(el) > lsbmax
    let lsbmax = abs(el)
  end
  echo -n "bit$&k"
  echo "_err_pct = $&ep"
  echo -n "bit$&k"
  echo "n_err_pct = $&en"
  echo -n "bit$&k"
  echo "_err_lsb = $&el"
  let k = k - 1
end
echo "bit_err_max_pct = $&errmax"
echo "bit_err_max_lsb = $&lsbmax"

* mid-scale code width: the 127/128 code's width less 1 LSB
let dnl_mid = (elsb[7] - (elsb[6]+elsb[5]+elsb[4]+elsb[3]+elsb[2]+elsb[1]))/2
echo "dnl_mid_lsb = $&dnl_mid"

* unit sigma: pooled over the bits, bit 1 alone, and the kit's
* A bit's relative error has sigma_u * sqrt((1 - 2^k/254) / 2^k) for a unit sigma sigma_u, so
* unit_b1_pct's sigma over the samples is sigma_u.
* The kit's figure is 0.47 %*um over the root of the unit's area, the area read from Cu at the
* typical 2.00 fF/um^2 (mismatch samples run at tt).
let usig = 100*sqrt(s2/14)
let ub1 = 100*((cp[1]/cup - 2) + (cn[1]/cun - 2))/2/sqrt(1 - 2/254)
let ukit = 0.47/sqrt(cup_ff/2.0)
echo "unit_sigma_pct = $&usig"
echo "unit_b1_pct = $&ub1"
echo "unit_sigma_kit_pct = $&ukit"
.endc
.end

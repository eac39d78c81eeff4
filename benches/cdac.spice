cdac bench: each bit's capacitance against 2^k unit capacitances, both sides
* The generated array (spice/cdac.spice) alone. Top plates driven with 1 V AC at 1 MHz, every
* bottom plate held at 0 V by its own source: the current in bit k's source is j*w*C_k.
* Cu is the mean unit of that side, C_T / 254, with C_T the side's total (no Cp here).
* Prints cu_ff (side P), cun_ff (side N), ct_ff (side P total), ctn_ff, bit_err_max_pct (largest
* |C_k / (2^k Cu) - 1| in percent over k = 7..1 and both sides; the kit's `mult` trap of the
* design review, R4, would show here as ~99 %), and per bit bitK_err_pct (side P) and bitKn_err_pct
* (side N) with signs. With a seed (the kit's mismatch models) these are one sample; the kit's
* unit sigma 0.47 %*um/sqrt(area) gives the expected spread, printed as bitK_sigma_kit_pct.

vtp topp 0 dc 0.9 ac 1
vtn topn 0 dc 0.9 ac 1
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
vvrefn vrefn 0 0
xdac topp topn bp7 bp6 bp5 bp4 bp3 bp2 bp1 bn7 bn6 bn5 bn4 bn3 bn2 bn1 vrefn cdac

.control
set noaskquit
ac lin 1 1e6 1e6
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
* errmax starts negative: if no bit is computed it stays -1, which fails a max limit
let errmax = -1
* kit unit sigma in percent at tt, from the model's effective unit side w + dw = 3.15 um
let sigu = 0.47/3.15
let k = 7
while k > 0
  let ep = 100*(cp[k]/(2^k*cup) - 1)
  let en = 100*(cn[k]/(2^k*cun) - 1)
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
  let sk = sigu*sqrt((1 - 2^k/254)/2^k)
  echo -n "bit$&k"
  echo "_sigma_kit_pct = $&sk"
  let k = k - 1
end
echo "bit_err_max_pct = $&errmax"
.endc
.end

model comparator: offset, its supply slope and the decision time of sar_core's comparator
* ---------------------------------------------------------------------------------------------
* comparator.spice: the flip point of the strongarm and its latch, by staircase
* ---------------------------------------------------------------------------------------------
* Switches open, so the strobe runs on the bench clock (20 MHz through 50 Ohm); the top plates
* are held through 100 Ohm at 0.9 V +- diff / 2, diff = centre + span * stair, where stair steps
* from -1 to +1 in 19 even steps, one at each falling edge. cmp is read 20 ns after each strobe;
* the first strobe of a run starts from the latch's power-up state and is not used.
* The control section runs a coarse staircase (+-40 mV), then fine ones (+-4 mV about the coarse
* flip) at vdda = vdd, vdd + 50 mV and vdd - 50 mV. cmp is 1 once top_p - top_n exceeds vos.

* ---- supplies and levels --------------------------------------------------------------------
vdd1 vdda   0 {vdd}
vss1 vss    0 0
vr   vref   0 {vref}
vrn  vrefn  0 0
vsmp sample 0 0
vclkb clk_b 0 pulse(0 {vdd} 25.0013n 100p 100p 24.9n 50n)
rclk  clk_b clk 50
vdp  dp     0 0
vdn  dn     0 {vdd}
vip  vinp   0 0.9
vin  vinn   0 0.9

* ---- differential input ---------------------------------------------------------------------
vctr  ctr   0 0
vspan span  0 40m
vstair stair 0 pwl(0 -1 50n -1.000000 51n -0.894737 100n -0.894737 101n -0.789474 150n -0.789474 151n -0.684211 200n -0.684211 201n -0.578947 250n -0.578947 251n -0.473684 300n -0.473684 301n -0.368421 350n -0.368421 351n -0.263158 400n -0.263158 401n -0.157895 450n -0.157895 451n -0.052632 500n -0.052632 501n 0.052632 550n 0.052632 551n 0.157895 600n 0.157895 601n 0.263158 650n 0.263158 651n 0.368421 700n 0.368421 701n 0.473684 750n 0.473684 751n 0.578947 800n 0.578947 801n 0.684211 850n 0.684211 851n 0.789474 900n 0.789474 901n 0.894737 950n 0.894737 951n 1.000000)
bdp   hp    0 v = 0.9 + 0.5 * (v(ctr) + v(span) * v(stair))
bdn   hn    0 v = 0.9 - 0.5 * (v(ctr) + v(span) * v(stair))
rhp   hp    top_p 100
rhn   hn    top_n 100

* ---- device under test ----------------------------------------------------------------------
.global top_p top_n
xcore vinp vinn vref vrefn clk sample dp dn dn dn dn dn dn dp dn dn dn dn dn dn cmp
+ vdda vss sar_core

* ---- control --------------------------------------------------------------------------------
.csparam vnom  = {vdd}
.csparam vhigh = {vdd + 0.05}
.csparam vlow  = {vdd - 0.05}
.control
set noaskquit
save v(cmp) v(clk) v(stair) v(ctr) v(span)
let vhalf = vnom / 2
echo "# run strobe diff cmp" > stairs.txt
let run = 0
while run < 4
  if run = 2
    alter vdd1 dc = $&vhigh
  end
  if run = 3
    alter vdd1 dc = $&vlow
  end
  tran 0.5n 1u 0 0.5n
  let m = 0
  let flip = -1
  while m < 20
    let ts = 25n + m * 50n + 1n
    let tr = 45n + m * 50n
    meas tran dnow find v(stair) at=$&ts
    meas tran cnow find v(cmp) at=$&tr
    meas tran centre find v(ctr) at=$&ts
    meas tran width find v(span) at=$&ts
    let diff = centre + width * dnow
    echo "$&run $&m $&diff $&cnow" >> stairs.txt
    if cnow > vhalf
      if flip < 0
        if m > 0
          let flip = m
          let flip_diff = diff - width / 19
        end
      end
    end
    let m = m + 1
  end

  * coarse run: decision time at its first 1, and the fine staircases' centre
  if run = 0
    if flip < 1
      echo "comparator: no flip inside the coarse staircase"
      quit 1
    end
    let tstrobe = 25n + flip * 50n
    let tfrom = tstrobe - 5n
    meas tran tclk when v(clk)=$&vhalf rise=1 td=$&tfrom
    meas tran tcmp when v(cmp)=$&vhalf rise=1 td=$&tfrom
    let t_dec = (tcmp - tclk) * 1e9
    echo "t_dec $&t_dec" > decision.txt
    alter vctr dc = $&flip_diff
    alter vspan dc = 4m
  end
  destroy all
  let run = run + 1
end
rusage time
.endc

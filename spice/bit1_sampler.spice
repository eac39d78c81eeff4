* ---------------------------------------------------------------------------------------------
* bit1_sampler.spice: bit 1's bottom plate on the input while tracking
* ---------------------------------------------------------------------------------------------
* bp follows the input while the top plate tracks, so bit 1's 2 Cu hold no input charge at the
* sampling instant: the held gain drops by 2/256, room for the switches' channel charge. The
* driver side (dp) closes 1.6 to 4.1 ns after en falls and opens as tracking starts.
.subckt bit1_sampler vin bp dp en en_b vdd vss

* ---- input switch ---------------------------------------------------------------------------
* 25 kOhm at most (ss_cold) into bit 1's 0.45 pF with its track across the array: 11 ns, nine time
* constants in the 95 ns of tracking. Its own charge lands on bp, which the driver then sets.
xmn bp en   vin vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the low inputs, as the top plate's nfet
xmp bp en_b vin vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the high inputs, as the top plate's pfet

* ---- driver switch --------------------------------------------------------------------------
* 1.0 kOhm to vrefn and 3.0 kOhm to vref at ss_cold: 1.3 ns into the plate beside the driver's 2 ns
xdn bp gn dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vrefn side; Vgs is the full supply
xdp bp gp dp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vref side, where Vsg is only 1.2 V

* ---- driver switch control ------------------------------------------------------------------
* gn = NOR(en, en delayed)
xd1p bs_d1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow: its slow rise into xd2 and xdc is the delay
xd1n bs_d1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; its fall is not timed
xdc  vss bs_d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate capacitor, ~17 fF, sets the delay with xd1p
xd2p bs_d2 bs_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the edge
xd2n bs_d2 bs_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xd2p
xg1p bs_g en    vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NOR pull-up, two in series, each twice an inverter's
xg2p gn   bs_d2 bs_g vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xg1p
xg1n gn   en    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down on en: opens the driver switch as tracking starts
xg2n gn   bs_d2 vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down on the delayed en
xi1p gp   gn    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gp for the driver switch's pfet
xi1n gp   gn    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xi1p
.ends bit1_sampler

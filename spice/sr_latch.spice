* ---------------------------------------------------------------------------------------------
* sr_latch.spice: NAND latch holding the comparator's decision
* ---------------------------------------------------------------------------------------------
* Inputs active low, both high (the strongarm's reset) holds. With strongarm outp on s_b and outn
* on r_b, q (cmp) = 1 exactly when v(inp) > v(inn).
.subckt sr_latch s_b r_b q qb vdd vss

* ---- input buffers --------------------------------------------------------------------------
* A NAND input's load depends on the latch state: unbuffered, the comparator flipped 0.8 mV off
* zero after a 1 (first cut, tt). Each input drives one inverter, low on both sides until decided.
xbs1p sl_s1 s_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter (p/n = 2): ~1.5 fF on the strongarm output
xbs1n sl_s1 s_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xbs1p
xbs2p sl_s2 sl_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the active-low sense for the NAND latch; drives ~2 fF
xbs2n sl_s2 sl_s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xbs2p
xbr1p sl_r1 r_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of xbs1p
xbr1n sl_r1 r_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of xbs1n
xbr2p sl_r2 sl_r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of xbs2p
xbr2n sl_r2 sl_r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of xbs2n

* ---- NAND latch -----------------------------------------------------------------------------
* gate 1: q = NAND(sl_s2, qb)
xp1a q sl_s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the nfet minimum for the hole mobility; q needs no speed beyond 100s of ps
xp1b q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xp1a
xn1a q qb sl_n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at 2x 0.42: pulls down like one 0.42 device
xn1b sl_n1 sl_s2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xn1a
* gate 2: qb = NAND(sl_r2, q)
xp2a qb sl_r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of xp1a
xp2b qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of xp1b
xn2a qb q sl_n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of xn1a
xn2b sl_n2 sl_r2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of xn1b
.ends sr_latch

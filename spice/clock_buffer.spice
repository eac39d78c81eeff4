* ---------------------------------------------------------------------------------------------
* clock_buffer.spice: comparator strobe and switch gate drivers on vdda
* ---------------------------------------------------------------------------------------------
* Loads, at about 9 fF/um^2 of gate with the overlaps:
*   strobe    ~10 fF   strongarm tail and four reset pfets, 1.7 fF of wiring
*   en        ~60 fF   switch NMOS gates, 18 x 0.15 um each, 4.7 fF of wiring
*   en_b     ~130 fF   switch PMOS gates, 16.8 x 0.4 um each, 4.7 fF of wiring
.subckt clock_buffer clk sample strobe en en_b vdd vss

* ---- strobe chain ---------------------------------------------------------------------------
* strobe = NOR(not clk, sample): the comparator stays in reset while the switches track. A strobe
* in tracking's last high phase would fall with the sampling edge and put the input pair's channel
* charge on the held plates (held gain 1.0091 at ff_hot against 1.0077 gated; track bench).
xs1p cb_c1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverter on the bench clock: drives the NOR's 7.5 um of gate at fan-out ~2.5; p/n = 2
xs1n cb_c1 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xs1p
xs2a cb_m sample vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ NOR pull-up, sample's device at the rail (sample settles before the clock edges): two in series, each twice a lone inverter's 3 um for the same rise
xs2p strobe cb_c1 cb_m vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ NOR pull-up on the clock: the strobe's rise, the comparator's start: 61 ps at tt, 81 ps at ss_hot (cmp_offset)
xs2n strobe cb_c1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NOR pull-down on the clock: the strobe's fall into the comparator's reset
xs2m strobe sample vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NOR pull-down on sample: holds the strobe low while tracking

* ---- sample chain ---------------------------------------------------------------------------
* sample comes from the logic on vddd, the same corner value as vdda, so no level shifter.
* en_b lags en by one small stage (cb_s2): the nfets open first, the pfets 148 ps later at tt and
* 185 ps at ss_hot (cmp_offset bench), 0.03 LSB at the record's fastest input slope.
xe1p cb_s1 sample vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives xe2 and xe3 (9 um of gate, ~12 fF): fan-out ~3
xe1n cb_s1 sample vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xe1p
xe2p cb_s2 cb_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the en_b stage (6 um of gate) at fan-out 2, so en_b lags en by one fast stage
xe2n cb_s2 cb_s1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xe2p
xe3p en cb_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives en's ~60 fF (above); its fall sets the sampling instant, 0.79 ns after the clock at tt (sndr bench)
xe3n en cb_s1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xe3p; its fall opens the nfet switches (sampling instant)
xe4p en_b cb_s2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xe3p; en_b's ~130 fF gives a slower edge, which only the pfets' opening follows
xe4n en_b cb_s2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xe4p
.ends clock_buffer

# Design failures

Each failure met while designing scarp-telem, with its cause and its fix. Newest at the bottom of
each section. The figures in these notes come from runs by hand while designing (the bench a note
names through `signoff sim` at one corner, earlier through a runner script that the project has
since removed, or a scratch deck where it says so), before the sign-off runs; their logs were not
kept. The figures that count are the sign-off's (README, Results, which names its run).

## Comparator, latch, clock buffer

- **The NAND latch loaded outp and outn unequally, by its state**, giving a 0.77 mV offset after a 1.
  Fix: two-inverter buffers at the latch's inputs; the offset is now below 1 uV.
- **Offset sigma 5.5 mV against the 5 mV budget** (40 samples) with the input pair at W 2 / L 0.75
  (1.5 um^2) and latch nfets 2 / 0.3: the kit scales its Vt mismatch by a size factor (x1.19 there)
  and the latch nfets added about 3 mV. Fix: input pair 2.8 / 0.65, latch nfets 3 / 0.5: 4.6 mV over
  60 samples.
- **The strongarm remembered its last decision by 0.31 mV** with 0.42 um reset pfets and a 1 ns bench
  reset, which widened the S-curve to 0.66 mV. Fix: 0.84 um reset pfets (6 uV left after 0.7 ns),
  and the bench prints memory_mv.
- **Bench traps in the comparator bench**, each fixed in the deck: a top-level element on
  `xcmp.node` silently makes a new node (`.global` reaches the inner one); trrandom steps landing on
  a PWL corner gave "timestep too small" (offset by 1.7 ps); a `save` list removed the per-device
  `.noise` vectors (`delete all` first); "outp crosses vdd/2" comes at 0.85 ns whatever the input,
  as both outputs fall together (the delay is now taken when they are vdd/2 apart); a level
  pattern's repeat landed on a sample instant (moved into mid-reset, and the post script fails on
  unequal counts); the delay run failed at a 7.3 mV offset (now measured about the flip point).
- **The comparator bench measured nothing at the cold crossings** (ss_cold, ss_cold_rclow,
  sf_cold, fs_cold; `make crossings`). Cause: its S-curve evaluated each strobe for 2x the 0.5 LSB
  decision delay + 0.3 ns, and at 0 C 9 of 3500 strobes near the flip point had not regenerated
  20 mV by then, which the post refused. The comparator itself has the clock's 25 ns high phase.
  Fix: 3x the delay + 0.3 ns (1 undecided at ss_cold), and the post leaves up to five undecided
  strobes out of the fit, failing above that: 0.49 mV at ss_cold (a hand run through
  `signoff sim crossings/crossings.toml comparator --corner ss_cold`).
- **The comparator's reset at the sampling edge moved the held top plates.** Cause: the strobe
  followed the clock while the switches tracked, so the comparator evaluated in the last half cycle
  of tracking and reset at the sampling edge, and its input pair's channel charge, which follows the
  input, landed on the just-opened top plates (held gain 1.0091 at ff_hot, track bench). Fix: the
  clock buffer's strobe is NOR(not clk, sample), low while tracking (1.0077); cmp_offset's sample
  now falls before its first strobe.

## Sampling switch, array, drivers (tgate, cdac, dac_driver, decap)

- **tgate leaked 2.6 nA at ss_hot.** Cause: the PMOS at L = 0.35 um, W = 12 um, with vdd at 1.62 V,
  has its gate only 0.12 V above a 1.5 V input when open. Fix: L = 0.4 um, W = 14 um: 1.0 nA (L = 0.5
  met the leakage but gave 2.5 kOhm at ss_cold).
- **The tgate bench lost its leakage figures.** Cause: `alter venb dc=$&vdd` in the control section
  failed silently, as `{vdd}` is a netlist parameter, not a control vector. Fix: separate,
  always-open instances with their own sources.
- **The cdac bench printed nothing usable.** Cause: ngspice's control language has no `sum()`, and
  `"bit$&k""_err"` printed literal quotes. Fix: explicit additions, and `echo -n` then `echo`.
- **A MOS-capacitor sizing deck read 0.19 fF/um^2.** Cause: the gate was wired as the drain (the pin
  order is d g s b). Fix: gate on its own node: 7.95 fF/um^2.
- **HD3 at the slow corners (design review F1): 43.05 dB at ss_cold.** Cause: the switch's on-resistance
  changes with the input, so the tracked input lags by an input-dependent time; its even part gives
  HD3 in the differential record. Fix, over several tries (each bench at one corner): both devices
  lvt, two fingers with the top plate on the shared middle diffusion, the PMOS at L 0.4 (leakage),
  widths from a lag model on the switch tables (tools/size.py). 22/16.8 um gave 47.51 dB at ss_cold.
- **Wider switches clipped the record at the fast corners: 46.88 dB at ff_hot** (22/16.8 um). Cause:
  the switches' channel charge and junctions raise the held gain (gain_net 1.0089 at ff_hot, track
  bench), and the record's peak samples, 99.5 % of full scale, then read 255 and 0 too early.
  Tries: slower en edges (1.008, no help); a narrower PMOS (22/12 um: 1.0070 at ff_hot but 43.6 dB
  at ss_cold, the PMOS carrying the upper inputs there); gating the strobe while tracking (below:
  1.0091 to 1.0077); the NMOS at 18 um, the widest that stays out of clipping at ff_hot (1.0081;
  20 um gives 1.0085 and clips). Fix: the gated strobe and 18/16.8 um: 47.2 to 48.6 dB at the five
  corners (sndr bench, each corner once).
- **dc_fit_err missed at ff_cold and ff_hot: 1.0617 LSB against 1** (CI run of 726bc2e, dcl bench,
  record 8k + (k mod 8)). Cause: the switches' channel charge lands on the held top plates with the
  input's slope, so the converter's gain is 1.0081 at ff (0.81 % gain error, within dc_gain_err's
  5 %; 1.0000 at ss, 1.0036 at tt), and above 128/127.5 = 1.0039 the inputs at the centres of
  codes 0 and 255 lie past the array's range: both read their end codes, 127.5 (g - 1) = 1.03 LSB
  off the best-fit line. The track bench gives the switch's share: gain_held 1.00735 at ff_hot
  with 18/16.8 um, about 0.02 % a um of NMOS and 0.04 % a um of PMOS (L 0.4), and each 0.1 % of
  gain taken off costs about 1 dB of held HD3 at ss_cold, the F1 trade. Try 1: the PMOS at
  12.6 um (hand runs through `signoff sim` in a worktree): dc_fit_err 0.73 LSB at ff_cold and
  0.89 at ff_hot, but the sndr record at ss_cold fell to 43.58 dB (four codes one off). Not
  adopted. Try 2, track bench by hand at ff_hot and ss_cold: a capacitor from each input pin to
  vss, so that more of the channel charge leaves through the input side: 2 pF gave gain_net
  1.00752 and 10 pF 1.00736 (from 1.00812), not enough alone. Neither the order in which the
  NMOS and PMOS open nor a slower PMOS turn-off moved the held HD3 at ss_cold by more than 0.4 dB.
  Fix (try 3): the gain lowered at every corner without touching the switch. The array's top
  plates lost 4.9 fF of their 16.2 fF of parasitic at tt (extraction, `make pex`: 11.3 fF now):
  their fringe to the ring and middle dummies, on vrefn, fell from 9.8 to 3.5 fF with those dummies 3 um further
  from the units (layout/cdac.py, RING; 146.5 x 123.0 um; at first the tracks crossing the wider
  gap beside the ring lay bare and bit 1 took 0.05 fF from the top plate, 0.12 % of its weight
  against r4_bit_weights' 0.1 % at tt in `make crossings`, so the edge units' floors now cover
  2.9 um of it: 0.025 % at most); and MIM on the input pins (spice/sar_core.spice, at first
  2.1 pF from each pin to vss, now 1.05 pF across the pins, below), so that more of the switches'
  charge leaves through the input side. With the caps to vss, CI run of 62e72b5: dc_fit_err 0.78
  LSB at ff_cold and 0.76 at ff_hot; the sndr record 47.80 dB at tt and ss_cold, 48.65 at ss_hot,
  51.18 at ff_cold, 49.63 at ff_hot. Narrowing the NMOS to 16 um would take off another 0.04 %,
  but at 15 um the ss_cold record falls off the same cliff as above, so the switch stays at
  18/16.8 um.
- **The aggressor took 0.85 dB off the tt sndr record** (goal r2_sndr_gap_db, bound 0.5 dB; CI run
  of 62e72b5: 47.80 dB against 48.65 quiet, HD3 -56.5 against -64.3 dBc). Cause: the input
  capacitors above went from each pin to die vss, so vss bounce reached both pins alike but the
  top plates unequally, through the two switches' on-resistances at different inputs. Fix: the
  capacitor across the pins, where the aggressor's bounce is common to both ends: 1.05 pF (one
  unit each way round), which is 2.1 pF on each pin for the differential input. 2.1 pF across
  (hand runs in a worktree) gave 0.71 LSB at ff but moved the ss_cold record off its codes
  (45.92 dB) and left the tt records 0.82 dB apart.
- **C_T at ff_hot 256.09 Cu against 256** (ctop bench, 22/16.8 um). Cause: the switch's b-side
  junction and overlap. Fix: the 18 um NMOS above: 255.97 Cu.
- **The extracted array's bottom plates settled to 1.32 LSB at the slow corners.** Cause: each
  plate's met1 track crosses the whole array, so even bit 1 carries 0.4 pF of wiring, against the
  schematic's few fF, and the drivers had been sized for the units alone. Fix: each bit's driver
  sized from its plate's extracted load for tau 2 ns (tools/size.py): 0.0037 LSB at ss_cold,
  0.027 LSB at ss_hot (settle bench).
- **The dac_settle bench measured the wrong edge.** Cause: its td put the trigger before the step it
  meant. Fix: the trigger follows the step (tau 1.83 ns at ss_cold).
- **First drafts of the drawn array failed their checks**, each fixed in layout/cdac.py: top plates
  strapped on met4 over the array gave a top-plate parasitic of 1.9 Cu (now one met4 sheet over the
  units, clear of the dummies: 0.76 Cu); a bn7 via landed on the dummies' vrefn plate, a short that
  LVS found; met4 spacing at the sheet's corners (met4.5b in Magic's DRC); and the sheet's edge over
  an edge unit gave that unit less coupling to its own plate than an inner one (the sheet now
  reaches 0.45 um past an outer edge, within 0.03 %).
- **The held gain above 1 clipped the end codes with the comparator's usual offset** (design
  review H2: dcl at ff_hot with 0.5 LSB added to the input, 1.12 LSB; held gain 1.0070 and net
  gain 1.0070 at ff_hot, 1.0037 at tt, track bench at commit 8be099a). Cause: the switches'
  channel charge lands on the held plates in proportion to the input (both devices' slopes add),
  and C_T leaves only (256 - C_T) / C_T, about 0.1 % at ff_hot, of range above full scale. A
  dummy switch does not remove it: its channel forms after the sampling instant, so at each
  decision it holds charge for the plate's common mode then, not for the input. Fix: bit 1's
  bottom plate follows the input while the top plate tracks (spice/bit1_sampler.spice), so its
  2 Cu hold no input charge and the held charge is (252 Cu + Cp) vin plus the channel charge.
  Net gain 0.9934 (ss_cold) to 0.9989 (ff_hot) at the five corners (`signoff sim` of track,
  commit 17bcd69); dcl with +0.5 and -0.5 LSB 0.82 and 0.80 LSB at ff_hot and 0.68 and 0.60 at tt,
  dcl at ff_hot 0.0003 LSB (`signoff sim` of dcl_offp, dcl_offn and dcl, commit 5f863ed).
- **The open PMOS switch leaked at hot fast corners with 1.62 V** (design review H1: cm_range at
  fs_hot, 1.42 LSB at 1.0 V of common mode; crossing rows r5_switch_leak 303 nA at fs_hot and
  101 nA at ff_hot_lv, 2 nA budget). Cause: with the input 0.12 V under vdda, the lvt PMOS's gate
  is only that far above its source. A leakage deck (scratch, input at vdda - 0.12 V, plate
  0.9 V, fs, 1.62 V, 105 C) gives 183 nA for today's 16.8/0.4 um. Three tries on the device, none
  adopted: (1) the standard-Vt pfet_01v8 at L 0.35, negligible leakage but 26 to 38 kOhm around
  1.0 V at ss_cold (14 to 21 kOhm at fs_cold), a dead zone between the NMOS and the PMOS
  (switch tables, earlier session's scratch deck); (2) the lvt PMOS at 21/0.5 um, the same W/L:
  56 nA, but net gain 1.0016 at ff_hot and the held SNDR at ss_cold 45.6 dB against 47.0 (track
  bench at ff_hot and ss_cold, hand-edited copies of the runs of 5f863ed), the longer channel's
  charge and its higher threshold; (3) 25.2/0.6 and 33.6/0.8 um in the leakage deck: 30 and
  16 nA, still 15 and 8 times the budget, with 3.4 and 4 times today's gate area, whose charge
  alone exceeds the room that bit 1 gives. Fix: the common-mode range is stated by supply, 0.7 V
  to the lesser of 1.0 V and vdda - 0.72 V (0.9 V at 1.62 V): at fs_hot cm_fit 0.64 LSB and at
  ff_hot_lv 0.79 LSB, cm_over 0 (bench cm_range_stated, `signoff sim` on crossings/crossings.toml,
  commit 5f863ed); dcl at 0.9 V, as before, gave 0.80 LSB at fs_hot and 0.70 at ff_hot_lv
  (commit 8be099a). The block row r5_switch_leak stays missed at the two crossings
  (signoff/pending).
- **The model's 32-point record missed 46 dB over mismatch at ss_cold** (design review H3, row
  model_sndr32_samples: 44.49 to 48.07 dB over five samples, four under 46; `signoff sim` of the
  model at ss_cold with five samples, commit 6f77d73). Cause: the held samples at ss_cold carry
  the switch's input-dependent lag (held HD3 -49 dBc, track bench), and each sample's comparator
  offset moves the 32 inputs among the code levels, where the quantisation error and the
  distortion add. An ideal quantiser on the same record gives 48.8 to 50.9 dB for any offset
  from -1 to +1 LSB (scratch computation with scarp.spectrum_figures). Tries: (1) bit 1 sampled
  on its bottom plate (above, adopted): the nominal record at ss_cold went from 47.26 to
  48.07 dB, the samples' worst from 43.13 to 44.49 dB; (2) the NMOS at 22 and 26 um, now that
  the net gain has room (track bench at ss_cold and ff_hot, hand-edited copies of the runs of
  17bcd69): held SNDR at ss_cold 47.8 and 48.4 dB against 47.1, held HD3 -49.9 and -50.4 dBc, but
  the held record through an ideal quantiser fell from 46.81 to 45.76 dB at both widths, and the
  track bench's C_T at ff_hot rose to 256.10 and 256.20 Cu (256.0 for 18 um, where ctop reads
  255.71; ctop and the model's samples were not run on these widths). Not adopted; (3) the PMOS
  at 21/0.5 um (above): held SNDR at ss_cold 45.6 dB, worse. By estimate from the held HD3's fall
  of about 5.5 dB a doubling of switch width (design review G1), 46 dB over offsets needs about
  -55 dBc, about twice today's width, beyond r1_top_plate's margin of 0.29 Cu. Not met; the row
  stays in signoff/pending with its figure.

## SAR logic, its bench, cosim and synthesis

- **The RTL bench's ideal comparator gave wrong codes.** Cause: `(!dacp_b[k]) - (!dacn_b[k])`
  wrapped in 1-bit unsigned arithmetic. Fix: `real'` casts.
- **No reset at time 0 in Icarus or Verilator.** Cause: an input that starts low gives no negedge,
  so the asynchronous reset acts only at the first falling clock edge that finds it low. Fix: the
  benches hold rst_n low across falling edges (the system frame from 0 to 175 ns).
- **Reset-to-1 falling-edge registers mapped badly.** Cause: Yosys mapped them to rising-edge dfstp
  cells each behind its own clock inverter (17) plus two lpflow cells. Fix: `dfflegalize -cell
  $_DFF_NN0_ 01` (dfrtn plus an output inverter) and `-dont_use *lpflow* *clkinv*`.
- **clkbufmap inserted nothing, silently.** Cause: cells read from Liberty carry no clkbuf_sink
  attribute. Fix: `setattr -set clkbuf_sink 1` on the flops' CLK_N.
- **vlnggen built a library named `.so`, and exited 0 on failure.** Cause: ngspice took
  `--top-module` as its own option, and named the library from a `*.v` argument that wasn't there.
  Fix: `--` before Verilator's options, rename the library, and make checks that the file exists.
- **OpenSTA 3.1.0 segfaulted** on `get_property` of a path end. Fix: parse `report_checks` text.
- **The transistor-level logic deck took 8 minutes** with a 50 ps step. Fix: 0.5 ns largest step
  (the average current moved by 1 %).

- **The routed logic is slower than the synthesised netlist.** The stock OpenROAD flow builds a
  clock tree (five clkbuf_8) and a buf_2 on every port, so clk to sample is 0.79 to 0.93 ns at tt
  (OpenSTA on the routed netlist and its parasitics) against 0.57 to 0.71 ns before, and the logic
  draws 16.9 uA on vddd against 11.9 uA (power bench). The d_cosim stand-in took both: its delay
  went from 0.525 to 0.745 ns and its supply current to 16.9 uA. The sampling instant moved 0.22 ns
  later, and the sndr record moved from 47.63 to 47.03 dB at tt and from 47.80 to 47.26 dB at
  ss_cold (`signoff sim`, sndr). The 32-point record's SNDR moves by about 1 dB a code, so the
  margin to sndr_corners' 47 dB is now small at both corners; the instant was not tuned to the record.
- **The flow's first floorplan took 465 s in detailed routing**: a power stripe on the core's edge
  crowded the pins with its via stacks. Fix: an explicit die and core (flow/config.mk) that keep
  every stripe 8 um inside the core.

## Layout of the blocks around the array (tgate, strongarm, sr_latch, clock_buffer, dac_driver)

Each block is placed from the kit's device generator (Magic's sky130 procedures) with the sizes of
its netlist; the notes below come from `make layout` (Magic's full-rule DRC) and from `signoff run
signoff/BLOCK.toml` (the kit's KLayout deck, the LVS match and the extraction) while drawing.

- **The tgate's full-height met1 source and drain strips coupled the input to the held top plate by
  5.0 fF** (extraction of the first draw), a feedthrough of 0.09 % of the input's change while the
  plates are held. Fix: the sources and drains stay on li1, and only the straps' crossings carry an
  mcon, a met1 pad and a via1: 2.0 fF, from the li1 strips' side coupling.
- **The generator's gate pads are under met1's least area** (0.29 x 0.23 um against 0.083 um^2;
  met1.6 in the tgate and the dac_driver). Fix: each pad grows away from the channel.
- **The short nfet gates of the tgate take their poly contacts alternately top and bottom.** A
  poly bar over the top ends joins the left gate to the right gate's contact; the first bar was
  0.02 um off the contact head and left a 0.02 um poly notch (poly.1a and poly.2). Fix: the bar
  spans the head's full height.
- **The dac_driver's GDS vanished after `make build/layout/dac_driver.drc`**, so `signoff extract`
  found no layout. Cause: make deletes a pattern rule's intermediate files. Fix: the blocks' GDS
  are .SECONDARY in the Makefile.
- **A dac_driver via1 came out without its cut**, with DRC clean and in1 cut off from its gates in
  the LVS. Cause: a via box built from floating-point edges rounded to 0.255 um on Magic's 5 nm
  grid, and Magic writes no cut where the via has no room, with only a feedback entry. Fix: vias
  are 0.26 um squares about a snapped centre, and the script exits 1 on any GDS feedback entry.
- **A dac_driver PMOS drain via1 broke via.5a** (56 errors): the generator's 0.23 um drain strip is
  narrower than the via's met1 enclosure. Fix: a 0.26 x 0.32 um met1 pad under each via.
- **A two-finger driver NMOS shorted out7 to vrefn** (LVS, on a trial netlist with nf = 2): its
  source strip crossed the drain's met1 exit. Fix: the script draws the NMOS with one finger and
  stops with an error on any other finger count; today's netlist has one.
- **The strongarm's widths were divided as integers** by Tcl: `w=3` split into two units gave 1 um
  each, and the LVS reported W = 2 against 3 for xm3 and xm4. Fix: layout/netlist.tcl returns
  every size as a real.
- **The strongarm's metal painted after a via replaced the contact** (598 Magic DRC errors). Fix:
  vias are painted last.
- **An xm10 drain landed on an xp run** (LVS: xp with an extra pfet, xn short of one). Fix: the xp
  and xn met3 risers moved outside the outer columns.
- **The first drawn strongarm had a systematic offset of -11.65 mV** (comparator bench at tt, no
  mismatch): clk coupled 1.12 fF to outn against 0.24 fF to outp, and the xp and xn tracks ran
  beside the inp and outp bars. Shields round those tracks and two clk risers at the sides brought
  it to +2.5 mV.
- **The one-row A B B A strongarm could not be balanced further.** P's units sat in the outer
  columns with top gate pads and N's in the inner columns with bottom pads, so each net and its
  mirror had different neighbours (outp-vss 1.34 against outn-vss 0.67 fF, inp-vss 1.21 against
  0.46 fF, outp-xn 0.65 against outn-xp 0.18 fF: +2.5 mV). Fix: four units a device in
  A B B A | B A A B, the left half mirrored with P and N swapped, and one track twist for each net
  pair on the axis: 0.17 mV at tt, every mirrored pair within 0.05 fF. (The input pair was later
  redrawn as a cross-coupled quad, below; the latch rows keep this arrangement.)
- **The comparator bench could not run on an extracted strongarm**: it read each device's noise and
  gm by name (`@m.xcmp.xm1...`, `onoise.m.xcmp.xm1...`), and an extraction numbers its devices.
  Fix: the bench reads each branch's noise density from nine 0/1 weightings of the forced nodes,
  the forcing resistors made noiseless (their own 128.7 pA/rtHz swamped the readings), and the
  input capacitance and gm from an AC run (schematic at tt: sigma 0.574 against 0.566 mV with the
  old bench). The probit fit now starts at the levels' centre, since an S-curve a few mV off zero
  left its first step singular. The cmp_offset bench's latch input capacitance is likewise taken
  from a second latch's input current.
- **The clock buffer's en and en_b met3 strips were 0.2 um apart** (met3.2, 0.3 um): the en strip
  moved 0.15 um out.
- **The tap strips' end contacts lacked li1 overlap** (li.5, 36 errors in the clock buffer): the li1
  was only as wide as the contacts. Fix: an li1 skirt 0.08 um wider than the contact strip, in the
  clock buffer and the latch.
- **Magic extracts the dac_driver's well junctions only as linear capacitance** (120 aF/um^2: 13 fF
  from vref to vrefn over the isolated p-well of 108.27 um^2, and the deep n-well's 199.28 um^2 to
  the substrate), about a quarter of the kit's junction diodes at 1.2 V (52 and 68 fF at tt, a
  scratch deck on the kit's diode models). Fix: the kit's diodes pw2dn and ps2dn with the drawn
  areas and perimeters sit beside each driver in sar_core, and tests/test_layout_sizes.py holds
  them to the GDS. Magic's linear part stays in the extraction as well, so about 13 fF a driver is
  counted twice.

- **r1_top_plate missed at ff_hot once the strongarm and the tgate were drawn** (bench ctop at
  ff_hot through `signoff sim`: 255.71 Cu on the schematics, 255.89 with the tgate drawn, 256.002
  with the first strongarm, 256.16 with the balanced one; limit 256). Feasibility sum: C_T had to
  fall by 0.16 Cu on each top plate, 2.9 fF at 18.24 fF a unit
  (ff_hot's low MIM). The drawn blocks added 7.2 fF to each plate over their schematics, against
  5.3 fF of room: the strongarm's input wiring 5.1 fF (inp-inn 1.9, to vss 1.2, to xn and xp 1.5),
  the tgate's b 3.0 fF, of which 2.0 fF is the li1 side coupling of its source and drain strips
  across the gates. That part grows with W alone (any finger count gives the same facing length)
  and the switch's width is set by the slow corners' tracking, so the lever was the comparator's
  input wiring, which had to fall to about 2 fF a side. Attempts, each measured by `signoff
  extract` of the block and, where a C_T is given, by the same ctop run:
  1. Input tracks 0.17 um wide, 0.7 um apart and from the xp track, stopped at the outer gates:
     4.0 fF a side, 256.11 Cu. Tracks 1.2 and 2.0 um apart gave 3.9 and 4.1 fF: the coupling falls
     but the tracks' fringe to the substrate rises as much. Superseded by 3.
  2. The tgate's b strap 0.32 um high instead of 0.6: 0.06 fF less. Kept.
  3. The input pair redrawn as a cross-coupled quad, two units of 1.4 um a device in two rows (P
     at bottom left and top right), the gate pads facing across a 1.2 um channel where each input
     is one li1 jog and inp steps over inn in met1: 1.41 and 1.38 fF (inp-inn 0.24 fF), offset at
     tt unchanged at 0.17 mV, sigma 0.43 mV: 255.96 Cu at ff_hot. Adopted; the converter's run
     gives the row's figure (README, Results).
- **The quad's first crossing, a met2 bridge as in the latch's twists, loaded inp by 1.64 fF and
  inn by 1.49 fF** (inp-inn 0.40 fF): the bridge sat 0.14 um from the tail's met2 risers, and
  facing pads coupled 0.10 fF a pair across a 0.7 um channel. Fix: li1 jogs with inp stepping over
  in met1, the top row's sources crossing the channel in met3, and a 1.2 um channel (0.05 fF a
  pair). Met1 jogs coupled more than li1 jogs (0.38 against 0.26 fF across a 1.0 um channel), and
  an li1 shield between the facing pads took as much to itself as it removed (81 to 56 aF pad to
  pad, 57 aF pad to shield), so neither was kept.
- **Swapping the xp and xn tracks for the quad put the latch's source jogs 0.13 um from xm9's via2
  pad** (met2.2). Fix: the jogs sit 0.4 um above the track instead of 0.35. Pair units 1.2 um
  from the axis likewise brought the bottom row's drain risers within 0.12 um of the latch's
  source risers; they sit 1.3 um out.
- **A Tcl error in a block's script left the previous GDS in place, and make went on with it**:
  Magic exits 0 after "Error parsing". Fix: the Makefile deletes the GDS before Magic runs and
  fails when the log holds that line.
- **The finger count came back as 1.0 from layout/netlist.tcl once sizes were reals**, and the
  dac_driver script, which draws its NMOS with one finger only, stopped with "nf = 1.0 is not
  drawn". Fix: the reader returns nf as a whole number.

- **The input pair at a quarter of its width could not be drawn as the quad** (the planted fault of
  design review R3): two units of 0.35 um are under the kit's 0.42 um, the generator drew 0.42 um
  each, and the LVS found W = 0.84 against 0.7. Fix: the fault takes the pair to 0.3 of its width,
  0.84 um, the narrowest quad that the kit draws (fault comparator_pair_narrow).
- **The drivers_on_vss fault's patch no longer applied** once sar_core held the drivers' well
  diodes. Fix: the patch regenerated; the p-well diodes move to the low side with the drivers.
- **The blocks' PNG drew the tgate at a fifth of its size**: KLayout read gdstk's 5 nm file and
  then Magic's 1 nm files into one layout, and the second read rescaled the first. Fix: each file
  is read into its own layout and copied across (layout/plot.py).
- **The stock flow stopped inside `make test`** ("No rule to make target ... 2_1_floorplan.sdc",
  CI run of bc73d7f): the converter's sign-off ran under a `make -j 2` beside the blocks' runs,
  and that make's job server reached the flow's own make. Fix: both runs start without MAKEFLAGS.
- **The drawn blocks doubled CI's CPU** (297.7 CPU-minutes, 49 min 23 s on 8 cores, CI run of
  bc73d7f, against 142.5 for 0778949). sndr at tt took 20.7 CPU-seconds a simulated microsecond
  in that run; in trial runs side by side (signoff sim, sndr at tt), 11.4 with only the array
  extracted, 13.9 with the strongarm drawn as well and 11.2 with its units merged, 13.9 with the
  dac_driver drawn. The strongarm's cost was its 26 drawn devices against the schematic's 11
  (units and tied dummies). The dac_driver's is its capacitance, not its devices: the schematic's
  devices with the extracted capacitors gave 13.1, and no one group of capacitors explains it
  (without its input couplings 13.7, without those under 50 aF 13.8, without the couplings
  between outputs 13.7, the substrate tie moved 13.7, without the p-well's vref-vrefn capacitance
  12.8, its fingers merged 13.4). Fix: the
  system benches take each block's extraction with its parallel units merged into one instance
  (m and the kit's mult, so mismatch averages as over the units) and its tied dummies dropped
  (layout/merge_parallel.py, make layout): the same codes at tt and ss_cold, 13.4 CPU-seconds a
  simulated microsecond at tt. CI then took 207.8 CPU-minutes and 32 min 50 s (CI run of
  d890ed0; 241.3 and 37 min 6 s for cfc2693, the same circuit), still over its 180: open in
  signoff/pending (ci_cpu_budget), with the dac_driver's
  share not yet explained.
- **sndr_corners fell below 47 dB at ss_cold and ss_hot with the blocks drawn** (45.36 and
  46.04 dB against 48.07 and 48.24 on the schematics; CI run of bc73d7f). The held record of the
  track bench, without a quantiser, is unchanged at ss_cold (HD3 -49.2 dBc), and at tt the
  drawn tgate alone moves the record's codes as the full set does (50.21 against 49.94 dB): the
  drawing moved the 32 codes, and at the slow corners the record's figure depends on where its
  inputs fall among the code levels (design review H3), already seen over the model's five
  samples there (44.49 to 48.07 dB). Not fixed here: the row is in signoff/pending with the
  linearity work of the slow corners (three attempts on the switch under model_sndr32_samples).

- **Rows that moved once the blocks were drawn** (CI run of d890ed0 against 0778949), besides
  r1_top_plate and sndr_corners above: cmp_decision at ss_cold 1.79 to 3.01 ns (limit 5): the
  drawn strongarm's outputs carry 9.5 fF of wiring each besides its units' diffusions, so it
  regenerates more slowly (the balanced four-unit drawing alone: 2.36 against 1.40 ns at tt on
  the comparator bench). r3_comparator_noise at tt 0.57 to 0.44 mV and at ss_hot 0.67 to
  0.54 mV: most likely the same added capacitance lengthening the integration before the latch
  fires, which the S-curve averages over; no run isolated it. sndr at tt 49.94 to 50.21 dB and
  dc_fit_err at ff_cold 0.93 to 0.00 LSB: the 32 and 64 conversions' codes moved with the drawn
  tgate and drivers (the stray code 210 of the ff_cold record no longer appears; its cause was not
  analysed here). vdda power 5.3 to 7.5 uW: the drawn clock buffer's and strongarm's wiring.
  offset (stretch) 1.19 to 1.56 LSB worst of 30 samples, under its 2 LSB. Every other row within
  a few per cent of its earlier figure.

## System benches

- **`.if` in a deck broke the kit's models.** Cause: with `.if` in the netlist, ngspice evaluated
  the kit's model parameters (rrdl, cp1f, ...) before their files' `.param` lines: "Undefined
  parameter". Fix: no `.if`; a deck that wants the aggressor instantiates it itself.
- **The aggressor made the system benches too slow for CI.** Cause: its 512 transistors cost
  66 CPU s per simulated us alone without decoupling (the 1 nH and the 1 pF pad ring at 5 GHz, and
  the step follows the ringing), 17 s/us with the decaps, and the sndr record had not finished
  after 25 CPU minutes. A subcircuit multiplier on the kit cell (one chain, m = 32) fails: ngspice
  passes `m` down to sky130_fd_sc_hd__inv_2, which takes no parameters ("Mismatch: 0 formal but 1
  actual params"). Fix: the 32 identical chains, driven together, are one chain of the kit cell's
  own four transistors with m = 32 each (which the kit's FET subcircuits take) and 32 x 5 fF loads;
  benches/aggressor_check.spice runs both forms side by side and finds the same current and bounce.
  The aggressor also runs only in the benches whose rows name it (sndr, ripple, R2's code 244).
- **Runs stopped with "timestep too small" on die vss at clock edges under the trapezoidal rule**
  (the settle bench at 23.175 us, ss_cold). Fix: gear integration in the system frame, which also
  ran that bench three times faster.
- **Under gear the sign-off's runs still stopped with "timestep too small" on die vss**, each at one
  clock edge (dcl at ss_cold at 1.65 us, ripple at tt at 2.175 us, settle at ss_cold at 3.65 us),
  the same edge on every rerun. Removing the comparator-noise source, the kT/C sources or the noise
  coupling did not help (settle at ss_cold, each tried alone); the trapezoidal rule failed earlier
  (2.15 us). The cause was not found. Fix: the bench clock's edges start 1.3 ps after the round
  times; settle at ss_cold then ran through.
- **dcl stopped at 1.65 us with "timestep too small" on node vss.** Cause: the kT/C sources'
  breakpoints (every 500 ns from 150 ns) fell on the clock's falling edges, and two breakpoints a
  rounding error apart stopped the step control. Fix: the draws change at 162.5 ns + i*500 ns.
- **The sndr record at tt stopped with "timestep too small" at 14.2006 us** (conversion 28's
  sampling edge, on the aggressor's head source), 22/16.8 um switches. Not mended at its cause:
  with the gated strobe the record ran through at tt three times (as it was, and with maxord=2 or
  rshunt=1e12 added), and the frame's options are unchanged.
- **The sndr record at tt stopped with "timestep too small" at 7.4501 us** on the aggressor's head
  source, after bit 7's driver grew from 14.75 to 14.85 um (sizes rebuilt from the array's new
  extraction). Reruns to 8 us at tt: as it was, stopped at the same instant; with maxord=2,
  stopped; with the aggressor's first edge 1.7 ps later, ran through; with rshunt=1e12 (1 TOhm
  from every node to ground), ran through. Fix: rshunt=1e12 in the system frame's options; the
  cause inside ngspice's step control was not found.
- **The bottom plates leave the reference by 440 to 490 mV in the sndr record** (row plate_range,
  limit 100 mV, design review F7). The noise injection's instant steps are gone (0.1 ns edge
  filter), but this excursion is the conversion's own: when a bit's plate switches, the top plate
  steps, and every held plate, tied to the top plate by its units and to its driver by that
  driver's on-resistance, follows the step until its driver pulls it back within a tau. The
  drivers are sized for one tau on every plate, so a held plate moves by nearly the top plate's
  step. Try 1: the drivers resized for the extracted loads (485 to 460 mV at ss_cold). Try 2: the
  gated strobe and the 18 um switch NMOS (no change). Try 3, hand runs at tt on a copy of the sndr
  bench's tt deck cut to its first 3.2 us (412 mV there as built; logs not kept): the largest
  excursions come at the edge into DONE, where bit 7 returns to vref through its PMOS (gate drive
  1.2 V) while bits 6 to 4 fall to vrefn through their NMOS (1.8 V); the falls come first, the open top
  plate drops by about 0.5 V within 0.5 ns, and every plate that holds, bit 7 too, follows it. A
  slow turn-on of the switches (en rising over 3 to 12 ns, the sampling edge unchanged) gave 436 mV,
  as the peak comes before they close; moving the DAC's return to the edge into SAMPLE, while the
  switches track, gave 309 mV, and 271 mV with the slow turn-on, but departs from the plan's
  operation (the DAC returns in DONE) and was not adopted; stronger NMOS on bits 5 to 1 (x3, or
  x2 on both devices) gave 429 and 320 mV, the faster falls widening the mismatch. The steps inside
  a conversion give 85 to 114 mV at tt. Meeting 100 mV needs every held plate stiffer than the
  switching edges by about four (a held plate follows a top-plate step of up to 0.6 V by
  r^(1/(1-r)) of it, r the ratio of held tau to edge): drivers with slew-controlled,
  break-before-make pre-drivers, equal rise and fall, and final devices sized for the hold. Not
  built: the row stays in signoff/pending with its best figure until the whole specification is
  built.
- **plate_range, a fourth try once the specification was built** (a scratch copy of the sndr
  bench's tt deck cut to its first 3.2 us, 408 mV as built): each bit got a pre-driver on
  vref/vrefn, a shared inverter and two gate drivers with a fast turn-off and a slow turn-on
  (0.42 / 1 um devices), so that the final PMOS and NMOS break before they make and the plate
  moves slowly; the final NMOS three times wider for its 1.2 V gate drive. It gave 528 mV, the
  largest at the edge into DONE and at the reset: between the fast turn-off and the slow turn-on
  a switching plate floats, and it follows the open top plate freely. Not adopted. A slow edge
  with the plate never floating needs current-limited drive on both devices (a slew-rate control
  rather than a delay), which was not built.
- **plate_range, a fifth try: slew control that never lets a plate float** (the same cut deck,
  408 mV as built). Each bit got a weak inverter that always drives its plate, and the strong pair
  of spice/sizes.spice joined only once the input had been steady for a delay (the strong PMOS
  through OR(in, in delayed), the strong NMOS through AND(in, in delayed), on vref/vrefn). With
  the weak inverter at a quarter of the strong pair and two delay inverters of L 4 um it gave
  349 mV; longer delays (L 8 to 12 um) or weaker inverters gave 448 to 532 mV, the largest now
  inside the conversion: in each step two plates switch at once in opposite directions, and a
  switching plate held only by its weak inverter follows the other's step. The deck also ran
  four times slower. Not adopted; the row stays out of reach with its four recorded attempts.

## Real-number model and its bench

- **The model's first cut gave 49.9 dB on the sndr record at tt against the transistors' 47.6 dB.**
  It held the tracked plate, dv/dt = (v_in - v) / tau(v), at the switches' opening. The transistor
  track bench (benches/track.spice, sampling network alone, ideally quantised) gave the
  transistors' codes within three, with a lag of 2.5 ns behind the instant and a held gain of
  1.005. Two mechanisms were missing: the opening switches leave a charge on each plate that
  depends on the input (0.5 % of gain and an S-shaped error, HD3 about -61 dBc at tt), and the
  effective instant moves with the input as the gates turn off. Fix: the track deck opens the
  switches on rising and falling ramps at 13 levels, which separates the charge, inj(v), from the
  effective instant, delay(v); the model holds the input at t_logic + delay(v) plus inj(v) plus
  what the track has not settled. The model then gave 48.38 dB against 47.63 dB at tt and 47.80
  against 47.80 dB at ss_cold (`signoff sim`, model and sndr, before the routed logic's timing).
- **inj(v) of side N was read backwards**: a row of the ramp table holds vinp at its level and
  vinn at 1.8 V less it, and the first bench took N's column at P's level. The two sides' charges
  then cancelled and the codes did not move. Fix: N's column reversed (model/bench.py).
- **The comparator staircase failed at 2 of 30 samples at ff_hot**: the first strobe of each run
  starts from the latch's power-up state, and near its flip the latch repeats its last decision
  for a step. Fix: the first strobe is left out and the flip is the step that best splits the
  staircase into 0s below and 1s above, with at most three strobes disagreeing.
- **The comparator's staircase gave erratic flips at ff_cold**, and the model bench stopped at 3 of
  the 25 spur runs of the CI run of 080806a ("no flip inside it"): after five to seven 1s, a
  rising staircase read 0s again at +3 to +4 mV, and the offsets' supply slopes reached 38 mV/V
  (a spur of 56.6 dB at ff_cold). Repeating the deck with another time step showed that decisions
  within a few mV of the flip moved with the step: the same trials gave offsets of 3.5 and
  -0.06 mV at 0.1 and 0.5 ns. Fix: a bisection of 9 trials at each supply level, each trial a run
  of its own from the operating point (a first strobe 30 mV low, then the trial) at 0.1 ns steps;
  the three samples then gave slopes under 1 mV/V and spurs of 80 to 94 dB. The sndr bench's tt
  deck of the CI run of 7c5861d, rerun with a 0.2 ns largest step against its 1 ns, gave the same
  32 codes (47.03 dB); the other system benches were not rerun at a finer step.
- **The bench stopped on the planted array slip**: it required 16 hits in every inner code, and a
  code narrowed by the slip had 13. That mixed the record's design with its result. Fix: the
  record is sized so that a code of nominal width at mid-scale gets 16 hits or more (25 with
  10240 points), and a narrow code is a DNL, not a failed record.
- **trrandom's draws cannot be shared with the model.** ngspice draws trrandom values from the
  generator that the kit's mismatch parameters also use at parse time, so a small deck with the
  same sources and seed gives other values than the sndr bench (checked on the offset deck and a
  three-source deck). Fix: the system benches' comparator and kT/C draws are seeded numpy draws in
  a generated PWL file (benches/noise_seq.spice, tools/noise_seq.py), which the model reads too.
  The tt record moved from 48.35 to 47.63 dB with the new draws, and the quiet record to the same
  47.63 dB (goal r2_sndr_gap_db met, 0.00 dB).
- **CI's CPU budget was spent before the model.** ngspice sets trtol to 1 for the whole circuit once
  an XSPICE device is present (d_cosim and its bridges), which tripled the time points of every
  system bench. Fix: `set xtrtol=7` (signoff/scarp_telem.toml) and KLU in the system frame: dcl at
  tt went from 469 to 154 CPU-seconds with the same codes, and the settle bench at ss_cold from 188
  to 65 s with 0.0058 against 0.0055 LSB.
- **Two review faults are not caught by sndr.** 1.5 Cu more on each top plate (design review R1)
  gives 46.43 dB at tt, over the row's 46 dB, though C_T passes 256 Cu (r1_top_plate fails at
  256.9 Cu); the drivers' low side on die vss (R2) gives 46.63 dB (CI run of 080806a, faults).
  Both stay planted and are listed as misses in signoff/pending.
- **The model's comparator noise ran out in the density record.** The model held 65536 draws, one
  a clock, and the density record of 10240 conversions strobes 102400 times; past the last draw
  SystemVerilog reads 0, so the last third of the record had no noise and nothing said so. Found
  by reading the model after the CI run of 171c63c. Fix: 131072 draws, and the model stops with an
  error past them. model_dnl at tt moved from 0.203 to 0.237 LSB (30 samples, `signoff sim`).

Design review: the project's table
==================================

Each finding of the three design reviews (of the plan, 2026-12-24, R1 to R6 and its second
review's case; of the first cut, 2026-12-25, F1 to F8; of the changed plan, 2026-12-25, G1 to G3; of the built converter, 2026-12-25, H1 to H4),
its severity, its fix here, the run that covers it and its state. "Row" names a row of the sign-off
configuration (signoff/scarp_telem.toml or, for the drawn array alone, signoff/cdac.toml, and for
each drawn block around it alone, signoff/BLOCK.toml), judged by
`signoff run` in CI; "CI run" is the run that the README's Results name, where every row's figure
stands. Severity: serious (a converter that misses the specification or cannot be judged),
moderate (a figure or a bench condition that would mislead), minor (house rules, tooling).

.. list-table::
   :header-rows: 1
   :widths: 14 8 34 30 14

   * - Finding
     - Severity
     - Fix
     - Run that covers it
     - State
   * - R1: the top-plate parasitic clips the full-scale sine
     - serious
     - 254 units a side, C_T = 254 Cu + Cp; the switch sized for C_T at ff (tools/size.py); the
       drawn array's top plate one met4 sheet, the ring and middle dummies 3 um further from the
       units (the array's Cp 0.53 Cu, 11.3 fF, at tt: ``make pex`` in the CI run)
     - row r1_top_plate (bench ctop, every corner, extracted array) and signoff/cdac.toml's row
       on the array alone, CI run; sndr prints ``clipped``
     - met; the planted fault tests/faults/top_plate_extra_cp.patch (1.5 Cu more on each top
       plate) is caught by r1_top_plate (fault top_plate_extra_cp) and is a listed miss aimed at
       sndr, which keeps 46.43 dB (fault top_plate_extra_cp_sndr, signoff/pending)
   * - R2: die-vss bounce is differential for the DAC
     - serious
     - the drivers' low side and the dummies on vrefn; damped decaps on both rails
     - goal r2_sndr_gap_db (sndr against sndr_quiet, same seeds) and row r2_code244, CI run
     - met (0.00 dB with the seeded draws of benches/noise_seq.spice); the planted fault
       tests/faults/drivers_on_vss.patch aimed at sndr is a listed miss: the record keeps 46.63 dB
       (fault drivers_on_vss, signoff/pending)
   * - R3: comparator noise cannot come from ``.noise``
     - serious
     - S-curve bench with seeded channel-noise currents; the system benches inject one declared
       sigma (benches/noise_inj.spice)
     - rows r3_comparator_noise (tt) and r3_comparator_noise_hot (ss_hot), CI run; planted
       fault tests/faults/comparator_pair_narrow.patch, aimed at the ss_hot row
     - rows met; the fault is a listed miss (the noise rises but stays under the row's limit,
       signoff/pending)
   * - R4: cap_mim_m3_1's ``mult`` does not multiply
     - serious
     - every unit its own instance (spice/cdac.spice from tools/gen_cdac.py) and its own drawn
       MIM (layout/cdac.py)
     - row r4_bit_weights on the extraction, rows cdac_unit_sigma and cdac_dnl_mid (30 samples at
       tt), CI run
     - met
   * - R5: the sampling switch's dead zone at ss, 1.62 V
     - serious
     - lvt switches, PMOS at L 0.4, widths 18/16.8 um
     - rows r5_switch_ron (ss_cold, ss_hot) and r5_switch_leak (ff_hot, ss_hot), CI run;
       doc/crossings.md for the crossed corners
     - met at the sign-off's corners; the leakage at two crossings is open (signoff/pending)
   * - R6: the 32-point SNDR depends on the sampling instant
     - moderate
     - sndr prints t_sample_delay_ns; the model measures its own instant (model/decks/instant.spice,
       track.spice) and reads the transistor benches' noise draws (benches/noise_seq.spice, seeded)
     - row r6_sample_delay and goal sndr_model_gap_db at tt, the project's goals
       model_gap_ss_cold_db and model_gap_ss_hot_db, CI run; the planted fault
       tests/faults/model_instant_3ns.patch run by hand with ``signoff sim`` (model at tt, nominal):
       48.95 dB against the transistors' 47.03 dB, a gap of 1.93 dB over the goal's 1.5, on a
       patched copy of 01df583; on the design with bit 1 sampled on its bottom plate, 49.77 dB
       against 49.94 dB, a gap of 0.17 dB, on a patched copy of f101af8
     - goal met; the fault cannot be a [[fault]] entry, as signoff aims none at a goal (a 'tool:'
       row in signoff/pending), and on today's design the hand run no longer catches it (a listed
       miss there)
   * - Second review, case 1: the rows pass with bits 1 and 0 stuck
     - serious
     - dcl's second record at codes 8k + (k mod 8); the logic's fault aimed at the one-corner
       cosim row
     - planted fault tests/faults/low_bits_stuck.patch against row cosim_failures, CI run
     - fixed
   * - F1: the switch's delay is signal-dependent at the slow corners (43.05 dB at ss_cold)
     - serious
     - the switch redesigned (lvt, two fingers with the top plate on the middle diffusion, N/P
       balanced by a lag model, NMOS capped by the held gain at ff_hot), and the strobe gated
       while tracking; the wider switch's charge then raised the gain at ff until dc_fit_err's end
       codes left the range (1.06 LSB), mended by less top-plate parasitic in the array and 1.05 pF
       across the input pins (doc/failures.md)
     - row sndr_corners at every corner, sndr prints hd3_dbc; row dc_fit_err at every corner;
       CI run
     - met at every corner; HD3 above its -52 dBc budget at ss_cold (printed, no row)
   * - F2: the benches' sources are ideal
     - moderate
     - 50 Ohm on each input and the clock; the reference through the package on vref and vrefn
       (benches/frame.spice, benches/package.spice); ``make rsource``
     - every system bench in the CI run; doc/rsource.md (``make rsource``)
     - fixed
   * - F3: the schematic has no estimated wire loads
     - moderate
     - estimates in the cell that owns each net (spice/sar_core.spice, spice/scarp_telem.spice),
       length times the layer's capacitance per um; the array's own from its extraction
     - every bench of the CI run
     - fixed
   * - F4: the product top is inside a bench
     - moderate
     - spice/scarp_telem.spice is the product top; benches/frame.spice holds test equipment only
     - every system bench of the CI run
     - fixed
   * - F5: a home-made deck runner
     - minor
     - tools/rundeck.py removed; ``make tran`` calls ``signoff sim``
     - ``make tran`` (README)
     - fixed
   * - F6: the input common-mode range is not stated or tested
     - serious
     - the range is 0.7 to 1.0 V; bench cm_range
     - rows cm_fit and cm_over (ss_cold, ss_hot, ff_hot), CI run; tt and ff_cold in
       doc/crossings.md
     - met
   * - F7: the noise injection steps instantly
     - moderate
     - a 0.1 ns edge filter on the drive (benches/noise_inj.spice); the draws are now a seeded PWL
       (benches/noise_seq.spice)
     - row plate_range on the sndr record, CI run
     - the solver's one-point excursions are gone; the row stays unmet with four recorded
       attempts (doc/attempts/plate_range_1.md to _4.md, the row's out_of_reach): the conversion's
       own switching moves held plates up to 492 mV past the reference, most at the edge into
       DONE (doc/failures.md, signoff/pending)
   * - F8: house rules
     - minor
     - comments and documents describe the design in its own terms (its blocks, rows, runs and
       the review's findings) and refer to no person and no outside task; this table is
       doc/design_review.rst
     - a whole-word search of the committed tree (``git ls-files | xargs grep -i -w``) for such
       references: none
     - fixed
   * - G1: HD3 of -58 dBc does not fit beside the C_T and leakage budgets
     - serious
     - as F1, with r1_top_plate and r5_switch_leak standing
     - rows sndr_corners, r1_top_plate, r5_switch_leak, CI run
     - met
   * - G2: above 1.0 V of common mode the open switch leaks at ss, 1.62 V
     - serious
     - the stated range is 0.7 to 1.0 V, and since H1 at most vdda - 0.72 V (0.9 V at 1.62 V)
     - rows cm_fit and cm_over, CI run; crossings/crossings.toml at the stated ends
     - met
   * - G3: CI passes 30 minutes once the model and the array land
     - serious
     - every bench prints its CPU time; each planted fault aims at a row with one corner and no
       mismatch samples (the array's slip at model_dnl_tt, one model run), except bit1_input_open,
       whose row net_gain runs the track bench, about half a CPU-minute, at five corners; the system benches keep
       ngspice's default truncation control with d_cosim (xtrtol) and use KLU, about three times
       faster; a model run takes about 25 CPU-seconds; sweeps are make targets (crossings,
       rsource, fft)
     - the CI run's time and CPU total (README)
     - 142.5 CPU-minutes and 21 min 43 s on 8 cores (CI run of 0778949, with the rows of H2 and
       H3 and the bit 1 sampler; 112.3 and 17 min 31 s for the run of b108877)
   * - H1: at fast or skewed devices, 105 C and 1.62 V the open PMOS switch leaks at 1.0 V of
       common mode
     - serious
     - the common-mode range stated by supply, 0.7 V to the lesser of 1.0 V and vdda - 0.72 V
       (0.9 V at 1.62 V); bench cm_range_stated at the stated ends; ``make crossings`` runs the
       whole converter's dcl and cm_range_stated at every crossed corner; three tries on the
       PMOS itself recorded in doc/failures.md
     - rows dc_fit_err, dc_gain_err, cm_fit and cm_over of crossings/crossings.toml at the ten
       crossed corners (``make crossings``, doc/crossings.md); the sign-off's cm_fit and cm_over
       at 0.7 and 1.0 V, CI run
     - met at the stated range: dc_fit_err at most 0.93 LSB, cm_fit at most 0.79 LSB and cm_over 0
       at all ten crossed corners (``make crossings`` of d890ed0, blocks drawn; the same bounds on
       the schematics, 1903585); r5_switch_leak stays missed at ff_hot_lv and fs_hot (103 and
       311 nA, signoff/pending, three tries in doc/failures.md)
   * - H2: the held gain above 1 at ff leaves no room for the comparator's offset
     - serious
     - bit 1's bottom plates follow the input while tracking (spice/bit1_sampler.spice), so the
       held charge loses 2 Cu x vin, more than the switches' channel charge adds
     - rows net_gain (bench track, every corner), dc_fit_offset_pos and dc_fit_offset_neg
       (benches dcl_offp and dcl_offn, tt and ff_hot), CI run
     - met: net gain 0.9934 (ss_cold) to 0.9989 (ff_hot); dcl with +0.5 and -0.5 LSB 0.68 and
       0.60 LSB at tt, 0.82 and 0.80 LSB at ff_hot (CI run of 0778949); the planted fault
       tests/faults/bit1_input_open.patch (bit 1's input switch never closes, net gain 1.0063 at
       ff_hot) is caught by net_gain (fault bit1_input_open)
   * - H3: the 32-point SNDR is a quantisation lottery
     - moderate
     - the 32-point record judged over the model's mismatch samples; the transistor record with
       +0.5 and -0.5 LSB of input offset; SNDR against input frequency from the model at every
       corner, with one transistor record near fs/2
     - rows model_sndr32_samples_tt, model_sndr32_samples, sndr_offset_pos, sndr_offset_neg,
       nyq_sndr_ss_cold, model_nyq_sndr_ss_cold and goal model_nyq_gap_ss_cold_db, CI run; the
       datasheet's plot of SNDR against input frequency
     - sndr_offset_pos and sndr_offset_neg met (51.16 and 49.96 dB at ff_hot), the model's 30
       samples at tt met (49.06 dB worst); model_sndr32_samples missed at ss_cold (44.49 dB worst
       of five, signoff/pending, three tries in doc/failures.md); at 15/32 of fs and ss_cold the
       transistors give 39.90 dB and the model 39.48 dB (goal met, 0.43 dB); CI run of 0778949
   * - H4: row plate_range measures the edge into DONE
     - moderate
     - plate_range stays printed with its recorded attempts; a new row holds both top plates
       within die vss - 0.2 V and vdda + 0.2 V from the sampling instant to the last strobe
     - row top_plate_range (bench sndr, every corner), CI run
     - met: both top plates stay 299 mV or more inside the bounds at every corner (ss_hot worst,
       CI run of 0778949)
   * - The built converter's repairs: user targets on a fresh clone, the crossed corners'
       configuration
     - moderate
     - ``make tran`` prints its codes, SNDR and missed rows and exits 0 when the converter
       converts; ``make fft`` makes its folders; CI runs ``make fft N=256`` from the clean clone
       first; the crossed corners' configuration is crossings/crossings.toml, outside signoff/
     - .ci/run (CI run); ``make tran``, ``make tran CORNER=ss TEMP=0 VDD=1.62`` and
       ``make fft N=4096`` on a fresh clone (clone of a5533a4: 49.94 dB, 49.35 dB and 48.07 dB, each exit 0)
     - fixed
   * - The plan's third step: the model, the logic's bench around it and the logic's flow
     - serious
     - model/ (real-number model, its bench and block decks), tests/logic (the logic around the
       model), flow/ (the stock OpenROAD flow with slow and fast corners); planted fault
       tests/faults/cdac_bit5_slip.patch
     - rows model_dnl, model_inl, model_missing, model_spur, model_sndr_slow, model_sndr32,
       model_dnl_tt, logic_bench, flow_violations, flow_setup_slack, flow_hold_slack, goal
       sndr_model_gap_db and the project's goals at ss_cold and ss_hot, CI run; fault
       cdac_bit5_slip against model_dnl_tt
     - met
   * - The plan's fourth step: the blocks around the array drawn and extracted (the top plate's
       parasitic, the comparator's kickback and offset paths, the drivers' well diodes and the
       sampling instant were estimates)
     - serious
     - one script a block under layout/ (tgate in gdstk, the others in Magic's Tcl with
       layout/draw.tcl), the kit's devices from Magic's generator with the netlist's sizes; the
       strongarm's input pair a cross-coupled quad and its latch pairs in A B B A | B A A B with
       dummies, the tgate drawn once and placed on both sides, the dac_driver's bits in order with
       its NMOS in an isolated p-well in a deep n-well and the kit's well diodes in sar_core;
       each block's configuration (DRC, LVS, extraction, one row); the system benches take the
       extractions with unit fingers merged; planted fault tests/faults/strongarm_cross_swapped.patch
     - signoff/tgate.toml, strongarm.toml, sr_latch.toml, clock_buffer.toml and dac_driver.toml
       (rows tgate_ron, strongarm_noise, latch_delay, strobe_delay, driver_tau) and every row of
       signoff/scarp_telem.toml on the extractions, CI run of d890ed0; the README's targets on a
       fresh clone of d890ed0 (``make tran`` 50.21 dB, ``make tran CORNER=ss TEMP=0 VDD=1.62``
       45.36 dB, ``make fft N=4096``, ``pex``, ``layout``, ``rtl-test``, ``synth``, ``flow``,
       ``size``, ``rsource`` and ``crossings JOBS=6``, each exit 0)
     - each block SIGNOFF PASS, the fault caught by LVS. What the drawing changed: C_T at ff_hot
       255.71 to 255.96 Cu (the tgate's b 3.0 fF of wiring, the strongarm's inputs 1.4 fF after
       the quad; 5.1 fF in the balanced four-unit drawing, a miss, doc/failures.md); the comparator's decision
       at ss_cold 1.79 to 3.01 ns and its noise at tt 0.57 to 0.44 mV; sndr at tt 49.94 to 50.21 dB;
       dc_fit_err at ff_cold 0.93 to 0.00 LSB; vdda power 5.3 to 7.5 uW; sndr_corners missed at
       ss_cold and ss_hot (45.36 and 46.04 dB, signoff/pending) with the held record unchanged; CI's
       CPU 142.5 to 207.8 minutes (241.3 on a second run, cfc2693), over its 180 (open, doc/failures.md)
   * - Documents: power leaves out the logic cells' capacitance; reset after power-up unstated
     - moderate
     - datasheet and README: the vddd figure is low; rst_n required after power-up and supply dips
     - documents only, no run
     - closed

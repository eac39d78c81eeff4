# Design review: the project's table

Each finding of the plan's design review (the design review of 2026-12-24, findings R1–R6) and each
case of the second review of the plan, with the test or run that covers it here and its state.
"Row" names a row of the sign-off configuration (signoff/scarp_telem.toml); its figure is printed by
`signoff run signoff/scarp_telem.toml` in CI, and the figures quoted below name the run that made them.

| finding | what covers it | state |
|---|---|---|
| R1: the top-plate parasitic clips the full-scale sine | bench ctop (row r1_top_plate): C_T = 254 Cu + Cp in Cu, at every corner on the schematic; dcl prints its gain and end codes per record; sndr prints `clipped`, the samples at code 0 or 255 | schematic measured (see README results); layout parasitics come with the drawn array; the planted 1.5 Cu fault comes with that part |
| R2: die-vss bounce is differential for the DAC | the drivers' low side and NMOS p-well on vrefn, deep n-well (spice/dac_driver.spice); damped decaps on both rails (spice/decap.spice); bench sndr_quiet and the goal r2_sndr_gap_db (sndr with and without the aggressor, same seeds, within 0.5 dB); bench agg244 (row r2_code244: 32 conversions at code 244 with the aggressor within one code) | built; figures in README; the planted driver-to-vss fault comes with the fault set |
| R3: comparator noise cannot come from `.noise` | bench comparator: S-curve with each device's channel noise as a seeded trrandom current sized from `.noise`, erf fit; the system benches inject one declared sigma (benches/noise_inj.spice); a row holds the measured sigma at or below the injected one | built; the planted narrow-input-pair fault comes with the fault set |
| R4: cap_mim_m3_1's `mult` does not multiply | every unit its own instance (spice/cdac.spice, written by tools/gen_cdac.py); bench cdac (row r4_bit_weights): each bit against 2^k Cu within 0.1 %; its mismatch samples against 0.47 %·um/sqrt(area) | built |
| R5: the sampling switch's dead zone at ss, 1.62 V | lvt switches (spice/tgate.spice); bench tgate: Ron over 0.3–1.5 V at ss_cold and ss_hot (row r5_switch_ron), leakage at ff_hot and ss_hot (row r5_switch_leak); dcl's 64 levels at ss_cold | built |
| R6: the 32-point SNDR depends on the sampling instant | sndr prints t_sample_delay_ns (stretch row r6_sample_delay); the kT/C and comparator-noise draws are seeded, so a model can take the same sequence | the model side is not built yet (pending) |
| Second review, case 1: outside tt the rows pass with bits 1 and 0 stuck at 0 | the case holds for the plan: every 8k+4 input reads ...100 in its low bits and the ripple input's code 128 reads ...000, so a 6-bit converter passes dcl and ripple. dcl now converts a second record of 32 at the centres of codes 8k + (k mod 8), so every low-bit pattern appears, and prints the worse fit and gain errors of the two (with each record's own); the planted fault tests/faults/low_bits_stuck.patch (bits 1 and 0 stuck at 0) must fail dc_fit_err at every corner | fixed |

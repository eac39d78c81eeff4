# scarp-telem: 8-bit 2 MS/s differential SAR ADC on SKY130

Datasheet of the IP as built. Every figure names the run that made it. The sign-off figures are
from the CI run of d890ed0 (`bash .ci/run` on a clean clone, `signoff run signoff/scarp_telem.toml`),
called "the CI run" below. In that run the array and the blocks around it are their
capacitance-only extractions from the drawn GDS.

## 1. Description

scarp-telem is a fully differential 8-bit charge-redistribution SAR ADC for the telemetry block of
a processor die on SKY130 (sky130A, 1.8 V devices). It converts divided core-rail and
thermal-diode voltages at 2 MS/s while it sits beside switching logic that shares its package.
The input is sampled on the top plates of a binary-weighted MIM array through lvt transmission
gates, with bit 1's bottom plates on the input while the top plates track (section 6.4). The array's bottom plates are driven from the reference pins by inverters, a StrongARM
latch with an SR latch decides each bit, and synchronous SAR logic runs one sampling cycle and eight
bit cycles in each ten-cycle conversion at 20 MHz.

Full scale is 2.4 V differential peak to peak from a 1.2 V reference, so 1 LSB is 9.375 mV. Codes
are offset binary, with 0 at -1.2 V, 255 at +1.2 V and the 127/128 transition at 0 V. There is no
trim. The design has no feedback amplifier and no self-biased block (the comparator is clocked, the
switches and drivers are static CMOS), so no stability or start-up run applies.

The main figures are listed below, at the typical corner unless a corner is named.

| quantity | value | run |
|---|---|---|
| SNDR, 32-point record at 7/32 fs, aggressor running | 50.21 dB (limit 46) | CI run, row sndr |
| SNDR at every corner, same record | 45.36 (ss_cold) to 50.21 dB (the project's limit 47, missed at ss_cold and ss_hot: signoff/pending) | CI run, row sndr_corners |
| DNL, INL (model, 30 mismatch samples) | 0.22 LSB, 0.21 LSB | CI run, rows model_dnl, model_inl |
| supply-ripple spur (model, 5 samples a corner) | 75.1 dB below full scale (limit 55) | CI run, row model_spur |
| power at 2 MS/s | 77.0 uW (limit 250; the logic's cells without junctions or wiring, so low) | CI run, row power |
| untrimmed offset (30 mismatch samples) | 1.56 LSB worst (limit 2) | CI run, row offset |
| input common-mode range | 0.7 V to the lesser of 1.0 V and vdda - 0.72 V (0.7 to 0.9 V at 1.62 V) | CI run, rows cm_fit and cm_over; doc/crossings.md (`make crossings`) |
| largest source resistance | 1364 Ohm (ss_hot) | doc/rsource.md (`make rsource` of d890ed0, blocks drawn) |

## 2. Block diagram

```
                         vref ─┬─ (reference, 1.2 V) ─┬─ vrefn
 vinp ─┬─[tgate]─ top_p ── cdac P (128,64,..,2 units) ── bp[7:1] ◄─ dac_driver ◄─ dacp_b[7:1] ─┐
     2.1 pF          │                                                                          │
                     └──► strongarm ─► sr_latch ─► cmp ───────────────────────► sar_logic ──────┼─► dout[7:0], valid
                     ┌──►                                                                        │
 vinn ─┬─[tgate]─ top_n ── cdac N (128,64,..,2 units) ── bn[7:1] ◄─ dac_driver ◄─ dacn_b[7:1] ─┘
     2.1 pF
        clock_buffer ◄─ clk, sample (strobe, en, en_b on vdda)      sar_logic on vddd
        decap on vdda and on vddd                                   one vss pin
```

The blocks are listed in the table below, one file each.

| block | file | function |
|---|---|---|
| tgate | spice/tgate.spice, layout/tgate.py | sampling switch, one a side: lvt NMOS 18 um, lvt PMOS 16.8 um at L 0.4 um |
| bit1_sampler | spice/bit1_sampler.spice | one a side: bit 1's bottom plate on the input while tracking, then on its driver |
| cdac | spice/cdac.spice, layout/cdac.py | 2 x 254 units of cap_mim_m3_1, 3 x 3 um, common centroid with a dummy ring |
| dac_driver | spice/dac_driver.spice, layout/dac_driver.tcl | seven inverters a side from vref and vrefn, sized by bit |
| strongarm | spice/strongarm.spice, layout/strongarm.tcl | StrongARM latch, NMOS input pair |
| sr_latch | spice/sr_latch.spice, layout/sr_latch.tcl | NAND latch that holds the decision through the comparator's reset |
| clock_buffer | spice/clock_buffer.spice, layout/clock_buffer.tcl | comparator strobe (gated off while tracking) and the switches' gate pair |
| decap | spice/decap.spice | damped MOS decoupling, one on vdda and one on vddd |
| sar_core | spice/sar_core.spice | analog top, with 1.05 pF of MIM each way across the input pins |
| sar_logic | rtl/sar_logic.sv, spice/sar_logic_cells.spice | SAR logic, routed by the OpenROAD flow (flow/) |
| scarp_telem | spice/scarp_telem.spice | product top: sar_core, the decaps and the logic |

## 3. Pins

The product top's pins are listed in the table below.

| pin | direction | description |
|---|---|---|
| vinp, vinn | analog in | differential input, common mode 0.7 V to the lesser of 1.0 V and vdda - 0.72 V, 1.2 V peak a side at full scale |
| vref | analog in | reference, 1.2 V above vrefn; the DAC's "1" level |
| vrefn | analog in | the reference's return; the DAC's "0" level and the array's dummies |
| clk | in | 20 MHz clock, 50 % duty, vddd levels |
| rst_n | in | asynchronous reset, active low, required after power-up |
| dout[7:0] | out | conversion result, offset binary |
| valid | out | high for the 50 ns in which a new result is first presented |
| vdda | supply | analog supply, 1.62 to 1.98 V |
| vddd | supply | logic supply, at the same voltage as vdda |
| vss | supply | common ground |

## 4. Operation and timing

A conversion takes ten clock periods (500 ns), the states SAMPLE, B7 to B0 and DONE. All registers change on
the falling edge of clk, and the comparator decides while clk is high, so each strobe comes half a
cycle (25 ns) after the DAC update that it judges. The switches track through DONE and SAMPLE
(about 95 ns) and open after the falling edge that leaves SAMPLE; the sampling instant is
1.02 ns after that edge at tt (CI run, row r6_sample_delay). In each bit state the trial bit
is set on both sides, the strobe decides it, and the next falling edge keeps it (the bit's
complement on the P side, the bit on the N side) and sets the next trial. At the falling edge that
enters DONE, dout loads and valid rises for one period; dout then holds for the whole next
conversion.

rst_n low sets SAMPLE at once, with the switches tracking, valid low and dout zero. rst_n must be
held low until both supplies are up and asserted again after any supply dip, because only reset
puts the one-hot state register in a legal state; without it the converter may never sample.
rst_n must be released while clk is high. The first falling edge after the release is the first
sampling instant, and its result appears 400 ns later.

Timing of the logic is listed in the table below, from the OpenROAD flow's routed netlist with a
5 % derate (CI run, bench flow).

| quantity | value |
|---|---|
| cmp valid after the rising edge (budget of the SDC) | 5 ns at the slow corner |
| DAC outputs due after the falling edge | 2 ns |
| worst setup slack, slow and fast corners | 0.164 ns |
| worst hold slack, slow and fast corners | 0.167 ns |
| route violations | 0 |

## 5. Electrical characteristics

The conditions are those of the specification's benches, listed below.

- Both supplies and the reference reach the die through a package of 0.1 Ohm and 1 nH a pin with
  a 1 pF pad.
- Where a row names the aggressor, a block of 128 sky130_fd_sc_hd inverters toggles at 13.1 MHz
  on vddd.
- The inputs and the clock come through 50 Ohm.
- The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C), ss_hot (1.62 V, 105 C), ff_cold
  (1.98 V, 0 C) and ff_hot (1.98 V, 105 C), with the kit's high passives at ss and low at ff.

The view names what was simulated. "Transistors, extracted blocks" is every block at transistor
level: the array and the blocks around it (tgate, strongarm, sr_latch, clock_buffer, dac_driver)
as their capacitance-only extractions from the drawn GDS, with the dac_driver's well junctions as
the kit's diodes, bit 1's samplers and the decaps as schematics, and estimated loads, each with its
length, on the wires between blocks (spice/sar_core.spice). "Model" is the real-number model
(section 7), whose parameters come from the same corner's and sample's block simulations on the
extracted blocks. Every row of the sign-off at every corner of the
CI run is listed in the table below. A row with a statistic is judged over mismatch samples; the
others are single runs.

<!-- generated: rows -->
Generated by tools/datasheet_tables.py from the CI run of d890ed0.

| row | where | limit | figure | margin | view |
|---|---|---|---|---|---|
| dc_fit_err | tt | at most 1 LSB | 0.8567 | 0.143 | transistors, extracted blocks |
| dc_fit_err | ss_cold | at most 1 LSB | 0.6262 | 0.374 | transistors, extracted blocks |
| dc_fit_err | ss_hot | at most 1 LSB | 0.5701 | 0.43 | transistors, extracted blocks |
| dc_fit_err | ff_cold | at most 1 LSB | 0.0002675 | 1 | transistors, extracted blocks |
| dc_fit_err | ff_hot | at most 1 LSB | 0.0002675 | 1 | transistors, extracted blocks |
| dc_gain_err | tt | -5 to 5 % | -0.1851 | 4.81 | transistors, extracted blocks |
| dc_gain_err | ss_cold | -5 to 5 % | -0.6576 | 4.34 | transistors, extracted blocks |
| dc_gain_err | ss_hot | -5 to 5 % | -0.4949 | 4.51 | transistors, extracted blocks |
| dc_gain_err | ff_cold | -5 to 5 % | -3.519e-05 | 5 | transistors, extracted blocks |
| dc_gain_err | ff_hot | -5 to 5 % | -3.519e-05 | 5 | transistors, extracted blocks |
| sndr | tt | at least 46 dB | 50.21 | 4.21 | transistors, extracted blocks |
| ripple_shift | tt | at most 1 LSB | 0 | 1 | transistors, extracted blocks |
| ripple_shift | ss_cold | at most 1 LSB | 0 | 1 | transistors, extracted blocks |
| ripple_shift | ss_hot | at most 1 LSB | 0 | 1 | transistors, extracted blocks |
| ripple_shift | ff_cold | at most 1 LSB | 0 | 1 | transistors, extracted blocks |
| ripple_shift | ff_hot | at most 1 LSB | 0 | 1 | transistors, extracted blocks |
| settle_err | ss_cold | at most 0.25 LSB | 0.005653 | 0.244 | transistors, extracted blocks |
| settle_err | ss_hot | at most 0.25 LSB | 0.02653 | 0.223 | transistors, extracted blocks |
| power | tt | at most 250 uW | 76.98 | 173 | transistors, extracted blocks |
| offset | tt | at most 2 LSB | 1.562 (worst of 30 samples) | 0.438 | transistors, extracted blocks |
| logic_bench | tt | at most 0 failures | 0 | 0 | RTL and model |
| flow_violations | tt | at most 0 violations | 0 | 0 | routed logic |
| flow_setup_slack | tt | at least 0 ns | 0.164 | 0.164 | routed logic |
| flow_hold_slack | tt | at least 0 ns | 0.167 | 0.167 | routed logic |
| model_dnl | tt | at most 0.5 LSB | 0.2168 (worst of 30 samples) | 0.283 | model, extracted blocks |
| model_inl | tt | at most 0.75 LSB | 0.2131 (worst of 30 samples) | 0.537 | model, extracted blocks |
| model_missing | tt | at most 0 codes | 0 (worst of 30 samples) | 0 | model, extracted blocks |
| model_spur | tt | at least 55 dB | 77.11 (worst of 5 samples) | 22.1 | model, extracted blocks |
| model_spur | ss_cold | at least 55 dB | 81.83 (worst of 5 samples) | 26.8 | model, extracted blocks |
| model_spur | ss_hot | at least 55 dB | 75.13 (worst of 5 samples) | 20.1 | model, extracted blocks |
| model_spur | ff_cold | at least 55 dB | 77.56 (worst of 5 samples) | 22.6 | model, extracted blocks |
| model_spur | ff_hot | at least 55 dB | 80 (worst of 5 samples) | 25 | model, extracted blocks |
| model_sndr_slow | ss_cold | at least 47 dB | 49.21 | 2.21 | model, extracted blocks |
| model_sndr_slow | ss_hot | at least 47 dB | 49.45 | 2.45 | model, extracted blocks |
| model_sndr32 | tt | printed dB | 50.21 |  | model, extracted blocks |
| rtl_failures | tt | at most 0 failures | 0 | 0 | RTL |
| cosim_failures | tt | at most 0 failures | 0 | 0 | RTL, ideal analog |
| aggressor_form | tt | at most 1 % | 0 | 1 | kit cells |
| r1_top_plate | tt | at most 256 Cu | 255.6 | 0.382 | transistors, extracted blocks |
| r1_top_plate | ss_cold | at most 256 Cu | 255.4 | 0.591 | transistors, extracted blocks |
| r1_top_plate | ss_hot | at most 256 Cu | 255.5 | 0.477 | transistors, extracted blocks |
| r1_top_plate | ff_cold | at most 256 Cu | 255.9 | 0.148 | transistors, extracted blocks |
| r1_top_plate | ff_hot | at most 256 Cu | 256 | 0.0381 | transistors, extracted blocks |
| r2_quiet_sndr | tt | printed dB | 50.21 |  | transistors, extracted blocks |
| r2_code244 | tt | at most 1 LSB | 1 | 0 | transistors, extracted blocks |
| r3_comparator_noise | tt | at most 0.85 mV | 0.4432 | 0.407 | extracted strongarm |
| r3_comparator_noise_hot | ss_hot | at most 0.85 mV | 0.5429 | 0.307 | extracted strongarm |
| cmp_decision | ss_cold | at most 5 ns | 3.014 | 1.99 | extracted clock buffer, strongarm and latch |
| cmp_decision | ss_hot | at most 5 ns | 2.764 | 2.24 | extracted clock buffer, strongarm and latch |
| r4_bit_weights | tt | at most 0.1 % | 0.02459 | 0.0754 | extracted array |
| r4_bit_weights | ss_cold | at most 0.1 % | 0.02103 | 0.079 | extracted array |
| r4_bit_weights | ss_hot | at most 0.1 % | 0.02103 | 0.079 | extracted array |
| r4_bit_weights | ff_cold | at most 0.1 % | 0.02895 | 0.0711 | extracted array |
| r4_bit_weights | ff_hot | at most 0.1 % | 0.02895 | 0.0711 | extracted array |
| cdac_unit_sigma | tt | at most 1 % | 0.1113 (sigma over 30 samples) | 0.889 | extracted array |
| cdac_dnl_mid | tt | -0.5 to 0.5 LSB | -0.03097 (3sigma over 30 samples) | 0.469 | extracted array |
| r5_switch_ron | ss_cold | at most 2000 Ohm | 1120 | 880 | extracted tgate |
| r5_switch_ron | ss_hot | at most 2000 Ohm | 811.5 | 1.19e+03 | extracted tgate |
| r5_switch_leak | ff_hot | at most 2 nA | 0.05387 | 1.95 | extracted tgate |
| r5_switch_leak | ss_hot | at most 2 nA | 1.219 | 0.781 | extracted tgate |
| r6_sample_delay | tt | printed ns | 1.043 |  | transistors, extracted blocks |
| dac_tau | ss_cold | at most 3 ns | 1.84 | 1.16 | transistors, extracted blocks |
| dac_tau | ss_hot | at most 3 ns | 1.765 | 1.23 | transistors, extracted blocks |
| sndr_corners | tt | at least 47 dB | 50.21 | 3.21 | transistors, extracted blocks |
| sndr_corners | ss_cold | at least 47 dB | 45.36 | -1.64 | transistors, extracted blocks |
| sndr_corners | ss_hot | at least 47 dB | 46.04 | -0.964 | transistors, extracted blocks |
| sndr_corners | ff_cold | at least 47 dB | 49.74 | 2.74 | transistors, extracted blocks |
| sndr_corners | ff_hot | at least 47 dB | 49.74 | 2.74 | transistors, extracted blocks |
| plate_range | tt | at most 100 mV | 468.5 | -369 | transistors, extracted blocks |
| plate_range | ss_cold | at most 100 mV | 450.3 | -350 | transistors, extracted blocks |
| plate_range | ss_hot | at most 100 mV | 426.1 | -326 | transistors, extracted blocks |
| plate_range | ff_cold | at most 100 mV | 452.3 | -352 | transistors, extracted blocks |
| plate_range | ff_hot | at most 100 mV | 457 | -357 | transistors, extracted blocks |
| net_gain | tt | at most 1  | 0.9966 | 0.00343 | transistors, extracted blocks |
| net_gain | ss_cold | at most 1  | 0.994 | 0.00595 | transistors, extracted blocks |
| net_gain | ss_hot | at most 1  | 0.9951 | 0.00493 | transistors, extracted blocks |
| net_gain | ff_cold | at most 1  | 0.9986 | 0.00142 | transistors, extracted blocks |
| net_gain | ff_hot | at most 1  | 0.9997 | 0.000266 | transistors, extracted blocks |
| dc_fit_offset_pos | tt | at most 1 LSB | 0.714 | 0.286 | transistors, extracted blocks |
| dc_fit_offset_pos | ff_hot | at most 1 LSB | 0.7663 | 0.234 | transistors, extracted blocks |
| dc_fit_offset_neg | tt | at most 1 LSB | 0.6279 | 0.372 | transistors, extracted blocks |
| dc_fit_offset_neg | ff_hot | at most 1 LSB | 0.846 | 0.154 | transistors, extracted blocks |
| top_plate_range | tt | at least 0 mV | 476.1 | 476 | transistors, extracted blocks |
| top_plate_range | ss_cold | at least 0 mV | 303 | 303 | transistors, extracted blocks |
| top_plate_range | ss_hot | at least 0 mV | 300.2 | 300 | transistors, extracted blocks |
| top_plate_range | ff_cold | at least 0 mV | 482.8 | 483 | transistors, extracted blocks |
| top_plate_range | ff_hot | at least 0 mV | 483.3 | 483 | transistors, extracted blocks |
| cm_fit | ss_cold | at most 1 LSB | 0.6873 | 0.313 | transistors, extracted blocks |
| cm_fit | ss_hot | at most 1 LSB | 0.5998 | 0.4 | transistors, extracted blocks |
| cm_fit | ff_hot | at most 1 LSB | 0.0001527 | 1 | transistors, extracted blocks |
| cm_over | ss_cold | at most 0 conversions | 0 | 0 | transistors, extracted blocks |
| cm_over | ss_hot | at most 0 conversions | 0 | 0 | transistors, extracted blocks |
| cm_over | ff_hot | at most 0 conversions | 0 | 0 | transistors, extracted blocks |
| model_dnl_tt | tt | at most 0.5 LSB | 0.2205 | 0.279 | model, extracted blocks |
| sndr_ss_cold | ss_cold | printed dB | 45.36 |  | transistors, extracted blocks |
| sndr_ss_hot | ss_hot | printed dB | 46.04 |  | transistors, extracted blocks |
| model_sndr32_ss_cold | ss_cold | printed dB | 47.09 |  | model, extracted blocks |
| model_sndr32_ss_hot | ss_hot | printed dB | 46.36 |  | model, extracted blocks |
| model_sndr32_samples_tt | tt | at least 46 dB | 48.95 (worst of 30 samples) | 2.95 | model, extracted blocks |
| model_sndr32_samples | tt | at least 46 dB | 48.97 (worst of 5 samples) | 2.97 | model, extracted blocks |
| model_sndr32_samples | ss_cold | at least 46 dB | 44.91 (worst of 5 samples) | -1.09 | model, extracted blocks |
| model_sndr32_samples | ss_hot | at least 46 dB | 46.05 (worst of 5 samples) | 0.0453 | model, extracted blocks |
| model_sndr32_samples | ff_cold | at least 46 dB | 48.93 (worst of 5 samples) | 2.93 | model, extracted blocks |
| model_sndr32_samples | ff_hot | at least 46 dB | 49.23 (worst of 5 samples) | 3.23 | model, extracted blocks |
| nyq_sndr_ss_cold | ss_cold | printed dB | 40.43 |  | transistors, extracted blocks |
| model_nyq_sndr_ss_cold | ss_cold | printed dB | 39.48 |  | model, extracted blocks |
| sndr_offset_pos | ff_hot | at least 47 dB | 50.13 | 3.13 | transistors, extracted blocks |
| sndr_offset_neg | ff_hot | at least 47 dB | 50.13 | 3.13 | transistors, extracted blocks |
<!-- end: rows -->

The SNDR at every corner is plotted below for the transistors and, at the corners where the
model's agreement is judged, for the model on the same record.

![SNDR over the corners](fig_sndr_corners.png)

## 6. Design choices

### 6.1 Fully differential

Supply and reference bounce reach both sides of the array alike, so they appear as common mode
and the comparator rejects them. The runs that show it are listed below.

- ripple_shift: with 100 mV peak to peak of 1 MHz ripple on both supplies and the aggressor
  running, the mid-scale code moves by 0 LSB at most over 32 conversions at every corner
  (limit 1 LSB).
- The aggressor rows: the sndr record gives 50.21 dB with the aggressor and 50.21 dB
  without it, at the same noise draws (goal r2_sndr_gap_db, at most 0.5 dB), and 32 conversions at
  the centre of code 244 with the aggressor stay within 1 code (row r2_code244).
- The spur: in the model, 50 mV of ripple at 199/4096 fs leaves a spur 75.1 dB or more below full
  scale over five mismatch samples at every corner (row model_spur, limit 55 dB). Without mismatch
  the symmetric circuit shows none; the spur comes from the mismatch of the comparator's offset
  with supply and of the top plates' coupling to vdda.

### 6.2 Unit capacitor sized from mismatch

The unit is 3 x 3 um of cap_mim_m3_1, about 21.5 fF. kT/C does not set it. On the 5.5 pF of each
top plate kT/C is 27 uV at 27 C (0.003 LSB, from the model bench's measured C_T), and an array
sized for 0.1 LSB of kT/C noise alone would hold about 10 fF a side (0.04 fF a unit), far below
the kit's smallest MIM unit. Matching sets it instead. Over 30 mismatch samples of the array the
unit's sigma is 0.11 % (row cdac_unit_sigma, budget 1 %), and the mid-scale DNL from the
array's bit weights is within 0.031 LSB at three sigma (row cdac_dnl_mid, limit 0.5 LSB). The
range budget then keeps the unit large against the top plate's fixed parasitic, 1.96 Cu (36 fF)
at ff_hot with the switches, the comparator and their wiring drawn (C_T at most 256 Cu, row
r1_top_plate, 255.96 Cu worst).

### 6.3 Strobe half a cycle after each DAC update

The DAC moves at the falling edge and the comparator decides at the next rising edge, 25 ns later.
On the extracted array with its drivers and the package, the top plate is within 0.027 LSB of its
settled value at every strobe at the slow corners (row settle_err, limit 0.25 LSB), and bit 7's
driver settles with a time constant of 1.83 ns at most (row dac_tau, limit 3 ns), so the strobe
waits more than 13 time constants. The errors at each strobe at ss_cold are plotted below.

![Settling at ss_cold](fig_settle.png)

### 6.4 Bit 1 sampled on its bottom plate

When the switches open, their channel charge reaches the held top plates in proportion to the
input, because the NMOS's and the PMOS's slopes add. That raised the held gain to 1.007 at ff_hot
(track bench, commit 8be099a), and with C_T at most 256 Cu the range has only about 0.1 % to spare
above full scale, so with 0.5 LSB of input offset the top codes clipped (design review H2). While
the top plates track, bit 1's bottom plates (2 Cu a side) therefore follow the input through a
small switch of their own (bit1_sampler), and their drivers take them back 1.6 to 4.1 ns after
the sampling instant (a scratch deck of the cell alone with 0.45 pF on the plate, at ss_cold, tt,
ff_cold, fs_cold and sf_cold). Bit 1 then holds no input charge, and the charge that the
conversion compares is (252 Cu + Cp) vin plus the channel charge. The net gain (held gain times
C_T / 256 Cu, track bench) is 0.993 to 0.999 at the five corners (row net_gain, at most 1.000,
CI run). With 0.5 LSB of offset added to the input the DC records stay within 0.82 LSB of their
lines at tt and ff_hot (rows dc_fit_offset_pos and dc_fit_offset_neg, limit 1 LSB, CI run). A
dummy switch would not do this, because its channel forms after the instant and its charge then
follows the plate's common mode at each decision, not the input.

## 7. Real-number model

model/sar_core_model.sv is a real-number SystemVerilog model of sar_core; around rtl/sar_logic.sv
it converts in Icarus. Its equations are listed below.

- Tracking: each top plate follows its input as dv/dt = (v_in - v) / tau(v), with tau(v) measured
  on the switch, the input network and the array at 13 levels.
- Sampling: the held plate is the input at the effective instant t_logic + delay(v) after the clock
  edge, plus the charge that the opening switches leave on it, inj(v), plus what the track has not
  settled, plus kT/C. delay(v) and inj(v) come from openings on rising and falling ramps, read
  45 ns later, so inj(v) holds bit 1's return from the input to its driver too (section 6.4).
- Conversion: each plate moves by w_k (vref - vrefn) for each bit k that changes, w_k = C_k / C_T
  of its side from an AC run of the extracted array, settling on the driver's time constant, and by
  its coupling from vdda.
- Decision: the comparator compares the plates' difference with its offset plus its slope on vdda,
  with the system benches' declared noise sigma, at each strobe.

model/bench.py simulates the blocks at the run's corner and mismatch sample (model/decks), writes
the parameters and runs its records, which are code density (10240 points), the 4096-point SNDR
and ripple records, the sndr bench's 32-point record with the transistor benches' noise draws, and
the same record at eight input frequencies (section 7.1). `make fft N=4096 CORNER=tt` runs it at
one corner. On the 32-point record the model gives 50.21 dB at tt against the transistors'
50.21 dB (goal sndr_model_gap_db, at most 1.5 dB), 47.09 dB at ss_cold against 45.36 dB (goal
model_gap_ss_cold_db missed by 0.23 dB, signoff/pending) and 46.36 dB at ss_hot against 46.04 dB
(goal model_gap_ss_hot_db, CI run). Its spectrum and its code density at tt are plotted below.

![Model spectrum](fig_spectrum.png)

![Model DNL and INL](fig_dnl_inl.png)

### 7.1 The 32-point record over offset, mismatch and input frequency

The SNDR of the 32-point record depends on where its 32 samples fall among the code levels, so a
shift of a fraction of an LSB in every sample can move it by several dB (design review H3). An
ideal quantiser on the record's inputs gives 50.48 dB. The record is therefore judged over the
model's mismatch samples, 30 at tt and five at every other corner, which are the runs of the DNL
and spur rows (rows model_sndr32_samples_tt and model_sndr32_samples, at least 46 dB). On the
transistors it is judged with half an LSB (4.6875 mV differential) of input offset either way at
ff_hot, with the aggressor running (benches sndr_offp and sndr_offn, rows sndr_offset_pos and
sndr_offset_neg, at least 47 dB). Their figures are in the table of section 5.

The model also converts the record at M/32 of fs for every odd M from 1 to 15 (62.5 to 937.5 kHz),
full scale, with pi/32 of phase at the first sampling edge and the transistor benches' noise draws
(figures sndr32_f1_db to sndr32_f15_db of the model bench). At every odd M an ideal sampler takes
the same 32 input values in another order, so the ideal quantiser's 50.48 dB holds at every M. The
sampling network's lag and its level-dependent delay move the held values by amounts that grow
with the input's slope, and where the moved values fall among the code levels sets the figure, so
a single record can also lie above the ideal one. In every 32-point record the model's input is
updated every 2 ns while the switches track, so the 7/32 point is the sndr32 record itself. The
table below gives the worst and the mean figure over the
mismatch samples of each corner.

<!-- generated: frequency -->
Generated by tools/datasheet_tables.py from the CI run of d890ed0.

SNDR in dB, worst / mean over the samples.

| input | tt (30 samples) | ss_cold (5 samples) | ss_hot (5 samples) | ff_cold (5 samples) | ff_hot (5 samples) |
|---|---|---|---|---|---|
| 1/32 fs, 62.5 kHz | 48.87 / 50.01 | 49.49 / 50.06 | 49.39 / 49.99 | 48.86 / 49.84 | 49.15 / 49.60 |
| 3/32 fs, 187.5 kHz | 48.75 / 49.74 | 47.71 / 49.44 | 49.22 / 49.66 | 48.33 / 49.92 | 48.85 / 49.99 |
| 5/32 fs, 312.5 kHz | 48.10 / 49.72 | 46.81 / 47.23 | 49.11 / 49.50 | 48.66 / 49.65 | 49.12 / 49.81 |
| 7/32 fs, 437.5 kHz | 48.95 / 49.73 | 44.91 / 45.79 | 46.05 / 48.38 | 48.93 / 49.65 | 49.23 / 49.52 |
| 9/32 fs, 562.5 kHz | 49.02 / 49.93 | 42.69 / 44.27 | 46.52 / 48.17 | 48.51 / 49.38 | 49.18 / 49.57 |
| 11/32 fs, 687.5 kHz | 47.40 / 49.79 | 42.18 / 42.29 | 45.89 / 46.83 | 48.74 / 49.34 | 48.99 / 49.52 |
| 13/32 fs, 812.5 kHz | 47.83 / 49.66 | 39.69 / 40.73 | 45.20 / 45.69 | 48.61 / 49.37 | 49.21 / 49.57 |
| 15/32 fs, 937.5 kHz | 48.36 / 49.92 | 38.68 / 39.64 | 43.94 / 45.18 | 48.49 / 49.27 | 49.31 / 49.80 |
<!-- end: frequency -->

At 15/32 of fs and ss_cold, without mismatch and without the aggressor, the transistors' record
(bench sndr_nyq, row nyq_sndr_ss_cold) is held to the model's (row model_nyq_sndr_ss_cold) within
1.5 dB by the project's goal model_nyq_gap_ss_cold_db. The mean and range over the samples are
plotted below with this pair.

![SNDR against input frequency](fig_sndr_frequency.png)

## 8. Input network, power and area

The input common-mode range is 0.7 V to the lesser of 1.0 V and vdda - 0.72 V, so 0.7 to 0.9 V at
1.62 V and 0.7 to 1.0 V from 1.72 V up. Above it the top input comes within 0.12 V of vdda, and
at 105 C a fast lvt PMOS, open with its gate on vdda, leaks into the held plate (183 nA at fs,
1.62 V and 105 C with the input at vdda - 0.12 V, scratch deck; design review H1). At 0.7 and
1.0 V every code converts within 0.69 LSB of one line and over-range inputs read 0 or 255
at ss_cold, ss_hot and ff_hot (rows cm_fit and cm_over, CI run). At the ends of the stated range
the same holds at every crossed corner, fs_hot, ff_hot_lv and sf_hot at 1.62 V included, and the
DC records of dc_fit_err and dc_gain_err are met there too (doc/crossings.md, `make crossings`
of d890ed0, blocks drawn). The source resistance on each input pin must be at most 1364 Ohm (ss_hot)
(doc/rsource.md, `make rsource` of d890ed0).

Power at 2 MS/s at tt is given by supply in the table below (CI run, row power). The SAR logic is
its routed netlist at transistor level, on the kit's cell netlists, which carry no junction areas,
cell wiring or routed wires, so the vddd figure leaves out that capacitance and is low.

| supply | what it feeds | power |
|---|---|---|
| vref | the DAC (bottom plates) | 38.5 uW |
| vdda | comparator, latch, clock buffer, switches' gates | 7.5 uW |
| vddd | SAR logic, its clock tree and port buffers | 31.0 uW |
| total | | 77.0 uW |

The area of each block is listed in the table below. The array, the blocks around it and the logic
are given by their drawn outlines; the blocks not yet drawn (bit 1's samplers, the input capacitors
and the decaps) by their devices' gate or plate area.

<!-- generated: area -->
Generated by tools/datasheet_tables.py from the netlists and the drawn blocks' GDS.

| block | area | how it is counted |
|---|---|---|
| tgate (x2) | 6.2 x 11.0 um = 68 um^2 each | drawn outline (make layout) |
| bit1_sampler (x2) | 10 um^2 | device W x L, schematic (not drawn) |
| clock_buffer | 6.6 x 20.9 um = 138 um^2 | drawn outline (make layout) |
| strongarm | 18.0 x 15.1 um = 272 um^2 | drawn outline (make layout) |
| sr_latch | 11.2 x 5.1 um = 58 um^2 | drawn outline (make layout) |
| dac_driver (x2) | 13.1 x 46.1 um = 601 um^2 each | drawn outline (make layout) |
| cdac | 146.5 x 123.0 um = 18 026 um^2 | drawn outline (layout/cdac.py, make array) |
| input capacitors | 512 um^2 | two 16 x 16 um MIM units (spice/sar_core.spice) |
| decap (x2, vdda and vddd) | 2 x 50477 um^2 | MOS gate W x L, schematic (not drawn) |
| sar_logic | 60 x 60 um = 3 600 um^2 (cells 1 448 um^2) | routed die of the OpenROAD flow (make flow) |
<!-- end: area -->

The drawn array is shown below (doc/cdac_layout.png, layout/plot.py).

![CDAC layout](cdac_layout.png)

The drawn blocks around the array are shown below at one scale, from left to right tgate,
strongarm, sr_latch, clock_buffer and dac_driver (doc/blocks_layout.png, `layout/plot.py --blocks`).
Each is placed from the kit's device generator with its netlist's sizes and wired by hand. The
strongarm's input pair is a cross-coupled quad (two units a device in two rows, the inputs one
short jog each across the channel between the rows, 1.4 fF of wiring on each top plate), its
cross-coupled pairs four units a device in A B B A | B A A B, each row with dummy fingers at both
ends and the right half the left mirrored with P and N swapped; the sr_latch's two halves are
mirrored about one axis, and the
dac_driver's seven inverters stand in bit order with their outputs on the array's bus pitch, the
NMOS in an isolated p-well on vrefn inside a deep n-well on vref.

![Blocks around the array](blocks_layout.png)

## 9. Open items

The items that the CI run leaves open are listed in signoff/pending, with their reasons. The rows
that are not met are plate_range (the bottom plates pass the reference by up to 477 mV during
the conversion's own switching, against 100 mV), model_sndr32_samples (the model's 32-point record
over mismatch at ss_cold, 44.49 dB worst against 46, section 7.1) and the switch's leakage at two
crossed corners outside the sign-off's (doc/crossings.md), where the converter's own rows are met
within the stated common-mode range.

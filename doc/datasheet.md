# scarp-telem: 8-bit 2 MS/s differential SAR ADC on SKY130

Datasheet of the IP as built. Every figure names the run that made it. The sign-off figures are
from the CI run of @RUN@ (`bash .ci/run` on a clean clone, `signoff run signoff/scarp_telem.toml`),
called "the CI run" below.

## 1. Description

scarp-telem is a fully differential 8-bit charge-redistribution SAR ADC for the telemetry block of
a processor die on SKY130 (sky130A, 1.8 V devices). It converts divided core-rail and
thermal-diode voltages at 2 MS/s while it sits beside switching logic that shares its package.
The input is sampled on the top plates of a binary-weighted MIM array through lvt transmission
gates. The array's bottom plates are driven from the reference pins by inverters, a StrongARM
latch with an SR latch decides each bit, and synchronous SAR logic runs one sampling cycle and eight
bit cycles in each ten-cycle conversion at 20 MHz.

Full scale is 2.4 V differential peak to peak from a 1.2 V reference, so 1 LSB is 9.375 mV. Codes
are offset binary: 0 is -1.2 V, 255 is +1.2 V, and the 127/128 transition sits at 0 V. There is no
trim. The design has no feedback amplifier and no self-biased block (the comparator is clocked, the
switches and drivers are static CMOS), so no stability or start-up run applies.

The main figures are listed below, at the typical corner unless a corner is named.

| quantity | value | run |
|---|---|---|
| SNDR, 32-point record at 7/32 fs, aggressor running | @SNDR_TT@ dB (limit 46) | CI run, row sndr |
| SNDR at every corner, same record | @SNDR_MIN@ to @SNDR_MAX@ dB (limit 47) | CI run, row sndr_corners |
| DNL, INL (model, 30 mismatch samples) | @DNL@ LSB, @INL@ LSB | CI run, rows model_dnl, model_inl |
| supply-ripple spur (model, 5 samples a corner) | @SPUR@ dB below full scale (limit 55) | CI run, row model_spur |
| power at 2 MS/s | @POWER@ uW (limit 250) | CI run, row power |
| untrimmed offset (30 mismatch samples) | @OFFSET@ LSB worst (limit 2) | CI run, row offset |
| input common-mode range | 0.7 to 1.0 V | CI run, rows cm_fit and cm_over |
| largest source resistance | @RSOURCE@ | doc/rsource.md (`make rsource`) |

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
| tgate | spice/tgate.spice | sampling switch, one a side: lvt NMOS 18 um, lvt PMOS 16.8 um at L 0.4 um |
| cdac | spice/cdac.spice, layout/cdac.py | 2 x 254 units of cap_mim_m3_1, 3 x 3 um, common centroid with a dummy ring |
| dac_driver | spice/dac_driver.spice | seven inverters a side from vref and vrefn, sized by bit |
| strongarm | spice/strongarm.spice | StrongARM latch, NMOS input pair |
| sr_latch | spice/sr_latch.spice | NAND latch that holds the decision through the comparator's reset |
| clock_buffer | spice/clock_buffer.spice | comparator strobe (gated off while tracking) and the switches' gate pair |
| decap | spice/decap.spice | damped MOS decoupling, one on vdda and one on vddd |
| sar_core | spice/sar_core.spice | analog top, with 1.05 pF of MIM each way across the input pins |
| sar_logic | rtl/sar_logic.sv, spice/sar_logic_cells.spice | SAR logic, routed by the OpenROAD flow (flow/) |
| scarp_telem | spice/scarp_telem.spice | product top: sar_core, the decaps and the logic |

## 3. Pins

The product top's pins are listed in the table below.

| pin | direction | description |
|---|---|---|
| vinp, vinn | analog in | differential input, common mode 0.7 to 1.0 V, 1.2 V peak a side at full scale |
| vref | analog in | reference, 1.2 V above vrefn; the DAC's "1" level |
| vrefn | analog in | the reference's return; the DAC's "0" level and the array's dummies |
| clk | in | 20 MHz clock, 50 % duty, vddd levels |
| rst_n | in | asynchronous reset, active low |
| dout[7:0] | out | conversion result, offset binary |
| valid | out | high for the 50 ns in which a new result is first presented |
| vdda | supply | analog supply, 1.62 to 1.98 V |
| vddd | supply | logic supply, at the same voltage as vdda |
| vss | supply | common ground |

## 4. Operation and timing

A conversion takes ten clock periods (500 ns): SAMPLE, B7 to B0 and DONE. All registers change on
the falling edge of clk, and the comparator decides while clk is high, so each strobe comes half a
cycle (25 ns) after the DAC update that it judges. The switches track through DONE and SAMPLE
(about 95 ns) and open after the falling edge that leaves SAMPLE; the sampling instant is
@TSAMPLE@ ns after that edge at tt (CI run, row r6_sample_delay). In each bit state the trial bit
is set on both sides, the strobe decides it, and the next falling edge keeps it (the bit's
complement on the P side, the bit on the N side) and sets the next trial. At the falling edge that
enters DONE, dout loads and valid rises for one period; dout then holds for the whole next
conversion.

rst_n low sets SAMPLE at once, with the switches tracking, valid low and dout zero. rst_n must be
released while clk is high. The first falling edge after the release is the first sampling
instant, and its result appears 400 ns later.

Timing of the logic is listed in the table below, from the OpenROAD flow's routed netlist with a
5 % derate (CI run, bench flow).

| quantity | value |
|---|---|
| cmp valid after the rising edge (budget of the SDC) | 5 ns at the slow corner |
| DAC outputs due after the falling edge | 2 ns |
| worst setup slack, slow and fast corners | @SETUP@ ns |
| worst hold slack, slow and fast corners | @HOLD@ ns |
| route violations | @ROUTE@ |

## 5. Electrical characteristics

Conditions are those of the specification's benches. Both supplies and the reference reach the die
through a package of 0.1 Ohm and 1 nH a pin with a 1 pF pad; a block of 128 sky130_fd_sc_hd
inverters toggles at 13.1 MHz on vddd where a row names the aggressor; the inputs and the clock
come through 50 Ohm; the five corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C), ss_hot (1.62 V,
105 C), ff_cold (1.98 V, 0 C) and ff_hot (1.98 V, 105 C), with the kit's high passives at ss and
low at ff.

The view names what was simulated. "Transistors, extracted array" is every block at transistor
level with estimated wire loads, the array as its capacitance-only extraction from the drawn GDS.
"Model" is the real-number model (section 7), whose parameters come from the same corner's and
sample's block simulations on the extracted array. Every row of the sign-off at every corner of the
CI run is listed in the table below. A row with a statistic is judged over mismatch samples; the
others are single runs.

<!-- generated: rows -->
<!-- end: rows -->

The SNDR at every corner is plotted below for the transistors and, at the corners where the
model's agreement is judged, for the model on the same record.

![SNDR over the corners](fig_sndr_corners.png)

## 6. Design choices

### 6.1 Fully differential

Supply and reference bounce reach both sides of the array alike, so they appear as common mode
and the comparator rejects them. The runs that show it are listed below.

- ripple_shift: 100 mV peak to peak of 1 MHz ripple on both supplies, with the aggressor running,
  moves the mid-scale code by at most @RIPPLE@ LSB at every corner (limit 1 LSB).
- The aggressor rows: the sndr record gives @SNDR_TT@ dB with the aggressor and @SNDR_QUIET@ dB
  without it, at the same noise draws (goal r2_sndr_gap_db, at most 0.5 dB), and 32 conversions at
  the centre of code 244 with the aggressor stay within @CODE244@ code (row r2_code244).
- The spur: in the model, 50 mV of ripple at 199/4096 fs leaves a spur @SPUR@ dB or more below full
  scale over five mismatch samples at every corner (row model_spur, limit 55 dB). Without mismatch
  the symmetric circuit shows none; the spur comes from the mismatch of the comparator's offset
  with supply and of the top plates' coupling to vdda.

### 6.2 Unit capacitor sized from mismatch

The unit is 3 x 3 um of cap_mim_m3_1, about 21.5 fF. Over 30 mismatch samples of the array, the
unit's sigma is @UNIT_SIGMA@ % (row cdac_unit_sigma, budget 1 %), and the mid-scale DNL from the
array's bit weights is within @DNL_MID@ LSB at three sigma (row cdac_dnl_mid, limit 0.5 LSB). kT/C
on the 5.5 pF of each top plate is 27 uV at 27 C (0.003 LSB, from the model bench's measured C_T),
about a fiftieth of the mismatch term, so the unit is set by matching and by the range budget
(C_T at most 256 Cu, row r1_top_plate: @CT@ Cu worst), not by noise.

### 6.3 Strobe half a cycle after each DAC update

The DAC moves at the falling edge and the comparator decides at the next rising edge, 25 ns later.
On the extracted array with its drivers and the package, the top plate is within @SETTLE@ LSB of its
settled value at every strobe at the slow corners (row settle_err, limit 0.25 LSB), and bit 7's
driver settles with a time constant of @TAU@ ns at most (row dac_tau, limit 3 ns), so the strobe
waits more than @TAUS@ time constants. The errors at each strobe at ss_cold are plotted below.

![Settling at ss_cold](fig_settle.png)

## 7. Real-number model

model/sar_core_model.sv is a real-number SystemVerilog model of sar_core; around rtl/sar_logic.sv
it converts in Icarus. Its equations are listed below.

- Tracking: each top plate follows its input as dv/dt = (v_in - v) / tau(v), with tau(v) measured
  on the switch, the input network and the array at 13 levels.
- Sampling: the held plate is the input at the effective instant t_logic + delay(v) after the clock
  edge, plus the charge that the opening switches leave on it, inj(v), plus what the track has not
  settled, plus kT/C. delay(v) and inj(v) come from openings on rising and falling ramps.
- Conversion: each plate moves by w_k (vref - vrefn) for each bit k that changes, w_k = C_k / C_T
  of its side from an AC run of the extracted array, settling on the driver's time constant, and by
  its coupling from vdda.
- Decision: the comparator compares the plates' difference with its offset plus its slope on vdda,
  with the system benches' declared noise sigma, at each strobe.

model/bench.py simulates the blocks at the run's corner and mismatch sample (model/decks), writes
the parameters and runs four records: code density (10240 points), the 4096-point SNDR and ripple
records, and the sndr bench's 32-point record with the transistor benches' noise draws. `make fft
N=4096 CORNER=tt` runs it at one corner. On the 32-point record the model gives @M32_TT@ dB at tt
against the transistors' @SNDR_TT@ dB (goal sndr_model_gap_db, at most 1.5 dB), @M32_SSC@ dB at
ss_cold against @SNDR_SSC@ dB and @M32_SSH@ dB at ss_hot against @SNDR_SSH@ dB (the project's goals
model_gap_ss_cold_db and model_gap_ss_hot_db). Its spectrum and its code density at tt are plotted
below.

![Model spectrum](fig_spectrum.png)

![Model DNL and INL](fig_dnl_inl.png)

## 8. Input network, power and area

The input common-mode range is 0.7 to 1.0 V. At 0.7 and 1.0 V every code converts within
@CMFIT@ LSB of one line and over-range inputs read 0 or 255 at ss_cold, ss_hot and ff_hot (rows
cm_fit and cm_over); tt and ff_cold are in doc/crossings.md. Above 1.0 V the open switch's PMOS
leaks at 1.62 V. The source must be at most @RSOURCE@ (doc/rsource.md, `make rsource`).

Power at 2 MS/s at tt is given by supply in the table below (CI run, row power). The SAR logic is
its routed netlist at transistor level.

| supply | what it feeds | power |
|---|---|---|
| vref | the DAC (bottom plates) | @P_VREF@ uW |
| vdda | comparator, latch, clock buffer, switches' gates | @P_VDDA@ uW |
| vddd | SAR logic, its clock tree and port buffers | @P_VDDD@ uW |
| total | | @POWER@ uW |

The area of each block is listed in the table below.

<!-- generated: area -->
<!-- end: area -->

The drawn array is shown below (doc/cdac_layout.png, layout/plot.py).

![CDAC layout](cdac_layout.png)

## 9. Open items

The items that the CI run leaves open are listed in signoff/pending, with their reasons. The rows
that are not met are plate_range (the bottom plates pass the reference by up to @PLATE@ mV during
the conversion's own switching, against 100 mV) and the switch's leakage at two crossed corners
outside the sign-off's (doc/crossings.md).

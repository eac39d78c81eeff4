# scarp-telem

A differential 8-bit, 2 MS/s charge-redistribution SAR ADC on SKY130 (sky130A, 1.8 V devices) for
the telemetry block of a processor die. It digitises divided core-rail and thermal-diode voltages
while it sits beside switching logic. Full scale is 2.4 V differential peak to peak (1 LSB =
9.375 mV) from a 1.2 V bench reference, and the main figure is 46 dB SNDR at the typical corner with
a digital neighbour toggling on its supply. The input is sampled on the top plates through lvt
transmission gates (with 1.05 pF of MIM across the input pins, and bit 1's bottom plates on the
input while tracking, which sets the held gain just under 1), the array is binary-weighted
cap_mim_m3_1 (2 x 254 units, drawn in common centroid), its bottom plates are driven from
vref/vrefn, the comparator is a StrongARM latch with an SR latch, and the synchronous SAR logic is
SystemVerilog (ten 20 MHz cycles a conversion). The input common-mode range is 0.7 V to the lesser of 1.0 V and vdda - 0.72 V.

```
                         vref ─┬─ (bench reference, 1.2 V) ─┬─ vrefn
 vinp ─┬─[tgate]─ topp ─── cdac P (128,64,..,2 units) ── bp[7:1] ◄─ dac_driver ◄─ dacp_b[7:1] ─┐
     2.1 pF          │                                                                         │
                     └──► strongarm ─► sr_latch ─► cmp ──────────────────────────► sar_logic ──┼─► dout[7:0], valid
                     ┌──►                                                                       │
 vinn ─┬─[tgate]─ topn ─── cdac N (128,64,..,2 units) ── bn[7:1] ◄─ dac_driver ◄─ dacn_b[7:1] ─┘
     2.1 pF
         ▲  clock_buffer ◄─ clk, sample                       clk, rst_n ─► sar_logic (vddd)
 vdda ─pkg─┐  decap on each rail      vddd ─pkg─┐ aggressor on vddd      one shared vss pin ─pkg
```

## 1. Results

Every figure below is from one run: `bash .ci/run` on a clean clone of commit d890ed0 with an
empty HOME, 2026-12-25 (`signoff run signoff/scarp_telem.toml`, verdict SIGNOFF OPEN; 32 min 50 s
on 8 cores, 207.8 CPU-minutes in all, over the 180 that CI may spend: see doc/failures.md). The
array and the blocks around it (tgate, strongarm, sr_latch, clock_buffer, dac_driver) are their
capacitance-only extractions from the drawn GDS in every bench, the blocks' unit fingers merged;
bit 1's samplers and the decaps are schematics, the wires between blocks carry estimated loads, and
the power bench runs the routed logic at transistor level. Each drawn block gives SIGNOFF PASS
alone (signoff/BLOCK.toml, same run). The model rows are the real-number model's, its parameters
from the same corner's and sample's block simulations on the extracted blocks. The datasheet,
doc/datasheet.md, gives every row at every corner with its margin.

The specification's rows and the project's own rows are listed with the worst figure of the run.

| row (limit) | worst figure | where | state |
|---|---|---|---|
| dc_fit_err (at most 1 LSB) | 0.85666 LSB | tt, 5 values from 0.00026751 to 0.85666 | met |
| dc_gain_err (at least -5, at most 5 %) | -0.657568 % | ss_cold, 5 values from -0.65757 to -3.5191e-05 | met |
| sndr (at least 46 dB) | 50.2071 dB | tt | met |
| ripple_shift (at most 1 LSB) | 0 LSB | tt, 5 values from 0 to 0 | met |
| settle_err (at most 0.25 LSB) | 0.0265323 LSB | ss_hot, 2 values from 0.0056533 to 0.026532 | met |
| power (at most 250 uW) | 76.9833 uW | tt | met |
| logic_bench (at most 0 failures) | 0 failures | tt | met |
| flow_violations (at most 0 violations) | 0 violations | tt | met |
| flow_setup_slack (at least 0 ns) | 0.164 ns | tt | met |
| flow_hold_slack (at least 0 ns) | 0.167 ns | tt | met |
| model_dnl (at most 0.5 LSB) | 0.216848 LSB | tt sample 24, 30 values from 0.12679 to 0.21685 | met |
| model_inl (at most 0.75 LSB) | 0.213126 LSB | tt sample 28, 30 values from 0.14613 to 0.21313 | met |
| model_missing (at most 0 codes) | 0 codes | tt sample 1, 30 values from 0 to 0 | met |
| model_spur (at least 55 dB) | 75.1271 dB | ss_hot sample 5, 25 values from 75.127 to 100.24 | met |
| rtl_failures (at most 0 failures) | 0 failures | tt | met |
| cosim_failures (at most 0 failures) | 0 failures | tt | met |
| aggressor_form (at most 1 %) | 0 % | tt | met |
| r1_top_plate (at most 256 Cu) | 255.9619 Cu | ff_hot, 5 values from 255.41 to 255.96 | met |
| r2_code244 (at most 1 LSB) | 1 LSB | tt | met |
| r3_comparator_noise (at most 0.85 mV) | 0.4432 mV | tt | met |
| r3_comparator_noise_hot (at most 0.85 mV) | 0.5429 mV | ss_hot | met |
| cmp_decision (at most 5 ns) | 3.01422 ns | ss_cold, 2 values from 2.7642 to 3.0142 | met |
| r4_bit_weights (at most 0.1 %) | 0.0289462 % | ff_cold, 5 values from 0.021028 to 0.028946 | met |
| cdac_unit_sigma (at most 1 %) | 0.1113287 % | tt, sigma of 30 samples | met |
| cdac_dnl_mid (at least -0.5, at most 0.5 LSB) | -0.03096812 LSB | tt, 3sigma of 30 samples, 2 values from -0.030968 to 0.022112 | met |
| r5_switch_ron (at most 2000 Ohm) | 1120.48 Ohm | ss_cold, 2 values from 811.47 to 1120.5 | met |
| r5_switch_leak (at most 2 nA) | 1.21874 nA | ss_hot, 2 values from 0.053872 to 1.2187 | met |
| dac_tau (at most 3 ns) | 1.83989 ns | ss_cold, 2 values from 1.7655 to 1.8399 | met |
| sndr_corners (at least 47 dB) | 45.3628 dB | ss_cold, 5 values from 45.363 to 50.207, 2 outside | open (signoff/pending) |
| plate_range (at most 100 mV) | 468.5441 mV | tt, 5 values from 426.09 to 468.54, 5 outside | open (signoff/pending) |
| net_gain (at most 1) | 0.999734 | ff_hot, 5 values from 0.99405 to 0.99973 | met |
| dc_fit_offset_pos (at most 1 LSB) | 0.766348 LSB | ff_hot, 2 values from 0.71398 to 0.76635 | met |
| dc_fit_offset_neg (at most 1 LSB) | 0.846041 LSB | ff_hot, 2 values from 0.62793 to 0.84604 | met |
| top_plate_range (at least 0 mV) | 300.1938 mV | ss_hot, 5 values from 300.19 to 483.3 | met |
| cm_fit (at most 1 LSB) | 0.687258 LSB | ss_cold, 3 values from 0.00015271 to 0.68726 | met |
| cm_over (at most 0 conversions) | 0 conversions | ss_cold, 3 values from 0 to 0 | met |
| model_dnl_tt (at most 0.5 LSB) | 0.220514 LSB | tt | met |
| model_sndr32_samples_tt (at least 46 dB) | 48.9466 dB | tt sample 23, 30 values from 48.947 to 50.852 | met |
| model_sndr32_samples (at least 46 dB) | 44.9144 dB | ss_cold sample 2, 25 values from 44.914 to 50.924, 3 outside | open (signoff/pending) |
| sndr_offset_pos (at least 47 dB) | 50.1348 dB | ff_hot | met |
| sndr_offset_neg (at least 47 dB) | 50.1348 dB | ff_hot | met |
| offset, stretch (at most 2 LSB) | 1.5625 LSB | tt sample 23, 30 values from 0.0625 to 1.5625 | met |
| model_sndr_slow, stretch (at least 47 dB) | 49.2059 dB | ss_cold, 2 values from 49.206 to 49.452 | met |
| model_sndr32, stretch (no limit) | 50.2071 dB | tt | printed |
| r2_quiet_sndr, stretch (no limit) | 50.2071 dB | tt | printed |
| r6_sample_delay, stretch (no limit) | 1.0428 ns | tt | printed |
| sndr_ss_cold, stretch (no limit) | 45.3628 dB | ss_cold | printed |
| sndr_ss_hot, stretch (no limit) | 46.036 dB | ss_hot | printed |
| model_sndr32_ss_cold, stretch (no limit) | 47.0889 dB | ss_cold | printed |
| model_sndr32_ss_hot, stretch (no limit) | 46.3585 dB | ss_hot | printed |
| nyq_sndr_ss_cold, stretch (no limit) | 40.4307 dB | ss_cold | printed |
| model_nyq_sndr_ss_cold, stretch (no limit) | 39.4758 dB | ss_cold | printed |
| goal sndr_model_gap_db | 0 (at most 1.5) |  | met |
| goal r2_sndr_gap_db | 0 (at most 0.5) |  | met |
| goal model_gap_ss_cold_db | 1.7261 (at most 1.5) |  | open (signoff/pending) |
| goal model_gap_ss_hot_db | 0.3225 (at most 1.5) |  | met |
| goal model_nyq_gap_ss_cold_db | 0.9549 (at most 1.5) |  | met |

The sndr record at each corner (row sndr_corners, at least 47 dB), with the same run's other
figures, is given below.

| corner | SNDR (dB) | SFDR (dB) | ENOB | HD3 (dBc, budget -52) | plate excursion (mV) | dc_fit_err (LSB) | gain error (%) | C_T (Cu) |
|---|---|---|---|---|---|---|---|---|
| tt | 50.21 | 53.04 | 8.05 | -61.7 | 469 | 0.86 | -0.19 | 255.62 |
| ss_cold | 45.36 | 48.01 | 7.24 | -48.0 | 450 | 0.63 | -0.66 | 255.41 |
| ss_hot | 46.04 | 51.13 | 7.35 | -51.1 | 426 | 0.57 | -0.49 | 255.52 |
| ff_cold | 49.74 | 51.29 | 7.97 | -66.5 | 452 | 0.00 | -0.00 | 255.85 |
| ff_hot | 49.74 | 51.29 | 7.97 | -66.5 | 457 | 0.00 | -0.00 | 255.96 |

Other figures of the same run: power 77.0 uW at tt (vdda 7.5, vddd 31.0, vref 38.5 uW; the logic's
cells without junctions or wiring, so low); the quiet sndr record (no aggressor) 50.21 dB at tt;
sampling instant 1.04 ns after the clock's falling edge at tt; comparator noise 0.44 mV at tt and
0.54 mV at ss_hot against the 0.85 mV injected; net gain of the sampling network 0.9940 (ss_cold) to
0.9997 (ff_hot). The sndr records have 0 to 4 samples at code 0 or 255 (4 at ff_cold and ff_hot,
whose 32 codes are the same). The two slow corners' records miss the project's 47 dB
(signoff/pending): the held record without a quantiser is as before (track bench), and the drawing
moved the record's codes (doc/failures.md). The largest source resistance is in doc/rsource.md and
the crossed corners in doc/crossings.md, each with its own run.

## 2. Commands

    make tran                      # the main job: the whole converter at tt, the logic in d_cosim,
                                   # the aggressor running; prints its 32 codes, its 32-point SNDR
                                   # and the rows that the run misses
    make tran CORNER=ss TEMP=0 VDD=1.62
    make fft N=4096 [CORNER=tt]    # the real-number model in Icarus: SNDR, SFDR, ENOB, the ripple
                                   # spur, and the spectrum's PNG in build/fft/CORNER
    make test                      # the tests: pytest, the RTL bench, the sign-off

Both set themselves up on a fresh machine: the Python packages (requirements.txt), the cosim
library and the build folders. `make tran` runs the sndr bench through `signoff sim` at one corner
(CORNER takes a process as users type it, tt, ss or ff, or a corner name such as ss_hot; TEMP and
VDD move it, and the logic's rail follows VDD). The run folder is
build/run/tran-CORNER[-TEMPC][-VDDV], and signoff's output is kept beside it in a .log file of the
same name. The target exits 0 whenever the bench wrote its codes, and it lists every missed row,
each marked by whether signoff/pending holds it (plate_range is open and missed at every corner of
the CI run). It exits 1 only when the simulation or its post script failed. `make fft` writes its
run to build/fft/CORNER and signoff's output to build/fft/CORNER.log; N is a power of two of at
least 256, and CI runs `make fft N=256` on the clean clone before `make test`.

The other targets are listed in the table below.

| target | what it does |
|---|---|
| `make tables`, `make size` | gm/ID, switch, driver and inverter tables from ngspice at tt, ss and ff; spice/sizes.spice from them and the array's extraction |
| `make cosim`, `make rtl-test`, `make synth` | the SAR logic as a d_cosim library (Verilator), its RTL bench (Icarus), its synthesis alone (Yosys, OpenSTA) |
| `make flow` | the SAR logic through the stock OpenROAD flow (slow and fast corners, 5 % derate); writes the routed netlist to spice/sar_logic_cells.spice |
| `make array`, `make pex` | the drawn CDAC's GDS and Magic's DRC; the netgen match and capacitance-only extraction through `signoff extract`, with C_T and the bit weights at tt |
| `make layout` | the drawn blocks around the array (tgate, strongarm, sr_latch, clock_buffer, dac_driver): each block's GDS in build/layout/ from its script, the kit's devices placed by Magic's device generator with the netlist's sizes, Magic's full-rule DRC on each, and each block's extraction through `signoff extract` with its unit fingers merged (build/extracted/BLOCK.merged.spice, layout/merge_parallel.py), which the system benches simulate |
| `make crossings [JOBS=N]` | the blocks' benches and the whole converter's dcl and cm_range_stated (the stated common-mode range's ends) benches at the crossed corners of crossings/crossings.toml, N runs at once (2 unless given), judged by the project's rows (dc_fit_err, dc_gain_err, cm_fit and cm_over among them) and written to doc/crossings.md; a missed row is listed there and printed, and only a run that measured nothing makes it exit 1 (outside CI) |
| `make rsource` | the largest source resistance at the slow corners, written to doc/rsource.md (outside CI) |

The drawn blocks' PNG, doc/blocks_layout.png, comes from `python3 layout/plot.py --blocks` after `make layout`.
One bench runs at one corner with `signoff sim signoff/scarp_telem.toml BENCH --corner C [--at
temp=T] [--at vdd=V] -j 1 --out DIR`. The layout's PNG, doc/cdac_layout.png, is drawn from the GDS
by `python3 layout/plot.py` (it needs KLayout's Python module). The datasheet's generated tables and
its other plots come from a finished sign-off run: `python3 tools/datasheet_tables.py --run
build/signoff/scarp_telem --name "CI run of COMMIT"` and `python3 tools/figures.py`.

## 3. Tools it needs

ngspice 45 (with XSPICE d_cosim and `ngspice vlnggen`), Verilator, Icarus Verilog, Yosys (with
read_slang), OpenROAD and its stock flow under FLOW_HOME, OpenSTA, Magic and netgen, Python 3 with
numpy, pytest, gdstk and matplotlib, the sky130A kit under PDK_ROOT (sky130_fd_pr, sky130_fd_sc_hd),
and `signoff`, the project's sign-off command. `signoff
run signoff/scarp_telem.toml` judges every row of the specification against the locked limits and
ends with one verdict line, and `signoff run signoff/cdac.toml` judges the drawn array alone, and `signoff run signoff/BLOCK.toml` each drawn block
alone (tgate, strongarm, sr_latch, clock_buffer, dac_driver: DRC, LVS, extraction and one row). Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, the open items that CI prints.

## 4. Layout of the repository

- `spice/`: the blocks, one a file (tgate, bit1_sampler, cdac, dac_driver, strongarm, sr_latch,
  clock_buffer, decap), the analog top sar_core, the product top scarp_telem, the generated size include and the
  routed logic.
- `rtl/`: the SAR logic and its one-vector wrapper for d_cosim. `flow/`: its synthesis and its
  OpenROAD flow.
- `model/`: the real-number model of sar_core, its record bench and the model bench's driver and
  block decks.
- `layout/`: the CDAC's generator (gdstk); one script a block around the array (Magic's device
  generator places the kit's devices, the wires are drawn by hand: tgate.py with gdstk through
  kit.py, the others in Magic's Tcl with the shared helpers of draw.tcl and the netlist reader
  netlist.tcl); merge_parallel.py, which merges the unit fingers of each block's extraction for
  the system benches; the DRC script and the PNG plots.
- `benches/`: plain ngspice decks, one a row or finding, with the specification's test equipment
  (package, aggressor, the system frame) and their post scripts.
- `scarp/`: the measurement code (coherent FFT, code density, best-fit line), tested in `tests/`;
  `tests/logic/` holds the logic's bench around the model.
- `signoff/`: the sign-off configurations (the converter, the array alone, each drawn block alone), the locked limits and
  the pending list. `crossings/`: the configuration of the crossed corners, run outside CI.
- `tools/`: the sizing flow, the CDAC schematic generator, the crossings and rsource runners, the
  noise draws' generator and the datasheet's tables and plots.
- `doc/`: datasheet.md, failures.md (each design failure, its cause and fix), design_review.rst
  (each review finding, its fix and the run that covers it), crossings.md, rsource.md and the PNG
  plots.

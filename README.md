# scarp-telem

A differential 8-bit, 2 MS/s charge-redistribution SAR ADC on SKY130 (sky130A, 1.8 V devices) for
the telemetry block of a processor die. It digitises divided core-rail and thermal-diode voltages
while it sits beside switching logic. Full scale is 2.4 V differential peak to peak (1 LSB =
9.375 mV) from a 1.2 V bench reference, and the main figure is 46 dB SNDR at the typical corner with
a digital neighbour toggling on its supply. The input is sampled on the top plates through lvt
transmission gates (with 1.05 pF of MIM across the input pins), the array is binary-weighted
cap_mim_m3_1 (2 x 254 units, drawn in common centroid), its bottom plates are driven from
vref/vrefn, the comparator is a StrongARM latch with an SR latch, and the synchronous SAR logic is
SystemVerilog (ten 20 MHz cycles a conversion). The input common-mode range is 0.7 to 1.0 V.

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

Every figure below is from one run: `bash .ci/run` on a clean clone of commit b5b0965 with an
empty HOME, 2026-12-25 (`signoff run signoff/scarp_telem.toml`, verdict SIGNOFF OPEN; 28 min 34 s on 8
cores, 179.3 CPU-minutes in all). The array is its capacitance-only extraction in every bench; the
other blocks are their schematics with estimated wire loads.

The specification's rows and the project's own rows are listed with the worst figure of the run.

| row (limit) | worst figure | where | state |
|---|---|---|---|
| dc_fit_err (at most 1 LSB) | 0.935584 LSB | tt, 5 values from 0.00026751 to 0.93558 | met |
| dc_gain_err (at least -5, at most 5 %) | 0.822453 % | ff_cold, 5 values from -3.5191e-05 to 0.82245 | met |
| sndr (at least 46 dB) | 48.3487 dB | tt | met |
| ripple_shift (at most 1 LSB) | 0 LSB | tt, 5 values from 0 to 0 | met |
| settle_err (at most 0.25 LSB) | 0.0260107 LSB | ss_hot, 2 values from 0.0055467 to 0.026011 | met |
| power (at most 250 uW) | 64.22572 uW | tt | met |
| logic_bench (at most 0 failures) | not measured | no bench yet (the model and the flow are next) | open (signoff/pending) |
| flow_violations (at most 0 violations) | not measured | no bench yet (the model and the flow are next) | open (signoff/pending) |
| flow_setup_slack (at least 0 ns) | not measured | no bench yet (the model and the flow are next) | open (signoff/pending) |
| flow_hold_slack (at least 0 ns) | not measured | no bench yet (the model and the flow are next) | open (signoff/pending) |
| model_dnl (at most 0.5 LSB) | not measured | no bench yet (the model and the flow are next) | open (signoff/pending) |
| model_inl (at most 0.75 LSB) | not measured | no bench yet (the model and the flow are next) | open (signoff/pending) |
| model_missing (at most 0 codes) | not measured | no bench yet (the model and the flow are next) | open (signoff/pending) |
| model_spur (at least 55 dB) | not measured | no bench yet (the model and the flow are next) | open (signoff/pending) |
| rtl_failures (at most 0 failures) | 0 failures | tt | met |
| cosim_failures (at most 0 failures) | 0 failures | tt | met |
| aggressor_form (at most 1 %) | 0 % | tt | met |
| r1_top_plate (at most 256 Cu) | 255.7068 Cu | ff_hot, 5 values from 255.22 to 255.71 | met |
| r2_code244 (at most 1 LSB) | 0 LSB | tt | met |
| r3_comparator_noise (at most 0.85 mV) | 0.5663 mV | tt | met |
| r3_comparator_noise_hot (at most 0.85 mV) | 0.673 mV | ss_hot | met |
| cmp_decision (at most 5 ns) | 1.79032 ns | ss_cold, 2 values from 1.7045 to 1.7903 | met |
| r4_bit_weights (at most 0.1 %) | 0.0289462 % | ff_cold, 5 values from 0.021028 to 0.028946 | met |
| cdac_unit_sigma (at most 1 %) | 0.1113287 % | tt, sigma of 30 samples | met |
| cdac_dnl_mid (at least -0.5, at most 0.5 LSB) | -0.03096812 LSB | tt, 3sigma of 30 samples, 2 values from -0.030968 to 0.022112 | met |
| r5_switch_ron (at most 2000 Ohm) | 1111.04 Ohm | ss_cold, 2 values from 809.26 to 1111 | met |
| r5_switch_leak (at most 2 nA) | 1.23635 nA | ss_hot, 2 values from 0.050543 to 1.2364 | met |
| dac_tau (at most 3 ns) | 1.83498 ns | ss_cold, 2 values from 1.7627 to 1.835 | met |
| sndr_corners (at least 47 dB) | 47.8034 dB | ss_cold, 5 values from 47.803 to 51.184 | met |
| plate_range (at most 100 mV) | 496.6045 mV | ff_hot, 5 values from 440.12 to 496.6, 5 outside | open (signoff/pending) |
| cm_fit (at most 1 LSB) | 0.545832 LSB | ff_hot, 3 values from 0.00015271 to 0.54583 | met |
| cm_over (at most 0 conversions) | 0 conversions | ss_cold, 3 values from 0 to 0 | met |
| offset, stretch (at most 2 LSB) | 1.1875 LSB | tt, worst of 30 mismatch samples | met |
| goal sndr_model_gap_db | not measured | tt | open (signoff/pending) |
| goal r2_sndr_gap_db | 0.8963 (at most 0.5) | tt | open (signoff/pending) |

The sndr record at each corner (row sndr_corners, at least 47 dB), with the same run's other
figures, is given below.

| corner | SNDR (dB) | SFDR (dB) | ENOB | HD3 (dBc, budget -52) | plate excursion (mV) | dc_fit_err (LSB) | gain error (%) | C_T (Cu) |
|---|---|---|---|---|---|---|---|---|
| tt | 48.35 | 55.34 | 7.74 | -62.4 | 476 | 0.94 | 0.05 | 255.40 |
| ss_cold | 47.80 | 49.73 | 7.65 | -49.7 | 462 | 0.00 | -0.00 | 255.22 |
| ss_hot | 48.50 | 50.31 | 7.76 | -50.3 | 440 | 0.00 | -0.00 | 255.33 |
| ff_cold | 51.18 | 56.64 | 8.21 | -58.9 | 496 | 0.77 | 0.82 | 255.60 |
| ff_hot | 49.97 | 55.93 | 8.01 | -59.7 | 497 | 0.79 | 0.82 | 255.71 |

Other figures of the same run: power 64.2 uW at tt (vdda 5.0, vddd 21.1, vref 38.1 uW); the quiet sndr record (no aggressor) 47.45 dB at tt; sampling instant 0.79 ns after the clock's falling edge at tt; comparator noise 0.57 mV at tt and 0.67 mV at ss_hot against the 0.85 mV injected. Every sndr record has 4 samples at code 0 or 255. The largest source resistance is in doc/rsource.md and the crossed corners in doc/crossings.md, each with its own run.

## 2. Commands

    make tran                      # the main job: the whole converter at tt, the logic in d_cosim,
                                   # the aggressor running; prints its 32 codes and 32-point SNDR
    make tran CORNER=ss TEMP=0 VDD=1.62
    make test                      # what CI runs: pytest, the RTL bench, the sign-off

Both set themselves up on a fresh machine: the Python packages (requirements.txt), the cosim
library and the build folders. `make tran` runs the sndr bench through `signoff sim` at one corner
(CORNER takes a process as users type it, tt, ss or ff, or a corner name such as ss_hot; TEMP and
VDD move it, and the logic's rail follows VDD).

The other targets are listed in the table below.

| target | what it does |
|---|---|
| `make tables`, `make size` | gm/ID, switch, driver and inverter tables from ngspice at tt, ss and ff; spice/sizes.spice from them and the array's extraction |
| `make cosim`, `make rtl-test`, `make synth` | the SAR logic as a d_cosim library (Verilator), its RTL bench (Icarus), its synthesis (Yosys, OpenSTA) |
| `make array`, `make pex` | the drawn CDAC's GDS and Magic's DRC; the netgen match and capacitance-only extraction through `signoff extract`, with C_T and the bit weights at tt |
| `make crossings` | the blocks' short benches at the crossed corners, written to doc/crossings.md (outside CI) |
| `make rsource` | the largest source resistance at the slow corners, written to doc/rsource.md (outside CI) |

One bench runs at one corner with `signoff sim signoff/scarp_telem.toml BENCH --corner C [--at
temp=T] [--at vdd=V] -j 1 --out DIR`. The layout's PNG, doc/cdac_layout.png, is drawn from the GDS
by `python3 layout/plot.py` (it needs KLayout's Python module).

## 3. Tools it needs

ngspice 45 (with XSPICE d_cosim and `ngspice vlnggen`), Verilator, Icarus Verilog, Yosys (with
read_slang), OpenSTA, Magic and netgen, Python 3 with numpy, pytest and gdstk, the sky130A kit under
PDK_ROOT (sky130_fd_pr, sky130_fd_sc_hd), and `signoff`, the project's sign-off command. `signoff
run signoff/scarp_telem.toml` judges every row of the specification against the locked limits and
ends with one verdict line, and `signoff run signoff/cdac.toml` judges the drawn array alone. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, the open items that CI prints.

## 4. Layout of the repository

- `spice/`: the blocks, one a file (tgate, cdac, dac_driver, strongarm, sr_latch, clock_buffer,
  decap), the analog top sar_core, the product top scarp_telem, the generated size include and the
  synthesised logic.
- `rtl/`: the SAR logic and its one-vector wrapper for d_cosim. `flow/`: its synthesis.
- `layout/`: the CDAC's generator (gdstk), its DRC script and the PNG plot.
- `benches/`: plain ngspice decks, one a row or finding, with the specification's test equipment
  (package, aggressor, the system frame) and their post scripts.
- `scarp/`: the measurement code (coherent FFT, code density, best-fit line), tested in `tests/`.
- `signoff/`: the sign-off configurations (the converter, the array alone, the crossed corners),
  the locked limits and the pending list.
- `tools/`: the sizing flow, the CDAC schematic generator and the crossings and rsource runners.
- `doc/`: failures.md (each design failure, its cause and fix), design_review.rst (each review
  finding, its fix and the run that covers it), crossings.md, rsource.md and cdac_layout.png.

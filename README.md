# scarp-telem

A differential 8-bit, 2 MS/s charge-redistribution SAR ADC on SKY130 (sky130A, 1.8 V devices) for
the telemetry block of a processor die: it digitises divided core-rail and thermal-diode voltages
while sitting beside switching logic. Full scale is 2.4 V differential peak to peak (1 LSB =
9.375 mV) from a 1.2 V bench reference; its main figure is 46 dB SNDR at the typical corner with a
digital neighbour toggling on its supply. Top-plate sampling through lvt transmission gates, a
binary-weighted cap_mim_m3_1 array (2 x 254 units) with its bottom plates driven from vref/vrefn, a
StrongARM comparator with an SR latch, and synchronous SAR logic in SystemVerilog (ten 20 MHz
cycles a conversion).

```
                         vref ─┬─ (bench reference, 1.2 V) ─┬─ vrefn
 vinp ─[tgate]─ topp ─── cdac P (128,64,..,2 units) ── bp[7:1] ◄─ dac_driver ◄─ dacp_b[7:1] ─┐
                  │                                                                         │
                  └──► strongarm ─► sr_latch ─► cmp ──────────────────────────► sar_logic ──┼─► dout[7:0], valid
                  ┌──►                                                                       │
 vinn ─[tgate]─ topn ─── cdac N (128,64,..,2 units) ── bn[7:1] ◄─ dac_driver ◄─ dacn_b[7:1] ─┘
      ▲  clock_buffer ◄─ clk, sample                          clk, rst_n ─► sar_logic (vddd)
 vdda ─pkg─┐  decap on each rail      vddd ─pkg─┐ aggressor on vddd      one shared vss pin ─pkg
```

## Results

Every figure below is from one run: `bash .ci/run` on a clean clone of commit f413013 with an
empty HOME, 2026-12-24 (`signoff run signoff/scarp_telem.toml`, verdict SIGNOFF OPEN; 14 min 39 s
on 8 cores). All on the schematic: the array is not drawn yet, so no row is on extracted parasitics.

| row (the specification's limit) | worst figure | where | state |
|---|---|---|---|
| sndr: SNDR >= 46 dB, 32-point sine at 7/32 fs, aggressor running | 52.15 dB (SFDR 57.96 dB, ENOB 8.37; 4 samples at code 0 or 255) | tt | met |
| dc_fit_err: every code within 1 LSB of the best-fit line (2 x 32 conversions) | 0.0003 LSB; end codes 4/252 (8k+4 record), 0/255 (8k+(k mod 8) record) | all five corners | met |
| dc_gain_err: within 5 % | -0.00004 % | all five corners | met |
| ripple_shift: mid-scale code moves <= 1 LSB, 100 mV pp 1 MHz ripple and aggressor | 0 LSB | all five corners | met |
| settle_err: top plate within 0.25 LSB of its final value at every strobe | 0.055 LSB | ss_cold (0.029 at ss_hot; 0.0037 at tt, by hand*) | met on the schematic array; the row names the extracted one |
| power: <= 250 uW at 2 MS/s with reference current and the logic as kit cells | 43.9 uW | tt | met |
| offset (stretch): untrimmed, <= 2 LSB over 30 mismatch samples | 1.06 LSB | tt, sample 14 | met |
| model_dnl, model_inl, model_missing, model_spur, model_sndr_slow, model_sndr32, sndr_model_gap_db | not measured | | the real-number model is not built yet (signoff/pending) |

The design review's findings, same run: C_T = 254.66 Cu at worst (ff_hot; Cp 0.45..0.66 Cu, budget
<= 1.6 Cu at tt); SNDR without the aggressor 52.16 dB, 0.011 dB from the sndr figure (R2, bound 0.5
dB); 32 conversions at code 244 with the aggressor all read 244 (R2); comparator noise 0.51 mV at tt
and 0.70 mV at ss_hot against the 0.85 mV injected (R3); each bit within 1e-13 % of 2^k Cu (R4);
switch Ron at most 1.48 kOhm over 0.3..1.5 V at ss, leakage at most 1.23 nA (ss_hot) (R5); sampling
instant 0.77 ns after the clock's falling edge at tt (R6). Strobe to cmp at most 1.78 ns (ss_cold),
bit 7's DAC time constant at most 2.01 ns (ss_cold). CPU time per simulated microsecond, printed by
each bench: 10-12 s for dcl and ripple, 15 s for sndr and agg244 with the aggressor, 3.7 s for settle, 234 s
for power (1274 transistors of logic).

\* The row runs at the slow corners only; its tt figure is from `python3 tools/rundeck.py
benches/settle.spice --corner tt --post "python3 benches/settle_post.py"` in the same clone.

## Commands

    make tran                      # the main job: the whole converter at tt, the logic in d_cosim,
                                   # the aggressor running; prints its 32 codes and 32-point SNDR
    make tran CORNER=ss_cold TEMP=0 VDD=1.62
    make test                      # what CI runs: pytest, the RTL bench, the sign-off

Both set themselves up on a fresh machine: the Python packages (requirements.txt), the cosim
library (`make cosim`) and the build folders. Other targets: `make tables` (gm/ID, switch, driver
and inverter-delay tables from ngspice at tt, ss and ff), `make size` (writes spice/sizes.spice from
them), `make cosim`, `make rtl-test`, `make synth`. To run one bench by hand at one corner:
`python3 tools/rundeck.py benches/dcl.spice --corner ss_hot --post "python3 benches/dcl_post.py"`.

## Tools it needs

ngspice 45 (with XSPICE d_cosim and `ngspice vlnggen`), Verilator, Icarus Verilog, Yosys (with
read_slang), OpenSTA, Python 3 with numpy and pytest, the sky130A kit under PDK_ROOT (sky130_fd_pr,
sky130_fd_sc_hd), and `signoff`, the project's sign-off command: `signoff run
signoff/scarp_telem.toml` judges every row of the specification against the locked limits and
ends with one verdict line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is listed in signoff/pending, the open items that CI prints.

## Layout of the repository

- `spice/`: the blocks, one a file (tgate, cdac, dac_driver, strongarm, sr_latch, clock_buffer,
  decap), the analog top sar_core, the generated size include and the synthesised logic.
- `rtl/`: the SAR logic and its one-vector wrapper for d_cosim. `flow/`: its synthesis.
- `benches/`: plain ngspice decks, one a row or finding, with the specification's test equipment
  (package, aggressor, the system frame) and their post scripts.
- `scarp/`: the measurement code (coherent FFT, code density, best-fit line), tested in `tests/`.
- `signoff/`: the sign-off configuration, the locked limits and the pending list.
- `doc/`: failures.md (each design failure, cause and fix), design-review.md (each review finding
  and what covers it).

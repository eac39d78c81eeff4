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

RESULTS_TABLE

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

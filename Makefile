# ----------------------------------------------------------------------------------------------
# Makefile: scarp-telem's builds, benches and sign-off
# ----------------------------------------------------------------------------------------------
# CI runs `make fft N=256`, then `make test` (.ci/run).

PYTHON  ?= python3
CORNER  ?= tt
N       ?= 4096
TEMP    ?=
VDD     ?=
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
export FLOW_HOME ?= /opt/orfs/flow
export TMPDIR := /tmp

SETUP := build/.setup

.PHONY: all setup tables size tran fft array layout pex crossings rsource test pytest signoff signoff-blocks signoff-converter clean
all: tran

# ---- setup and sizing ------------------------------------------------------------------------
# Python packages, once (the interpreter is the one on PATH, as the benches' post scripts use).
$(SETUP): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@
setup: $(SETUP)

# sizing tables (ngspice) and the size include (Python); the drivers are sized on the array's
# extracted plates
tables: $(SETUP)
	$(PYTHON) tools/tables.py

size: tables pex
	$(PYTHON) tools/size.py

include mk/logic.mk

# ---- the main job ---------------------------------------------------------------------------
# tran: the sndr bench through `signoff sim`, its codes, SNDR and missed rows. CORNER takes a
# process (ss and ff run their cold corner) or a corner name; TEMP and VDD move it, and the
# logic's rail follows VDD in the decks. signoff exits 1 on a missed row, plate_range among them,
# so its output goes to TRAN_DIR.log and tools/tran_report.py prints the misses and fails only
# when the run wrote no codes.
TRAN_CORNER = $(or $(filter-out tt ss ff,$(CORNER)),$(if $(filter ss ff,$(CORNER)),$(CORNER)_cold,tt))
TRAN_DIR    = build/run/tran-$(CORNER)$(if $(TEMP),-$(TEMP)C)$(if $(VDD),-$(VDD)V)
tran: $(SETUP) cosim array layout
	rm -rf $(TRAN_DIR)
	mkdir -p $(dir $(TRAN_DIR))
	signoff sim signoff/scarp_telem.toml sndr --corner $(TRAN_CORNER) $(if $(TEMP),--at temp=$(TEMP)) \
	  $(if $(VDD),--at vdd=$(VDD)) -j 1 --out $(TRAN_DIR) 2>&1 | tee $(TRAN_DIR).log
	@$(PYTHON) tools/tran_report.py $(TRAN_DIR) $(TRAN_DIR).log

# ---- the real-number model ------------------------------------------------------------------
# fft: the model bench at one corner, nominal, with N points in its sndr and spur records; the
# spur record's spectrum goes to build/fft/CORNER/spectrum.png.
FFT_DIR = build/fft/$(CORNER)
fft: $(SETUP) cosim array layout
	rm -rf $(FFT_DIR)
	mkdir -p $(dir $(FFT_DIR))
	MODEL_FFT_N=$(N) signoff sim signoff/scarp_telem.toml model --corner $(TRAN_CORNER) --samples 0 -j 1 \
	  --out $(FFT_DIR) > $(FFT_DIR).log 2>&1 || { tail -n 20 $(FFT_DIR).log; exit 1; }
	$(PYTHON) model/fft.py $(FFT_DIR)/spec/model/$(TRAN_CORNER) --png $(FFT_DIR)/spectrum.png

# ---- the drawn CDAC ----------------------------------------------------------------------------
CDAC_GDS := build/layout/cdac.gds
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# GDS and Magic's full-rule DRC
array: $(SETUP)
	$(PYTHON) layout/cdac.py --out $(CDAC_GDS)
	LAYOUT_GDS=$(CDAC_GDS) LAYOUT_CELL=cdac $(MAGIC) layout/drc.tcl > build/layout/drc.log 2>&1; status=$$?; \
	  grep '^drc' build/layout/drc.log; exit $$status

# ---- the drawn blocks around the array ----------------------------------------------------------
# Each block's script places the kit's devices from Magic's generator with their schematic sizes
# and writes build/layout/BLOCK.gds; Magic's full-rule DRC then runs on each.
BLOCKS := tgate strongarm sr_latch clock_buffer dac_driver

layout: $(BLOCKS:%=build/layout/%.drc) $(BLOCKS:%=build/extracted/%.merged.spice)

# the GDS are kept: the sign-off reads them
.SECONDARY: $(BLOCKS:%=build/layout/%.gds)

# tgate: gdstk wires round the generator's devices (layout/kit.py)
build/layout/tgate.gds: layout/tgate.py layout/kit.py spice/tgate.spice spice/sizes.spice | $(SETUP)
	$(PYTHON) layout/tgate.py --out $@

# Magic exits 0 after an error in a script, so the old GDS goes first and the log is read.
build/layout/%.gds: layout/%.tcl layout/netlist.tcl spice/%.spice spice/sizes.spice
	mkdir -p build/layout
	rm -f $@
	LAYOUT_OUT=$@ $(MAGIC) layout/$*.tcl > build/layout/$*.log 2>&1 || { tail -n 20 build/layout/$*.log; exit 1; }
	! grep -q '^Error parsing' build/layout/$*.log || { tail -n 20 build/layout/$*.log; rm -f $@; exit 1; }
	test -s $@

build/layout/%.drc: build/layout/%.gds layout/drc.tcl
	LAYOUT_GDS=$< LAYOUT_CELL=$* $(MAGIC) layout/drc.tcl > $@.log 2>&1; status=$$?; \
	  sed 's/^/$*: /' $@.log | grep ': drc'; [ $$status -eq 0 ] && mv $@.log $@

# Each block's capacitance-only extraction (netgen's match first), its unit fingers merged for
# the system benches (layout/merge_parallel.py)
build/extracted/%.merged.spice: build/layout/%.gds layout/merge_parallel.py signoff/%.toml
	signoff extract signoff/$*.toml $* > build/layout/$*.extract.log 2>&1 || { tail -n 20 build/layout/$*.extract.log; exit 1; }
	$(PYTHON) layout/merge_parallel.py build/extracted/$*.spice $@

# LVS against spice/cdac.spice, extraction, C_T and bit weights at tt
pex: array
	signoff extract signoff/cdac.toml cdac
	signoff sim signoff/cdac.toml cdac_ct --corner tt -j 1 --out build/pex

# ---- outside CI -------------------------------------------------------------------------------
# block benches at the crossed corners: doc/crossings.md
crossings: $(SETUP) cosim array layout
	$(PYTHON) tools/crossings.py $(if $(JOBS),--jobs $(JOBS))

# largest source resistance at the slow corners: doc/rsource.md
rsource: $(SETUP) array layout
	$(PYTHON) tools/rsource.py

# ---- tests and sign-off ----------------------------------------------------------------------
pytest: $(SETUP) pex layout
	$(PYTHON) -m pytest -q tests

# The drawn array alone; then the drawn blocks alone, one after the other on one core (the
# strongarm's S-curve takes about 7 CPU-minutes), beside the converter's run on the others. Each
# run's lines are printed together when it ends. The runs get no MAKEFLAGS: this make's job
# server would reach the stock OpenROAD flow, which must run its own steps in order.
NO_MAKEFLAGS := env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL
signoff: $(SETUP) cosim array layout
	signoff run signoff/cdac.toml
	$(MAKE) --no-print-directory --output-sync=target -j 2 signoff-blocks signoff-converter

signoff-blocks:
	for block in $(BLOCKS); do $(NO_MAKEFLAGS) signoff run signoff/$$block.toml || exit 1; done

signoff-converter:
	$(NO_MAKEFLAGS) signoff run signoff/scarp_telem.toml

test: pytest rtl-test signoff

clean:
	rm -rf build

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

.PHONY: all setup tables size tran fft array pex crossings rsource test pytest signoff clean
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
tran: $(SETUP) cosim array
	rm -rf $(TRAN_DIR)
	mkdir -p $(dir $(TRAN_DIR))
	signoff sim signoff/scarp_telem.toml sndr --corner $(TRAN_CORNER) $(if $(TEMP),--at temp=$(TEMP)) \
	  $(if $(VDD),--at vdd=$(VDD)) -j 1 --out $(TRAN_DIR) 2>&1 | tee $(TRAN_DIR).log
	@$(PYTHON) tools/tran_report.py $(TRAN_DIR) $(TRAN_DIR).log

# ---- the real-number model ------------------------------------------------------------------
# fft: the model bench at one corner, nominal, with N points in its sndr and spur records; the
# spur record's spectrum goes to build/fft/CORNER/spectrum.png.
FFT_DIR = build/fft/$(CORNER)
fft: $(SETUP) cosim array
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
	CDAC_GDS=$(CDAC_GDS) $(MAGIC) layout/drc.tcl > build/layout/drc.log 2>&1; status=$$?; \
	  grep '^drc' build/layout/drc.log; exit $$status

# LVS against spice/cdac.spice, extraction, C_T and bit weights at tt
pex: array
	signoff extract signoff/cdac.toml cdac
	signoff sim signoff/cdac.toml cdac_ct --corner tt -j 1 --out build/pex

# ---- outside CI -------------------------------------------------------------------------------
# block benches at the crossed corners: doc/crossings.md
crossings: $(SETUP) cosim array
	$(PYTHON) tools/crossings.py $(if $(JOBS),--jobs $(JOBS))

# largest source resistance at the slow corners: doc/rsource.md
rsource: $(SETUP) array
	$(PYTHON) tools/rsource.py

# ---- tests and sign-off ----------------------------------------------------------------------
pytest: $(SETUP) pex
	$(PYTHON) -m pytest -q tests

signoff: $(SETUP) cosim array
	signoff run signoff/cdac.toml
	signoff run signoff/scarp_telem.toml

test: pytest rtl-test signoff

clean:
	rm -rf build

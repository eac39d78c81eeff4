# scarp-telem: differential 8-bit 2 MS/s SAR ADC on SKY130.
#   make tran [CORNER=tt TEMP= VDD=]  the whole converter, logic in d_cosim: its codes and 32-point SNDR
#   make test                         what CI runs: pytest, the RTL bench, the sign-off
#   make tables; make size            sizing tables (ngspice) and the size include (Python)
#   make cosim                        the SAR logic as a d_cosim library (Verilator through vlnggen)
#   make array; make pex              the drawn CDAC: GDS and DRC; LVS, extraction and its C_T
#   make fft [N=4096 CORNER=tt]       the real-number model in Icarus: SNDR, SFDR, ENOB, ripple spur, PNG
#   make crossings; make rsource      outside CI: the crossed corners, the largest source resistance

PYTHON  ?= python3
CORNER  ?= tt
N       ?= 4096
TEMP    ?=
VDD     ?=
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
export TMPDIR := /tmp

SETUP := build/.setup

.PHONY: all setup tables size tran fft array pex crossings rsource test pytest signoff clean
all: tran

# Python packages, once (the interpreter is the one on PATH, as the benches' post scripts use).
$(SETUP): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@
setup: $(SETUP)

tables: $(SETUP)
	$(PYTHON) tools/tables.py

size: tables
	$(PYTHON) tools/size.py

include mk/logic.mk

# ---- the main job ---------------------------------------------------------------------------
# The sndr bench (whole converter, logic in d_cosim, aggressor running) through `signoff sim`: its 32
# codes, SNDR and sampling delay. CORNER takes a process (tt, ss, ff: ss and ff run their cold
# corner) or a corner name; TEMP and VDD move it, and the logic's rail follows VDD in the decks.
TRAN_CORNER = $(or $(filter-out tt ss ff,$(CORNER)),$(if $(filter ss ff,$(CORNER)),$(CORNER)_cold,tt))
TRAN_DIR    = build/run/tran-$(CORNER)$(if $(TEMP),-$(TEMP)C)$(if $(VDD),-$(VDD)V)
tran: $(SETUP) cosim array
	signoff sim signoff/scarp_telem.toml sndr --corner $(TRAN_CORNER) $(if $(TEMP),--at temp=$(TEMP)) \
	  $(if $(VDD),--at vdd=$(VDD)) -j 1 --out $(TRAN_DIR)
	@grep -h '^# codes' $(TRAN_DIR)/spec/sndr/*/post.log

# ---- the real-number model ------------------------------------------------------------------
# fft: the model bench at one corner, nominal (its block simulations through `signoff sim`, then the
# model in Icarus), with N points in its sndr and spur records; prints their figures and writes the
# spur record's spectrum, build/fft/CORNER/spectrum.png.
FFT_DIR = build/fft/$(CORNER)
fft: $(SETUP) cosim array
	MODEL_FFT_N=$(N) signoff sim signoff/scarp_telem.toml model --corner $(TRAN_CORNER) --samples 0 -j 1 \
	  --out $(FFT_DIR) > $(FFT_DIR).log 2>&1 || { tail -n 20 $(FFT_DIR).log; exit 1; }
	$(PYTHON) model/fft.py $(FFT_DIR)/spec/model/$(TRAN_CORNER) --png $(FFT_DIR)/spectrum.png

# ---- the drawn CDAC ----------------------------------------------------------------------------
# array: its GDS and Magic's full-rule DRC. pex: the match of the layout with spice/cdac.spice, the
# capacitance-only extraction build/extracted/cdac.spice, and its top-plate parasitic and bit
# weights at tt.
CDAC_GDS := build/layout/cdac.gds
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

array: $(SETUP)
	$(PYTHON) layout/cdac.py --out $(CDAC_GDS)
	CDAC_GDS=$(CDAC_GDS) $(MAGIC) layout/drc.tcl > build/layout/drc.log 2>&1; status=$$?; \
	  grep '^drc' build/layout/drc.log; exit $$status

pex: array
	signoff extract signoff/cdac.toml cdac
	signoff sim signoff/cdac.toml cdac_ct --corner tt -j 1 --out build/pex

# ---- outside CI -------------------------------------------------------------------------------
# crossings: the blocks' short benches at the crossed corners of signoff/crossings.toml; writes
# doc/crossings.md.
crossings: $(SETUP) cosim array
	$(PYTHON) tools/crossings.py

# rsource: the largest source resistance that tracks a full-scale step to 0.25 LSB, at the slow
# corners; writes doc/rsource.md.
rsource: $(SETUP) array
	$(PYTHON) tools/rsource.py

pytest: $(SETUP) pex
	$(PYTHON) -m pytest -q tests

signoff: $(SETUP) cosim array
	signoff run signoff/cdac.toml
	signoff run signoff/scarp_telem.toml

test: pytest rtl-test signoff

clean:
	rm -rf build

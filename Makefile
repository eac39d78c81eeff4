# scarp-telem: differential 8-bit 2 MS/s SAR ADC on SKY130.
#   make tran [CORNER=tt TEMP= VDD=]  the whole converter, logic in d_cosim: its codes and 32-point SNDR
#   make test                         what CI runs: pytest, the RTL bench, the sign-off
#   make tables; make size            sizing tables (ngspice) and the size include (Python)
#   make cosim                        the SAR logic as a d_cosim library (Verilator through vlnggen)

PYTHON  ?= python3
CORNER  ?= tt
TEMP    ?=
VDD     ?=
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
export TMPDIR := /tmp

SETUP := build/.setup

.PHONY: all setup tables size tran test pytest signoff clean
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
tran: $(SETUP) cosim
	signoff sim signoff/scarp_telem.toml sndr --corner $(TRAN_CORNER) $(if $(TEMP),--at temp=$(TEMP)) \
	  $(if $(VDD),--at vdd=$(VDD)) -j 1 --out build/run/tran-$(CORNER)$(if $(TEMP),-$(TEMP)C)$(if $(VDD),-$(VDD)V)

pytest: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: $(SETUP) cosim
	signoff run signoff/scarp_telem.toml

test: pytest rtl-test signoff

clean:
	rm -rf build

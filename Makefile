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

# The main job: the sndr bench (the whole converter, the logic in d_cosim, the aggressor running) at
# one corner, by hand; it prints the 32 codes, the 32-point SNDR and the sampling delay.
tran: $(SETUP) cosim
	$(PYTHON) tools/rundeck.py benches/sndr.spice --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) $(if $(VDD),--vdd $(VDD)) \
	  --dir build/run/tran-$(CORNER) --post "$(PYTHON) benches/sndr_post.py"

pytest: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: $(SETUP) cosim
	signoff run signoff/scarp_telem.toml

test: pytest rtl-test signoff

clean:
	rm -rf build

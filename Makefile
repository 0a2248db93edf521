# Roamac: build, run and check.
#   make            build the SAR logic for ngspice's d_cosim (Verilator, from source)
#   make column     the whole column at typical: write, calibrate, 17 conversions; prints the codes
#   make check      the tests and `signoff run` on every configuration in signoff/
#   make bench B=NAME C=CORNER    one bench at one corner (signoff sim)
#   make stimuli    rewrite the generated bench stimuli (benches/inc/)
#   make size       the TTC tool's tables for the switches (docs/design-notes.md keeps them)

PYTHON   ?= python3
BUILD    := build
SAR_SO   := $(BUILD)/sar/roamac_sar_cosim.so
RTL      := rtl/roamac_sar.sv rtl/roamac_sar_cosim.v
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
B ?= column
C ?= tt

.PHONY: all column check test signoff bench stimuli size deps clean

all: $(SAR_SO)

# vlnggen writes NAME.so and NAME_obj_dir/ in the current folder, so it runs in build/sar.
$(SAR_SO): $(RTL)
	rm -rf $(BUILD)/sar && mkdir -p $(BUILD)/sar
	cd $(BUILD)/sar && ngspice vlnggen -- --top-module roamac_sar_cosim -Wall \
	    $(abspath rtl/roamac_sar.sv) $(abspath rtl/roamac_sar_cosim.v) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	test -f $(SAR_SO) || { cat $(BUILD)/sar/vlnggen.log; echo "no $(SAR_SO)"; exit 1; }

column: $(SAR_SO)
	signoff sim -j 1 signoff/roamac.toml column --corner tt --samples 0

bench: $(SAR_SO)
	signoff sim -j 1 signoff/roamac.toml $(B) --corner $(C) --samples 0

deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

signoff: $(SAR_SO)
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

check: test signoff

stimuli:
	$(PYTHON) benches/gen_stimuli.py

size:
	$(PYTHON) sizing/size_switches.py

clean:
	rm -rf $(BUILD)

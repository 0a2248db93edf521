# Roamac: build, run and check.
#   make            build the SAR logic for ngspice's d_cosim (Verilator, from source)
#   make column     the whole column at typical: write, calibrate, 17 conversions; prints the codes
#   make check      the tests, the array's GDS and rule margins, and `signoff run` on every
#                   configuration in signoff/
#   make gds        draw the array and the comparator (build/gds/)
#   make rules      LU.b and wide-metal margins of the drawn blocks
#   make bench B=NAME C=CORNER    one bench at one corner (signoff sim)
#   make stimuli    rewrite the generated bench stimuli (benches/inc/)
#   make size       the TTC tool's tables for the switches (doc/design-notes.md keeps them)
#   make crossings  each block's short bench at every crossing (outside CI; J=N cores, default all)
#   make logic      the SAR's Icarus benches, reset test and Verilator lint
#   make flow       the SAR through the stock OpenROAD flow (build/flow): slack and violations
#   make missed-detection   the correlator's missed-detection and false-alarm rates from the
#                   model bench's figures at corner C (default tt; run that bench first)
#   make datasheet  the datasheet's plots and results table, from the last `make check`

PYTHON   ?= python3
BUILD    := build
SAR_SO   := $(BUILD)/sar/roamac_sar_cosim.so
RTL      := rtl/roamac_sar.sv rtl/roamac_sar_cosim.v
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
B ?= column
C ?= tt

.PHONY: all column check test signoff bench stimuli size deps clean gds rules \
        missed-detection datasheet logic flow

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

signoff: $(SAR_SO) gds
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

check: test rules signoff

stimuli:
	$(PYTHON) benches/gen_stimuli.py

size:
	$(PYTHON) sizing/size_switches.py

gds: $(BUILD)/gds/array.gds $(BUILD)/gds/comparator.gds

$(BUILD)/gds/array.gds: layout/array.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/array.py

$(BUILD)/gds/comparator.gds: layout/comparator.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/comparator.py

rules: gds
	$(PYTHON) layout/rule_margins.py $(BUILD)/gds/array.gds
	$(PYTHON) layout/rule_margins.py $(BUILD)/gds/comparator.gds

clean:
	rm -rf $(BUILD)

logic:
	$(PYTHON) benches/logic/run.py

flow:
	$(PYTHON) flow/run.py

MODEL_FIGURES := $(BUILD)/signoff/roamac/spec/model/$(C)/command.log

missed-detection:
	$(PYTHON) model/missed_detection.py $(MODEL_FIGURES) --out $(BUILD)/missed-detection/$(C)

datasheet:
	$(PYTHON) doc/figures.py --run $(BUILD)/signoff --missed $(BUILD)/missed-detection/$(C)

# Crossings stay out of signoff/ because CI runs every configuration there; the corner names
# are read from their own configuration.
CROSSINGS := $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' crossings/roamac.toml | paste -sd, -)
J ?= $(shell nproc)

.PHONY: crossings
crossings:
	signoff sim -j $(J) crossings/roamac.toml bitcell rowdrv colsw capdac comparator trim \
	    --corner $(CROSSINGS) --samples 0 --out $(BUILD)/crossings

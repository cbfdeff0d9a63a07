SHELL := /bin/bash
.SHELLFLAGS := -e -o pipefail -c
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := pdh_opamp pdh_trimdac pdh_inswitch pdh_rstsw pdh_vrst pdh_buffer pdh_comp pdh_lsup pdh_lsdn pdh_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)

need = @command -v $(1) >/dev/null || { echo "make: $(1) is needed and was not found on PATH" >&2; exit 2; }

.PHONY: all netlists demo test unit signoff clean tools flow logic-bench model-parameters model-linearity model-calibration datasheet-plots schematic-compare
all: netlists logic layout merged

include rtl/logic.mk
include layout/layout.mk

# The pedestal bench's own build of the logic: pdh_cal inside a wrapper that steps the trim code
# after CAL (benches/pdh_cal_check.sv). The product's logic is not changed.
logic: $(LOGIC_DIR)/pdh_cal_check.vvp
$(LOGIC_DIR)/pdh_cal_check.vvp: benches/pdh_cal_check.sv rtl/pdh_cal.sv
	@mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -s pdh_cal_check -o $@ benches/pdh_cal_check.sv rtl/pdh_cal.sv

# The logic's own runs: the stock OpenROAD flow into build/flow, the Icarus benches into build/logic_bench
flow:
	bash flow/run_flow.sh

logic-bench:
	bash benches/logic_bench.sh

tools:
	$(call need,xschem)
	$(call need,ngspice)
	$(call need,yosys)
	$(call need,iverilog)
	$(call need,magic)
	$(call need,netgen)
	$(call need,klayout)
	$(call need,signoff)
	@test -f $(XSCHEMRC) || { echo "make: the kit's xschemrc is missing: $(XSCHEMRC)" >&2; exit 2; }

netlists: $(NETLISTS)

# xschem writes the leaf cell as a .subckt; HOME may be empty in CI, so xschem's own folder is made first.
build/xschem/%.spice: xschem/%.sch xschem/%.sym | tools
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/xschem -N $*.spice $(CURDIR)/xschem/$*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "make: xschem wrote no .subckt $* in $@" >&2; rm -f $@; exit 1; }

# Outside CI: netgen compares each leaf cell's netlist with the same cell at REFERENCE, whose netlists
# its own Makefile builds in build/schematic_compare/reference (doc/schematics.md).
REFERENCE ?= 509a757
schematic-compare: netlists
	$(PYTHON) tools/schematic_compare.py --reference $(REFERENCE) $(CELLS)

# The main job: the whole circuit at typical calibrates and captures a 0.5 V pulse.
demo: all
	signoff sim signoff/pdh.toml capture --corner tt | tee build/demo.log
	$(PYTHON) tools/plot_capture.py build/signoff/pdh.sim.capture/spec/capture/tt/capture.dat build/demo_capture.png
	@echo "make demo: figures above; picture in build/demo_capture.png"

# The project's own tests (its measurements), then the sign-off on every configuration in signoff/.
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending

# THE MODEL'S LONG RECORDS
# The model bench at each corner gives the parameters; one corner a run, because each signoff sim
# empties the bench's folder. The results are written into doc/ with the command and date.
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_PARAMETERS := $(MODEL_CORNERS:%=build/model/parameters_%.txt)

model-parameters: all
	@mkdir -p build/model
	@for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/pdh.toml model --corner $$corner || exit 1; \
	  cp build/signoff/pdh.sim.model/spec/model/$$corner/model_parameters.txt build/model/parameters_$$corner.txt; done

model-linearity: model-parameters
	$(PYTHON) model/sweep.py linearity --count 100 --output doc/model_linearity.md \
	  --parameters $(foreach c,$(MODEL_CORNERS),$(c)=build/model/parameters_$(c).txt)

model-calibration: model-parameters
	$(PYTHON) model/sweep.py calibration --draws 1000 --seed 1 --output doc/model_calibration.md \
	  --parameters $(foreach c,$(MODEL_CORNERS),$(c)=build/model/parameters_$(c).txt)

# The datasheet's curves from the last `signoff run signoff/pdh.toml` (build/signoff/pdh) and the
# model's sweeps; the capture and layout pictures have their own scripts.
datasheet-plots: model-linearity model-calibration
	$(PYTHON) tools/plot_datasheet.py build/signoff/pdh build/model doc/plots

clean:
	rm -rf build

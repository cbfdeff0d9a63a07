# Drawn core: Magic draws pdh_core from layout/pdh_core.tcl; the LVS netlist is derived from the
# schematic netlists with their estimated wire loads taken out, because the drawing replaces them.
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_CELLS := pdh_opamp pdh_trimdac pdh_inswitch

.PHONY: layout
layout: build/layout/pdh_core.gds build/layout/pdh_core_lvs.spice

build/layout/pdh_core.gds: layout/pdh_core.tcl
	@command -v magic >/dev/null || { echo "make: magic is needed and was not found on PATH" >&2; exit 2; }
	@rm -rf build/layout/cells && mkdir -p build/layout/cells
	OUT_DIR=build/layout/cells magic -dnull -noconsole -rcfile $(MAGICRC) layout/pdh_core.tcl < /dev/null > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log >&2; exit 1; }
	@grep -q '^pdh_core: ' build/layout/magic.log || { tail -20 build/layout/magic.log >&2; exit 1; }
	cp build/layout/cells/pdh_core.gds $@

build/layout/pdh_core_lvs.spice: spice/pdh_core.spice $(CORE_CELLS:%=build/xschem/%.spice)
	@mkdir -p build/layout
	cat $^ | grep -v -i '^c' > $@

# The extraction with parallel transistors merged, for the whole-circuit runs on the drawn core
# (the pdh_core cell of signoff/pdh.toml). Kept out of the layout target, which the layout fault of pdh_core.toml rebuilds.
.PHONY: merged
merged: build/layout/pdh_core_merged.spice

build/layout/pdh_core_merged.spice: build/layout/pdh_core.gds build/layout/pdh_core_lvs.spice layout/merge_devices.py layout/coupling.py
	signoff extract signoff/pdh_core.toml pdh_core
	python3 layout/merge_devices.py build/extracted/pdh_core.spice $@

# The logic: rtl/pdh_cal.sv synthesised onto sky130_fd_sc_hd (rtl/synth.tcl), then converted into the
# kit-cell SPICE subcircuit that pdh_top includes. Included by the top Makefile; run from its folder.
LOGIC_DIR    := build/logic
LOGIC_PORTS  := vddd vssd clk rst_n cal_cmp ready_raw hold_rst trim6 trim5 trim4 trim3 trim2 trim1 trim0 \
                trim_half cal preset rst wk frz ready cal_done cal_err
LOGIC_KIT    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC_LIB    := $(LOGIC_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_SPICE  := $(LOGIC_KIT)/spice/sky130_fd_sc_hd.spice

.PHONY: logic
logic: $(LOGIC_DIR)/pdh_cal.spice

$(LOGIC_DIR)/pdh_cal.v: rtl/pdh_cal.sv rtl/synth.tcl
	@command -v yosys >/dev/null || { echo "make: yosys is needed for the logic and was not found on PATH" >&2; exit 2; }
	@test -f $(LOGIC_LIB) || { echo "make: the kit's Liberty file is missing: $(LOGIC_LIB)" >&2; exit 2; }
	@mkdir -p $(LOGIC_DIR)
	PDK_ROOT=$(PDK_ROOT) yosys -q -l $(LOGIC_DIR)/yosys.log -c rtl/synth.tcl

$(LOGIC_DIR)/pdh_cal.spice: $(LOGIC_DIR)/pdh_cal.v tools/netlist_to_spice.py
	@test -f $(LOGIC_SPICE) || { echo "make: the kit's cell SPICE file is missing: $(LOGIC_SPICE)" >&2; exit 2; }
	$(PYTHON) tools/netlist_to_spice.py $< $@ --ports "$(LOGIC_PORTS)" \
	  --kit-spice $(LOGIC_SPICE) --liberty $(LOGIC_LIB)

# The RTL compiled for Icarus, which ngspice's d_cosim runs inside the whole-circuit benches
# (spice/pdh_cal_cosim.spice) in place of the kit-cell netlist, whose runs were too slow.
logic: $(LOGIC_DIR)/pdh_cal.vvp
$(LOGIC_DIR)/pdh_cal.vvp: rtl/pdh_cal.sv
	@command -v iverilog >/dev/null || { echo "make: iverilog is needed for the logic's co-simulation and was not found on PATH" >&2; exit 2; }
	@mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $@ rtl/pdh_cal.sv

# Synthesis of rtl/pdh_cal.sv onto sky130_fd_sc_hd at tt 25 C 1.80 V; run as `yosys -c rtl/synth.tcl`
# from the project's top folder (rtl/logic.mk does). Writes build/logic/pdh_cal.v and its statistics.
yosys -import

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set lib $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/logic

# Cells kept out of the mapping: low-power cells with extra supply pins (KAPWR, VPWRIN, SLEEP),
# probes and delay cells. The Liberty file marks none of them dont_use.
set dont_use {}
foreach c {*lpflow* *probe* *dlygate* *dlymetal* *clkdlybuf* *clkinvlp* *sdf* *edf* *macro*} {
    lappend dont_use -dont_use sky130_fd_sc_hd__$c
}

# The kit's cells as black boxes with their pin directions, so that `check` sees the drivers.
read_liberty -lib $lib
read_slang rtl/pdh_cal.sv
hierarchy -check -top pdh_cal
synth -top pdh_cal -flatten
dfflibmap -liberty $lib {*}$dont_use
opt -purge
abc -liberty $lib {*}$dont_use
opt_clean -purge
# Constants to tie cells (conb_1: HI and LO outputs).
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
# An output port that is the same net as another port would need an assign: give it a buffer.
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert -noinit
tee -o $out/pdh_cal.stat stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out/pdh_cal.v

source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl

set results $::env(RESULTS_DIR)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set sta_preset_clear_arcs_enabled 1

# CLOCKS
# Every clock must have a source pin and every register a clock, and every endpoint must be
# constrained. A clock lost in the SDC leaves the registers untimed while the port-to-port paths
# still show a slack, so it must fail here.
set block [ord::get_db_block]

foreach clock [all_clocks] {
  if { [llength [get_property $clock sources]] == 0 } {
    puts stderr "flow: clock [get_name $clock] has no source pin"
    exit 1
  }
}

set clocked {}
foreach register [all_registers -edge_triggered -clock [all_clocks]] {
  lappend clocked [get_full_name $register]
}
if { [llength $clocked] == 0 } {
  puts stderr "flow: no register is clocked"
  exit 1
}
foreach register [all_registers] {
  if { [lsearch -exact $clocked [get_full_name $register]] < 0 } {
    puts stderr "flow: register [get_full_name $register] has no clock"
    exit 1
  }
}
if { ![check_setup -unconstrained_endpoints -no_clock] } {
  puts stderr "flow: the routed design has an unconstrained endpoint or an unclocked register"
  exit 1
}
puts "clocks [llength [all_clocks]], clocked registers [llength $clocked], every endpoint constrained"

# SDF
# One SDF a Liberty corner, for the Icarus bench that sweeps the asynchronous inputs' edges.
foreach corner $::env(CORNERS) {
  write_sdf -corner $corner -divider . $::env(RESULTS_DIR)/6_final_$corner.sdf
}

# SLACK
# A slack of 1e30 means that nothing was timed, and must fail.
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach corner $::env(CORNERS) {
  puts [format "corner %s: setup %.3f ns, hold %.3f ns" $corner \
          [worst_slack -max -corner $corner] [worst_slack -min -corner $corner]]
}
if { abs($setup) > 1e6 || abs($hold) > 1e6 } {
  puts stderr "flow: no timed path in the routed design"
  exit 1
}

# VIOLATIONS
# Markers that detailed routing left in the database, nets with no wire, antenna violations, and
# KLayout's DRC of the GDS.
# A database with no DRC category was never routed, and must fail.
set category [$block findMarkerCategory DRC]
if { $category eq "NULL" } {
  puts stderr "flow: the routed design has no DRC markers category"
  exit 1
}
set drc [$category getMarkerCount]

set unrouted 0
set checked 0
foreach net [$block getNets] {
  if { [$net getSigType] ne "SIGNAL" || [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } {
    continue
  }
  incr checked
  if { [$net getWire] eq "NULL" } {
    incr unrouted
  }
}

if { $checked == 0 } {
  puts stderr "flow: the routed design has no signal nets"
  exit 1
}

set antenna [check_antennas]

# KLayout's DRC of the final GDS, one item a violation, in a report that must be complete
set lyrdb $::env(REPORTS_DIR)/6_drc.lyrdb
if { ![file exists $lyrdb] } {
  puts stderr "flow: $lyrdb is missing"
  exit 1
}
set stream [open $lyrdb]
set text [read $stream]
close $stream
if { ![string match "*<top-cell>$::env(DESIGN_NAME)</top-cell>*</report-database>*" $text] } {
  puts stderr "flow: $lyrdb is not a complete DRC report of $::env(DESIGN_NAME)"
  exit 1
}
set klayout [regexp -all {<item>} $text]

puts "drc markers $drc, unrouted nets $unrouted, antenna nets $antenna, KLayout DRC items $klayout"

puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts "violations = [expr {$drc + $unrouted + $antenna + $klayout}]"

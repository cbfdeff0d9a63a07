* capture_kitcells: the capture bench with the logic as the kit-cell netlist of `make logic`
* ngspice keeps the first definition of a subcircuit, so pdh_top takes this pdh_cal in place of the
* co-simulated one.
* The kit's cells carry no parasitics, so none of their nodes holds the default chgtol of 10 fC and
* the step control never looks at them: flip-flops then change state within an accepted step while
* their clock stands still. A chgtol of 0.1 fC brings those nodes into the truncation-error check,
* and trtol = 1 (default 7) keeps the steps at a clock edge short enough that a register's new
* output does not reach another register's D within the step that clocks it.
.option chgtol=1e-16 trtol=1
.include ../build/logic/pdh_cal.spice
.include capture.sp

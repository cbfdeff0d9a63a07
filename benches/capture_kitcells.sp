* capture_kitcells: the capture bench with the logic as the kit-cell netlist of `make logic`
* ngspice keeps the first definition of a subcircuit, so pdh_top takes this pdh_cal in place of the
* co-simulated one.
.include ../build/logic/pdh_cal.spice
.include capture.sp

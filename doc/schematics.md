# Leaf-cell schematics

Each leaf cell in xschem/ is drawn for a reader. Every branch is a stack from VDDA (or VDDD) at the
top to VSSA at the bottom, joined by wires, with the input pair and the mirrors side by side and the
signal running from left to right. Net labels are placed only where one group hands a net to
another, and the reason for each size stands as text beside its device. Units are drawn as
repeated instances (the bias outputs, the buffer's pair and mirror), except where a kit device
carries them with mult and m set together (the trim DAC's sources, the op-amp's keep-alive diode).

The drawings were redone from an earlier form in which every device stood alone on a grid with a
label on each pin. The netlists were not to change, and netgen was used to show that they did not.

## Equivalence with the earlier drawings

`make schematic-compare` writes this tree's netlists (`make netlists`), extracts the commit named by
REFERENCE (509a757 unless given) into build/schematic_compare/reference, builds its netlists there
with that commit's own Makefile, and runs for each cell

    netgen -batch lvs "REFERENCE.spice CELL" "NEW.spice CELL" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl CELL.out

with the reference as circuit 1. A cell passes when netgen's final result is a unique match
without property errors and the two .subckt lines list the ports in the same order, because the
hand-written levels above connect the cells by position. netgen treats the kit's devices as black
boxes and compares their parameters (a changed width is reported as a property error), and it
merges parallel units of equal size before it matches, so a unit drawn twice on the same nets is
the same circuit as one of mult = 2.

The run on the redrawn cells (branch schem, the drawings of commits ec72de6 to 46bb60c) against
509a757 printed:

| cell | verdict | port order | instances | devices (merged) | nets |
|---|---|---|---|---|---|
| pdh_opamp | match | same | 67 / 67 | 62 / 62 | 37 / 37 |
| pdh_trimdac | match | same | 263 / 263 | 28 / 28 | 30 / 30 |
| pdh_inswitch | match | same | 4 / 4 | 4 / 4 | 7 / 7 |
| pdh_rstsw | match | same | 7 / 7 | 3 / 3 | 6 / 6 |
| pdh_vrst | match | same | 9 / 9 | 5 / 5 | 6 / 6 |
| pdh_buffer | match | same | 17 / 17 | 8 / 8 | 10 / 10 |
| pdh_comp | match | same | 11 / 11 | 11 / 11 | 11 / 11 |
| pdh_lsup | match | same | 10 / 10 | 10 / 10 | 9 / 9 |
| pdh_lsdn | match | same | 2 / 2 | 2 / 2 | 4 / 4 |
| pdh_bias | match | same | 27 / 27 | 13 / 13 | 14 / 14 |

Counts are given as reference / new. All ten cells match. The netlists are also equal line for line
once sorted (instance names and parameters included), so the layout's LVS netlist, which is built
from the schematic netlists of pdh_opamp, pdh_trimdac and pdh_inswitch, is not changed. netgen
notes a disconnected pin in two cells, on both sides: vssa of pdh_trimdac and vdda of pdh_bias,
which the cells carry for their symbols but whose devices do not use.

The comparison is not part of CI. It takes about a second.

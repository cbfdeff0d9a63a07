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

## Size changes carried from other branches

Other branches change sizes in the earlier form of the schematics. The changes are carried onto
these drawings by hand, with the size text beside each device, and each carried cell is compared
with the netlist of the commit it came from (`make schematic-compare REFERENCE=COMMIT`), so the
drawing and the source of the change are shown to be the same circuit.

| cell | carried from | change | against that commit |
|---|---|---|---|
| pdh_bias | 25b4da2 (analog) | op-amp and buffer outputs 2 uA, two units each, cascodes W 4 nf 2 | match, 21 / 21 instances, 14 / 14 nets |
| pdh_opamp | 25b4da2 (analog) | MB0 W 4 nf 2, M3a and M3b W 12 L 16 nf 6, MGA and MGB W 6, MPC L 6, MS, Mtp and Mts W 3.4 | match, 67 / 67 instances, 37 / 37 nets |
| pdh_buffer | 25b4da2 (analog, hold) | MB0 W 4, MB1 W 31, Cl 1.5 pF (27 x 27 um MIM) from out to vssa | match, 18 / 18 instances, 10 / 10 nets |
| pdh_bias | 06bedb6 (analog) | comparator output 1 uA, one unit (Mcmp2 removed), cascode W 2 nf 1 | match, 20 / 20 instances, 14 / 14 nets |
| pdh_comp | 06bedb6 (analog) | MB0 W 2 L 8, MB1 W 6 L 8 nf 3, R1 res_high_po_1p41 L 19.5, M1 and M2 W 80 L 20 nf 8, M3 and M4 W 8 L 20, M6 W 2 L 8 | match, 11 / 11 instances, 11 / 11 nets |
| pdh_opamp | 06bedb6 (analog) | MT nf 10, MB1 W 4 nf 2, MN0 W 2, MGM and MGL W 8 nf 4, MS, Mtp and Mts W 4 nf 2 | match, 67 / 67 instances, 37 / 37 nets |

After the merge of both, `python3 tools/schematic_compare.py --reference 06bedb6 pdh_bias pdh_comp
pdh_opamp pdh_buffer` gives a match for each of the four cells (pdh_buffer 18 / 18 instances,
10 / 10 nets, unchanged since 25b4da2), and each netlist equals that of 06bedb6 line for line once
sorted. Before that, `make schematic-compare REFERENCE=25b4da2` matched all ten cells, and each
carried netlist was also equal to its source line for line once sorted. Against 509a757 the three carried cells no longer
match, as intended (pdh_opamp with property errors only, pdh_bias and pdh_buffer with other unit
and device counts), and the other seven still do.

The current figures in the op-amp's size text are restated from the operating-point table in the
blocks document (commit 823263f).

## Size changes made on the drawings

Since the merge, sizes are changed on the drawings themselves, and each change is compared with
the drawings as merged (1d2a554), so that netgen shows the change and nothing else.

| cell | commit | change | `make schematic-compare REFERENCE=1d2a554` |
|---|---|---|---|
| pdh_opamp | 823263f | MT W 14 nf 7 (tail 7 uA, from W 20 nf 10) | unique match with one property error, MT's W (20 against 14); 67 / 67 instances, 37 / 37 nets |

The other nine cells match 1d2a554 in the same run.

pdh_buffer was changed after the carry: MB1 went from W 31 to W 48 (tail 15.5 to 22 uA) in commit
b5dbcd7, for the ADC's switched capacitor and the main loop's margin (design failures, F131 and
F132). It no longer matches 25b4da2 in MB1's width; its size text was rewritten with it.

Two cells were changed on their drawings after both branches were merged (ee1665c), and
`python3 tools/schematic_compare.py --reference ee1665c pdh_comp pdh_buffer` shows each change and
nothing else:

| cell | commit | change | against ee1665c |
|---|---|---|---|
| pdh_comp | 9563452 | the wells of M1 and M2 from the tail (M2) and M1's source to vdda; R1 L 15.7 (from 19.5) | no match, as intended: the bulk nets differ; 11 / 11 instances, 11 / 11 devices, 11 / 11 nets, ports in the same order |
| pdh_buffer | e647db8 | R3, R4a to R4d L 22 (from 35) | property errors only (the five resistors' L); 18 / 18 instances, 10 / 10 nets |

The other eight cells were not changed.

pdh_comp was changed again for the full-scale sample (design failures, F133): the clamp MC, C1 on
the tail, M5 W 4 L 1, the mirror as two W 8 L 20 units in series a side (M3a, M3b, M4a, M4b) and R1
L 14.8 (08ea73f, e139f3a). Against 426a9bf netgen reports no match, as intended: 11 against 15
devices, 11 against 13 nets, the ports in the same order. `tools/schematic_compare.py` stops on that
report, because its parser does not take netgen's summary line for a device class whose count
differs, so netgen was run by hand on the reference's netlist, which the tool had built, and the new
one, with the command above. The new netlist was compared by netgen with the netlist that the
whole-circuit runs of F133 simulated: a unique match.

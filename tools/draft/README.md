# Drafting scripts of the first-cut leaf cells

The xschem leaf cells of the first cut (issue 2) were laid out as text by these scripts, one a cell,
and by tools/sch_draft.py (op-amp and trim DAC) from a device list. They are kept as the record of
how each .sch was first written; the schematics in xschem/ are the sources from then on and are
edited by hand. Running a script again overwrites its cell. schlib.py and xsgen.py are the two
small libraries they share (a device with a label on each pin, a symbol with its pins in order).

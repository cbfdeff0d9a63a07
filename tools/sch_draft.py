#!/usr/bin/env python3
"""Draft an xschem leaf cell (NAME.sch and NAME.sym) from a flat device list.

Used once to lay out a first cut; the schematic is kept by hand afterwards, and is the source that
`make netlists` turns into SPICE. Input: one .subckt NAME PORTS ... .ends block whose device lines are

    XM1 d g s b sky130_fd_pr__pfet_g5v0d10v5 W=80 L=2 nf=8 ; reason for the size
    XC1 a b sky130_fd_pr__cap_mim_m3_1 W=28 L=28 ; reason
    XR1 p m b sky130_fd_pr__res_high_po_0p35 L=20 ; reason

Each device is placed on a grid with a net label on every pin and its reason as a text beside it;
ports become ipin/iopin symbols. Port directions: `* in: a b c` lines inside the block.
Usage: sch_draft.py LIST.spice OUTDIR
"""
import re
import sys
from pathlib import Path

PINS = {  # pin offsets of the kit symbols, in the order of their pin lists
    "nfet": [(20, -30), (-20, 0), (20, 30), (20, 0)],  # D G S B
    "pfet": [(20, 30), (-20, 0), (20, -30), (20, 0)],  # D G S B
    "cap_mim": [(0, -30), (0, 30)],                    # c0 c1
    "res": [(0, -30), (0, 30), (-20, 0)],              # P M B
}


def kind(model):
    for key in ("nfet", "pfet", "cap_mim", "res"):
        if key in model:
            return key
    raise SystemExit(f"sch_draft: no symbol known for {model}")


def parse(text):
    match = re.search(r"(?ms)^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise SystemExit("sch_draft: no .subckt block")
    name, ports, body = match[1], match[2].split(), match[3]
    inputs, devices = set(), []
    for line in body.split("\n"):
        line = line.strip()
        if line.lower().startswith("* in:"):
            inputs |= set(line[5:].split())
        if not line or line.startswith("*"):
            continue
        spice, _, why = line.partition(";")
        words = spice.split()
        model_at = next(i for i, w in enumerate(words) if w.startswith("sky130_fd_pr__"))
        params = dict(w.split("=", 1) for w in words[model_at + 1:])
        devices.append((words[0][1:], words[1:model_at], words[model_at][len("sky130_fd_pr__"):], params, why.strip()))
    return name, ports, inputs, devices


def draft(path, outdir):
    name, ports, inputs, devices = parse(Path(path).read_text())
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{name}: drafted from a device list by tools/sch_draft.py, kept by hand since}} 0 -260 0 0 0.4 0.4 {{}}"]
    for n, port in enumerate(ports):
        symbol = "ipin.sym" if port in inputs else "iopin.sym"
        lines.append(f"C {{{symbol}}} -300 {n * 20 - 200} 0 0 {{name=p{n} lab={port}}}")
    label = 0
    for n, (ref, nets, model, params, why) in enumerate(devices):
        x, y = (n % 4) * 600, (n // 4) * 200
        k = kind(model)
        if k in ("nfet", "pfet"):
            attrs = f"name={ref} W={params['W']} L={params['L']} nf={params.get('nf', 1)} mult=1 model={model} spiceprefix=X"
        elif k == "cap_mim":
            attrs = f"name={ref} model={model} W={params['W']} L={params['L']} MF=1 spiceprefix=X"
        else:
            attrs = f"name={ref} W={params.get('W', '0.35')} L={params['L']} model={model} spiceprefix=X mult=1"
        symbol = f"sky130_fd_pr/{model}.sym"
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attrs}}}")
        for (dx, dy), net in zip(PINS[k], nets):
            flip = 1 if dx >= 0 and k in ("nfet", "pfet") and dx != 0 else 0
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} sig_type=std_logic lab={net}}}")
            label += 1
        if why:
            lines.append(f"T {{{why}}} {x + 60} {y - 40} 0 0 0.2 0.2 {{}}")
    Path(outdir, f"{name}.sch").write_text("\n".join(lines) + "\n")
    sym = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}"]
    height = 20 * len(ports) + 20
    sym.append(f"B 4 -60 -20 60 {height - 20} {{}}")
    for n, port in enumerate(ports):
        y = n * 20
        direction = "in" if port in inputs else "inout"
        sym.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={port} dir={direction}}}")
        sym.append(f"L 4 -80 {y} -60 {y} {{}}")
        sym.append(f"T {{{port}}} -55 {y - 6} 0 0 0.15 0.15 {{}}")
    sym += ["T {@symname} -55 -40 0 0 0.2 0.2 {}", f"T {{@name}} -55 {height - 15} 0 0 0.2 0.2 {{}}"]
    Path(outdir, f"{name}.sym").write_text("\n".join(sym) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    draft(sys.argv[1], sys.argv[2])

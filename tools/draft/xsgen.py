#!/usr/bin/env python3
"""Tiny writer of hand-style xschem leaf schematics: devices + lab_pin labels at pin coordinates."""
HDR = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PIN = {"pfet": {"G": (-20, 0), "S": (20, -30), "D": (20, 30), "B": (20, 0)},
       "nfet": {"G": (-20, 0), "D": (20, -30), "S": (20, 30), "B": (20, 0)},
       "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
       "cap": {"c0": (0, -30), "c1": (0, 30)}}
SYM = {"pfet": "sky130_fd_pr/pfet_g5v0d10v5.sym", "nfet": "sky130_fd_pr/nfet_g5v0d10v5.sym",
       "res": "sky130_fd_pr/res_high_po_0p35.sym", "cap": "sky130_fd_pr/cap_mim_m3_1.sym"}

class Sch:
    def __init__(self, title):
        self.lines = [f"T {{{title}}} -400 -560 0 0 0.4 0.4 {{}}"]
        self.n = 0
    def lab(self, x, y, net, left):
        self.n += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {0 if left else 1} {{name=l{self.n} lab={net}}}")
    def dev(self, kind, x, y, attrs, nets, note):
        self.lines.append(f"C {{{SYM[kind]}}} {x} {y} 0 0 {{{attrs}}}")
        for pin, net in nets.items():
            dx, dy = PIN[kind][pin]
            self.lab(x + dx, y + dy, net, left=(dx < 0 or (dx == 0 and pin in ("B",))))
        self.lines.append(f"T {{{note}}} {x + 40} {y + 36} 0 0 0.18 0.18 {{}}")
    def mos(self, kind, name, x, y, W, L, nf, d, g, s, b, note):
        model = "pfet_g5v0d10v5" if kind == "pfet" else "nfet_g5v0d10v5"
        self.dev(kind, x, y, f"name={name} W={W:g} L={L:g} nf={nf} mult=1 model={model} spiceprefix=X",
                 {"D": d, "G": g, "S": s, "B": b}, note)
    def ports(self, ports):
        for i, (kind, net) in enumerate(ports):
            self.lines.append(f"C {{{kind}.sym}} -400 {-500 + 20 * i} 0 0 {{name=p{i} lab={net}}}")
    def text(self):
        return HDR + "\n".join(self.lines) + "\n"

def sym(ports, name):
    """ports: list of (name, dir); left column in, right column out/inout supplies."""
    n = len(ports); h = 20 * n + 20
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}"]
    for i, (p, d) in enumerate(ports):
        y = -h // 2 + 20 + 20 * i
        out.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={p} dir={d}}}")
        out.append(f"L 4 -80 {y} -60 {y} {{}}")
        out.append(f"T {{{p}}} -55 {y - 6} 0 0 0.15 0.15 {{}}")
    out.append(f"B 4 -60 {-h // 2} 60 {h // 2} {{}}")
    out.append(f"T {{@symname}} -55 {-h // 2 - 18} 0 0 0.2 0.2 {{}}")
    out.append(f"T {{@name}} -55 {h // 2 + 4} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"

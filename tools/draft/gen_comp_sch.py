#!/usr/bin/env python3
import sys
sys.path.insert(0, __import__('os').path.dirname(__file__))
from xsgen import Sch, sym
P = dict(wb=4, wt=6, wp=24, lp=10, wm=6, lm=15, w5=2, l5=2, w6=3, lb=4, rl=4.0, wip=2, win=1)
for a in sys.argv[1:]:
    k, v = a.split("="); P[k] = float(v)
p = P
it = 2 * p["wt"] / p["wb"]
i6 = 2 * p["w6"] / p["wb"]
s = Sch("pdh_comp: continuous-time comparator, PMOS pair with a built-in threshold Vthr = (It/2) R1, out = 1 when inp < inn - Vthr")
s.ports([("iopin", "vdda"), ("iopin", "vssa"), ("ipin", "inp"), ("ipin", "inn"), ("opin", "out"), ("iopin", "ib")])
s.mos("pfet", "MB0", -200, -400, p["wb"], p["lb"], 1, "ib", "ib", "vdda", "vdda", "ib diode: pdh_bias sinks 2 uA")
s.mos("pfet", "MB1", 150, -400, p["wt"], p["lb"], 1, "tail", "ib", "vdda", "vdda",
      f"tail {it:.2f} uA: sets Vthr with R1 and the response time")
s.dev("res", 0, -300, f"name=R1 L={p['rl']:g} model=res_high_po_0p35 spiceprefix=X mult=1",
      {"P": "tail", "M": "s1", "B": "vssa"},
      f"R1 about {p['rl']:.0f} kOhm: the (+) side source sits (It/2) R1 lower, so the pair balances at inp = inn - (It/2) R1 (about 6.5 mV)")
s.mos("pfet", "M1", 0, -200, p["wp"], p["lp"], 2, "o1", "inp", "s1", "s1",
      f"(+) input; W*L={p['wp']*p['lp']:.0f} um2 for sigma(offset) about 1.5 mV; bulk on its own source so R1's drop is not a body effect")
s.mos("pfet", "M2", 300, -200, p["wp"], p["lp"], 2, "d2", "inn", "tail", "tail", "(-) input, same as M1")
s.mos("nfet", "M4", 0, -50, p["wm"], p["lm"], 1, "o1", "d2", "vssa", "vssa",
      "mirror load, long L (gm/Id low: its mismatch reaches the input at reduced weight)")
s.mos("nfet", "M3", 300, -50, p["wm"], p["lm"], 1, "d2", "d2", "vssa", "vssa", "diode on the (-) side, same as M4")
s.mos("nfet", "M5", 600, -50, p["w5"], p["l5"], 1, "o2", "o1", "vssa", "vssa",
      "second stage, short L keeps o1 light (response about 150 ns); its trip level off V(d2) adds about 0.7 mV to Vthr")
s.mos("pfet", "M6", 600, -400, p["w6"], p["lb"], 1, "o2", "ib", "vdda", "vdda",
      f"second-stage load {i6:.2f} uA from the ib mirror")
s.mos("pfet", "M7", 900, -250, p["wip"], 0.5, 1, "out", "o2", "vdda", "vdda", "output inverter, rail to rail")
s.mos("nfet", "M8", 900, -50, p["win"], 0.5, 1, "out", "o2", "vssa", "vssa", "output inverter")
open(__import__('os').path.join(__import__('os').path.dirname(__file__), '..', '..', 'xschem', 'pdh_comp.sch'), "w").write(s.text())
open(__import__('os').path.join(__import__('os').path.dirname(__file__), '..', '..', 'xschem', 'pdh_comp.sym'), "w").write(sym([("vdda", "inout"), ("vssa", "inout"), ("inp", "in"), ("inn", "in"), ("out", "out"), ("ib", "inout")], "pdh_comp"))

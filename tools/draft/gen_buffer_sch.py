#!/usr/bin/env python3
import sys
sys.path.insert(0, __import__('os').path.dirname(__file__))
from xsgen import Sch, sym
P = dict(wt=7.2, wp=24, lp=12, wm=8, lm=20, w8=3.2, w9=4, w7=62, l7=2, w6=40, l6=1, rl=75, cw=26.5)
for a in sys.argv[1:]:
    k, v = a.split("="); P[k] = float(v)
p = P
s = Sch("pdh_buffer: PMOS-input two-stage follower amplifier, Miller Cc + Rz, push-pull output (PMOS pull-up driven from the diode side)")
s.ports([("iopin", "vdda"), ("iopin", "vssa"), ("ipin", "in"), ("ipin", "fb"), ("opin", "out"), ("iopin", "ib")])
# bias
s.mos("pfet", "MB0", -200, -400, 10, 2, 1, "ib", "ib", "vdda", "vdda", "ib diode: pdh_bias sinks 5 uA; L=2 as the tail for matching")
s.mos("pfet", "MB1", 100, -400, p["wt"], 2, 1, "tail", "ib", "vdda", "vdda",
      f"tail {p['wt']/10*5:.1f} uA (W ratio to MB0): slew It/Cc > 2 V/us")
# input pair
s.mos("pfet", "M1", 0, -250, p["wp"], p["lp"], 2, "o1", "in", "tail", "tail",
      f"(+) input; W*L={p['wp']*p['lp']:.0f} um2: sigma dVth about 1 mV; gm/Id about 10 keeps GBW = gm/Cc low at this slew; bulk on tail for headroom at in = 1.3 V")
s.mos("pfet", "M2", 300, -250, p["wp"], p["lp"], 2, "d2", "fb", "tail", "tail", "(-) input, same as M1")
# mirror load
s.mos("nfet", "M4", 0, -100, p["wm"], p["lm"], 1, "o1", "d2", "vssa", "vssa",
      "mirror load: long L, strong inversion (gm/Id about 6) so its mismatch reaches the input at half weight")
s.mos("nfet", "M3", 300, -100, p["wm"], p["lm"], 1, "d2", "d2", "vssa", "vssa", "diode on the (-) side, same as M4")
# push path
s.mos("nfet", "M8", 600, -100, p["w8"], p["lm"], 1, "p9", "d2", "vssa", "vssa",
      f"copies the (-) side current x{p['w8']/p['wm']:.2f}: rises when the output must rise")
s.mos("pfet", "M9", 600, -400, p["w9"], p["l7"], 1, "p9", "p9", "vdda", "vdda", "diode of the pull-up mirror")
s.mos("pfet", "M7", 900, -400, p["w7"], p["l7"], 4, "out", "p9", "vdda", "vdda",
      f"pull-up x{p['w7']/p['w9']:.1f} of M9: about 10 uA, twice that on a rising slew")
# output sink
s.mos("nfet", "M6", 900, -100, p["w6"], p["l6"], 4, "out", "o1", "vssa", "vssa",
      "output sink driven by o1; short L keeps o1 and the Miller path light (second pole gm6/CL)")
# compensation
s.dev("res", 1200, -250, f"name=R1 L={p['rl']:g} model=res_high_po_0p35 spiceprefix=X mult=1",
      {"P": "out", "M": "cz", "B": "vssa"}, f"Rz about {p['rl']:.0f} kOhm: zero of Cc moved into the left half plane")
s.dev("cap", 1200, -50, f"name=C1 model=cap_mim_m3_1 W={p['cw']:g} L={p['cw']:g} MF=1 spiceprefix=X",
      {"c0": "cz", "c1": "o1"}, f"Cc {2e-3*p['cw']**2:.2f} pF MIM: GBW = gm1/Cc about 2.5 MHz, PM > 60 deg at 6.1 pF")
open(__import__('os').path.join(__import__('os').path.dirname(__file__), '..', '..', 'xschem', 'pdh_buffer.sch'), "w").write(s.text())
open(__import__('os').path.join(__import__('os').path.dirname(__file__), '..', '..', 'xschem', 'pdh_buffer.sym'), "w").write(sym([("vdda", "inout"), ("vssa", "inout"), ("in", "in"), ("fb", "in"), ("out", "out"), ("ib", "inout")], "pdh_buffer"))

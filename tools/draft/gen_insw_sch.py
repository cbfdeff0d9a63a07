import sys; sys.path.insert(0, __import__('os').path.dirname(__file__))
from schlib import Sch, write_sym
P = dict(wn=2, wp=6, wn2=1, wp2=1, l=0.5)
for a in sys.argv[1:]:
    k, v = a.split('='); P[k] = float(v)
PORTS = [('vdda', 'inout'), ('vssa', 'inout'), ('a', 'in'), ('b', 'out'), ('vbl', 'in'), ('sel', 'in'), ('selb', 'in')]
s = Sch('pdh_inswitch: sel = 1: b = a through MN1 + MP1; sel = 0: b = vbl through MN2 + MP2')
s.text('sel and selb are the up-shifter pair (0 / vdda). b loads only an op-amp gate (0.1 pF), so Ron of a few k costs nothing:', 0, -360, 0.2)
s.text('sizes stay small to keep the kick on b and on a (VIN through 1 k, or VOUT) small. Minimum L for the 5 V devices.', 0, -340, 0.2)
s.text('Series Ron 1.25 k (0.3 V) to 3.0 k (1.3 V, ss 3.0 V -20 C); the NMOS carries it, the PMOS helps only near 1.3 V.', 0, -320, 0.2)
s.text('Shunt: vbl = 0.3 V, so MN2 carries it (2.6 k); MP2 never conducts at 0.3 V but lets vbl move up, and its sel edge', 0, -300, 0.2)
s.text('partly cancels the selb edge of MN2 on b.', 0, -280, 0.2)
s.ports(PORTS)
s.mos('n', 'MN1', 0, 0, 'a', 'sel', 'b', 'vssa', P['wn'], P['l'],
      note=f"MN1 series NMOS W {P['wn']:g} / L {P['l']:g}")
s.mos('p', 'MP1', 400, 0, 'a', 'selb', 'b', 'vdda', P['wp'], P['l'],
      note=f"MP1 series PMOS W {P['wp']:g} / L {P['l']:g} (3x: hole mobility)")
s.mos('n', 'MN2', 0, 250, 'vbl', 'selb', 'b', 'vssa', P['wn2'], P['l'],
      note=f"MN2 shunt NMOS W {P['wn2']:g} / L {P['l']:g}: 2.6 k at 0.3 V")
s.mos('p', 'MP2', 400, 250, 'vbl', 'sel', 'b', 'vdda', P['wp2'], P['l'],
      note=f"MP2 shunt PMOS W {P['wp2']:g} / L {P['l']:g}")
s.write(__import__('os').path.join(__import__('os').path.dirname(__file__), '..', '..', 'xschem', 'pdh_inswitch.sch'))
write_sym(__import__('os').path.join(__import__('os').path.dirname(__file__), '..', '..', 'xschem', 'pdh_inswitch.sym'), PORTS)

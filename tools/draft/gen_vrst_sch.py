import sys; sys.path.insert(0, __import__('os').path.dirname(__file__))
from schlib import Sch, write_sym
P = dict(wp=2, lp=8, wn=4, ln=4, rl=7.8)
for a in sys.argv[1:]:
    k, v = a.split('='); P[k] = float(v)
PORTS = [('vdda', 'inout'), ('vssa', 'inout'), ('vbl', 'in'), ('ib', 'inout'), ('vrst', 'out')]
s = Sch('pdh_vrst: vrst = vbl - 20 mV = vbl - R1 x 10 uA; R1 from vbl to vrst, an NMOS sink of 10 uA from vrst')
s.text('Current flowing in from h returns to vbl through R1: vrst rises by Iin x R1 = 2 mV per uA (16 mV below vbl at 2 uA in).', 0, -360, 0.2)
s.text('R1 = 2 k with 10 uA rather than 4 k with 5 uA: half the movement for the reset current, and the extra 5 uA comes from', 0, -340, 0.2)
s.text('vbl, not from vdda (vdda carries only ib and the 2 uA diode branch). vbl must source 10 uA.', 0, -320, 0.2)
s.text('Sink units sit at Vds = 0.28 V against 1.0 V in MN0 and MP1 at higher Vsd than MP0: -2 pct systematic, taken up in R1.', 0, -300, 0.2)
s.ports(PORTS)
s.mos('p', 'MP0', 0, 0, 'ib', 'ib', 'vdda', 'vdda', P['wp'], P['lp'],
      note=f"MP0 diode: pdh_bias sinks 2 uA from ib; W {P['wp']:g} / L {P['lp']:g}, long for the mirror ratio")
s.mos('p', 'MP1', 400, 0, 'g', 'ib', 'vdda', 'vdda', P['wp'], P['lp'], note='MP1 = MP0: 2 uA into MN0')
s.mos('n', 'MN0', 400, 200, 'g', 'g', 'vssa', 'vssa', P['wn'], P['ln'],
      note=f"MN0 diode, one 2 uA unit W {P['wn']:g} / L {P['ln']:g}: moderate inversion, Vdsat about 0.1 V")
for i in range(5):
    s.mos('n', f'MS{i + 1}', 400 + 260 * i, 400, 'vrst', 'g', 'vssa', 'vssa', P['wn'], P['ln'],
          note='sink unit = MN0 (repeated, 5 x 2 uA), saturated at vrst = 0.28 V' if i == 0 else 'unit')
s.res('res_high_po_1p41', 'R1', 0, 400, 'vbl', 'vrst', 'vssa', P['rl'],
      note=f"R1 = 2.04 k (1.41 wide: less poly CD spread than 0.35); 20 mV at 9.8 uA")
s.write(__import__('os').path.join(__import__('os').path.dirname(__file__), '..', '..', 'xschem', 'pdh_vrst.sch'))
write_sym(__import__('os').path.join(__import__('os').path.dirname(__file__), '..', '..', 'xschem', 'pdh_vrst.sym'), PORTS)

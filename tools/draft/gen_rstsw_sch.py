import sys; sys.path.insert(0, __import__('os').path.dirname(__file__))
from schlib import Sch, write_sym
P = dict(wsw=0.5, lsw=1.7, wd=5, ld=0.5, rl=90, nr=8, cw=22.3)
for a in sys.argv[1:]:
    k, v = a.split('='); P[k] = float(v)
PORTS = [('h', 'inout'), ('vrst', 'inout'), ('rst', 'in'), ('vssa', 'inout')]
s = Sch('pdh_rstsw: NMOS reset switch h to vrst; gate g fed from rst through 800 k and 1 pF (falls with tau 0.8 us)')
s.text('No vdda in this cell: rst (0 / vdda from the up-shifter) is the gate supply. Rising: MD (rst diode) lifts g to about', 0, -360, 0.2)
s.text('rst - 1.3 V in tens of ns, R1-R8 finish the rise. Falling: MD is off (Vgs = 0), g decays through R1-R8 into rst: the', 0, -340, 0.2)
s.text('switch goes from 16 k to off over about 1 us, slowly enough for the loop to take over the reset current.', 0, -320, 0.2)
s.text('Off: g = 0, vrst 0.28 V, VGS = -0.28 V. Only MSW touches h (drain area 0.5 x 0.29 um2).', 0, -300, 0.2)
s.ports(PORTS)
s.mos('n', 'MSW', 0, 0, 'h', 'g', 'vrst', 'vssa', P['wsw'], P['lsw'],
      note=f"MSW W {P['wsw']:g} / L {P['lsw']:g}: 16 k at VGS = vdda - 0.28 V (15.9-16.5 k over corners; 18 k with pdh_vrst's 2 k)")
s.mos('n', 'MD', 400, 0, 'rst', 'rst', 'g', 'vssa', P['wd'], P['ld'],
      note='MD W 5 / L 0.5: fast rise of g to rst - Vth (wide: its subthreshold tail sets the clearing time); off when rst falls (gate = source = 0)')
n = int(P['nr'])
for i in range(n):
    a = 'rst' if i == 0 else f'r{i}'
    b = 'g' if i == n - 1 else f'r{i + 1}'
    s.res('res_high_po_0p35', f'R{i + 1}', 0 + 200 * i, 250, a, b, 'vssa', P['rl'],
          note='R1-R8: 8 x 100 k in series (0.35 x 90 um each, straight segments)' if i == 0 else None)
s.cap('C1', 0, 450, 'g', 'vssa', P['cw'], P['cw'], note='C1 1.0 pF MIM on g (the gate itself adds 3 fF): tau = 0.8 us')
s.write(__import__('os').path.join(__import__('os').path.dirname(__file__), '..', '..', 'xschem', 'pdh_rstsw.sch'))
write_sym(__import__('os').path.join(__import__('os').path.dirname(__file__), '..', '..', 'xschem', 'pdh_rstsw.sym'), PORTS)

import sys; sys.path.insert(0, __import__('os').path.dirname(__file__))
from schlib import Sch, write_sym
PORTS = [('vdda', 'inout'), ('vssa', 'inout'), ('ibias', 'in'), ('ib_op', 'inout'), ('ib_dac', 'inout'),
         ('ib_buf', 'inout'), ('ib_cmp', 'inout'), ('ib_vrst', 'inout')]
s = Sch('pdh_bias: NMOS mirror of IBIAS = 5 uA, low-voltage cascode biased by R1; 1 uA units, cascodes on every output')
s.text('IBIAS enters ibias (cascode gates), drops 0.2 V across R1 to node a (unit gates). MR1..MR5 take their gate from the drain of', 0, -360, 0.2)
s.text('the cascode MCR, so their Vds = V(ibias) - Vgs(MCR) = about 0.25 to 0.30 V, the same as in every output: the ratio does not', 0, -340, 0.2)
s.text('depend on the output voltage (0.45 V to vdda). Units are repeated instances (the kit model moves with nf), cascodes scale nf.', 0, -320, 0.2)
s.text('No loop of its own: nothing to start. vdda is not used inside (port kept for the common pin list).', 0, -300, 0.2)
s.ports(PORTS)
# reference
s.res('res_high_po_0p35', 'R1', 0, 0, 'ibias', 'a', 'vssa', 40,
      note='R1 40.8 k: 5 uA x R1 = 0.2 V sets the units Vds (0.25-0.30 V) above their Vdsat')
s.mos('n', 'MCR', 0, 140, 'a', 'ibias', 's_ref', 'vssa', 10, 2, nf=5,
      note='MCR ref cascode: 5 fingers of the output cascodes finger (W 2 / L 2)')
for i in range(5):
    s.mos('n', f'MR{i + 1}', 0 + 260 * i, 300, 's_ref', 'a', 'vssa', 'vssa', 2, 8,
          note='1 uA unit W 2 / L 8: long for output resistance and matching' if i == 0 else 'unit')
outs = [('op', 5), ('dac', 1), ('buf', 5), ('cmp', 2), ('vrst', 2)]
y0 = 500
for j, (o, k) in enumerate(outs):
    y = y0 + 260 * j
    s.mos('n', f'MC_{o}', 0, y, f'ib_{o}', 'ibias', f's_{o}', 'vssa', 2 * k, 2, nf=k,
          note=f'ib_{o}: {k} uA = {k} units; cascode W {2 * k} nf {k}')
    for i in range(k):
        s.mos('n', f'M{o}{i + 1}', 260 + 260 * i, y + 120, f's_{o}', 'a', 'vssa', 'vssa', 2, 8, note='unit')
s.write(__import__('os').path.join(__import__('os').path.dirname(__file__), '..', '..', 'xschem', 'pdh_bias.sch'))
write_sym(__import__('os').path.join(__import__('os').path.dirname(__file__), '..', '..', 'xschem', 'pdh_bias.sym'), PORTS)

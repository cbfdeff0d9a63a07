"""Scratch helper that writes xschem .sch/.sym text for the small pdh cells.
Every net is joined by a lab_pin placed exactly on the symbol's pin coordinate."""

MOS_TAIL = '''ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0'''

class Sch:
    def __init__(self, title):
        self.lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        self.text(title, 0, -400, 0.4)
        self.n = 0

    def text(self, s, x, y, size=0.25):
        s = s.replace('{', '(').replace('}', ')')
        self.lines.append(f'T {{{s}}} {x} {y} 0 0 {size} {size} {{}}')

    def lab(self, x, y, net, right=True):
        self.n += 1
        self.lines.append(f'C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{self.n} sig_type=std_logic lab={net}}}')

    def mos(self, kind, name, x, y, d, g, s, b, W, L, nf=1, note=None):
        sym = 'nfet_g5v0d10v5' if kind == 'n' else 'pfet_g5v0d10v5'
        self.lines.append(f'C {{sky130_fd_pr/{sym}.sym}} {x} {y} 0 0 {{name={name}\nW={W}\nL={L}\nnf={nf}\nmult=1\n{MOS_TAIL}\nmodel={sym}\nspiceprefix=X\n}}')
        top, bot = (d, s) if kind == 'n' else (s, d)
        self.lab(x + 20, y - 30, top)
        self.lab(x + 20, y + 30, bot)
        self.lab(x - 20, y, g, right=False)
        self.lab(x + 20, y, b)
        if note:
            self.text(note, x + 60, y + 36, 0.2)

    def res(self, model, name, x, y, p, m, b, L, note=None):
        self.lines.append(f'C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nL={L}\nmodel={model}\nspiceprefix=X\nmult=1}}')
        self.lab(x, y - 30, p)
        self.lab(x, y + 30, m)
        self.lab(x - 20, y, b, right=False)
        if note:
            self.text(note, x + 60, y + 36, 0.2)

    def cap(self, name, x, y, top, bot, W, L, note=None):
        self.lines.append(f'C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={W} L={L} MF=1 spiceprefix=X}}')
        self.lab(x, y - 30, top)
        self.lab(x, y + 30, bot)
        if note:
            self.text(note, x + 60, y + 36, 0.2)

    def ports(self, ports, x=-400, y=-300):
        for i, (net, d) in enumerate(ports):
            sym = {'in': 'ipin.sym', 'out': 'opin.sym', 'inout': 'iopin.sym'}[d]
            self.n += 1
            self.lines.append(f'C {{{sym}}} {x} {y + 20 * i} 0 0 {{name=p{self.n} lab={net}}}')

    def write(self, path):
        open(path, 'w').write('\n'.join(self.lines) + '\n')


def write_sym(path, ports):
    """Pins in port order down the left side; boxes as in the kit's style."""
    n = len(ports)
    h = 20 * n + 20
    L = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}',
         'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', 'V {}', 'S {}', 'E {}']
    for i, (net, d) in enumerate(ports):
        y = 20 * i - (n - 1) * 10
        L.append(f'B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={net} dir={d}}}')
        L.append(f'L 4 -80 {y} -60 {y} {{}}')
        L.append(f'T {{{net}}} -55 {y - 6} 0 0 0.15 0.15 {{}}')
    L.append(f'B 4 -60 {-h // 2} 60 {h // 2} {{}}')
    L.append(f'T {{@symname}} -55 {-h // 2 - 18} 0 0 0.2 0.2 {{}}')
    L.append(f'T {{@name}} -55 {h // 2 + 4} 0 0 0.2 0.2 {{}}')
    open(path, 'w').write('\n'.join(L) + '\n')

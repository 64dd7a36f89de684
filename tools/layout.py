import json
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / 'build' / 'gds'
KIT = Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / 'ihp-sg13g2'
STDCELLS = KIT / 'libs.ref' / 'sg13g2_stdcell' / 'gds' / 'sg13g2_stdcell.gds'

ACTIV, POLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}

# pcells, each variant generated on its own by the kit's library in klayout
PCELL_SCRIPT = '''
import json, os
import pya
layout = pya.Layout()
layout.dbu = 0.001
for name, kind, params in json.loads(os.environ['WRASA_PCELLS']):
    cell = layout.create_cell(kind, 'SG13_dev', params)
    static = layout.cell(layout.convert_cell_to_static(cell.cell_index()))
    static.name = name
options = pya.SaveLayoutOptions()
options.write_context_info = False
for cell in list(layout.each_cell()):
    if cell.is_library_cell() or cell.is_proxy():
        layout.delete_cell(cell.cell_index())
layout.write(os.environ['WRASA_PCELL_GDS'], options)
'''


def mos_name(kind, w, l, ng=1):
    return f'{kind}_w{w:g}_l{l:g}_ng{ng}'.replace('.', 'p')


def make_pcells(devices, path):
    """devices: set of (kind, w, l, ng) tuples."""
    jobs = [(mos_name(*d), d[0], {'w': f'{d[1]:g}u', 'l': f'{d[2]:g}u', 'ng': str(d[3])}) for d in sorted(devices)]
    with tempfile.NamedTemporaryFile('w', suffix='.py', delete=False) as script:
        script.write(PCELL_SCRIPT)
    env = dict(os.environ, KLAYOUT_PATH=str(KIT / 'libs.tech' / 'klayout'),
               WRASA_PCELLS=json.dumps(jobs), WRASA_PCELL_GDS=str(path))
    subprocess.run(['klayout', '-zz', '-r', script.name], env=env, check=True)
    os.unlink(script.name)
    library = gdstk.read_gds(str(path))
    return {cell.name: cell for cell in library.cells}


class Drawing:
    """A gdstk cell with the few shapes this layout needs, in um."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def place(self, cell, x, y, mirror=False, rotation=0):
        self.cell.add(gdstk.Reference(cell, (x, y), rotation=rotation, x_reflection=mirror))

    def pin(self, net, level, x0, y0, x1, y1):
        layer = METAL[level][0]
        self.rect((layer, 2), x0, y0, x1, y1)
        self.cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=25))

    def via(self, level, x, y):
        """Via from metal level to level + 1 centred on (x, y), with end-capped pads on both metals."""
        h = 0.095
        self.rect(VIA[level], x - h, y - h, x + h, y + h)
        self.rect(METAL[level], x - h - 0.05, y - h - 0.01, x + h + 0.05, y + h + 0.01)
        self.rect(METAL[level + 1], x - h - 0.05, y - h - 0.005, x + h + 0.05, y + h + 0.005)

    def poly_contact(self, x, y):
        """Contact on a 0.3 um poly pad centred on (x, y), with its metal1 pad."""
        self.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.rect(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.rect(METAL[1], x - 0.13, y - 0.13, x + 0.13, y + 0.13)

    def taps(self, y, x0, x1, ntap):
        """A tap row along a rail at y: n+ in the well or p+ in the substrate."""
        self.rect(ACTIV, x0, y - 0.15, x1, y + 0.15)
        if not ntap:
            self.rect(PSD, x0 - 0.03, y - 0.18, x1 + 0.03, y + 0.18)
        count = int((x1 - x0 - 0.16) // 0.48) + 1
        start = (x0 + x1) / 2 - (count - 1) * 0.24
        for i in range(count):
            xc = start + i * 0.48
            self.rect(CONT, xc - 0.08, y - 0.08, xc + 0.08, y + 0.08)


# delay unit
UNIT_DEVICES = {
    'xn1': ('nmos', 0.9, 0.13, 2), 'xnf': ('nmos', 1.5, 0.13, 1), 'xn2': ('nmos', 0.15, 0.13, 1),
    'xp1': ('pmos', 0.15, 0.13, 1), 'xpc': ('pmos', 0.6, 0.13, 1), 'xp2': ('pmos', 1.05, 0.15, 2),
}
UNIT_WIDTH = 3.84
UNIT_HEIGHT = 4.14


def draw_unit(pcells):
    """Every femtofarad on mid or out adds 8 to 10 ps to the unit at ss, and three times that between
    in and mid or mid and out, so the finger straps sit on the far sides of the rows and the band
    between the rows carries only the in, mid and out runs, spaced apart."""
    unit = Drawing('wrasa_unit')
    W, H = UNIT_WIDTH, UNIT_HEIGHT
    M1, M2 = METAL[1], METAL[2]
    cell = {name: pcells[mos_name(*device)] for name, device in UNIT_DEVICES.items()}
    n_top = 1.87
    band_mid, p_bottom = n_top + 0.31, n_top + 0.62
    run = (band_mid - 0.08, band_mid + 0.08)
    clear_y = p_bottom + 1.09

    # x of xn1 with xp1 over its first finger, then xpc, then xp2 with xn2 under its first finger
    a = 0.3
    c = a + 1.05
    xp = a + 2.07
    foot_x = a + 1.32
    unit.place(cell['xn1'], a, n_top - 0.45)
    unit.place(cell['xnf'], foot_x, 0.36, rotation=math.pi / 2)
    unit.place(cell['xn2'], xp - 0.03, n_top - 0.3)
    unit.place(cell['xp1'], a - 0.03, p_bottom)
    unit.place(cell['xpc'], c, p_bottom)
    unit.place(cell['xp2'], xp, p_bottom)

    # rails and taps
    unit.rect(M1, 0, -0.22, W, 0.22)
    unit.rect(M1, 0, H - 0.22, W, H + 0.22)
    unit.taps(0, 0, W, ntap=False)
    unit.taps(H, 0, W, ntap=True)
    unit.rect(NWELL, -0.24, n_top + 0.31, W + 0.24, H + 0.39)
    unit.pin('vss', 1, 0, -0.22, W, 0.22)
    unit.pin('vdd', 1, 0, H - 0.22, W, H + 0.22)

    # in: fingers joined under xn1, the first one runs up to xp1 and is contacted left of it
    unit.rect(POLY, a + 0.34, 1.25, a + 0.98, 1.38)
    unit.rect(POLY, a + 0.34, n_top, a + 0.47, p_bottom)
    unit.rect(POLY, a + 0.10, band_mid - 0.065, a + 0.40, band_mid + 0.065)
    unit.poly_contact(a - 0.05, band_mid)
    unit.rect(M1, 0, run[0], a - 0.05, run[1])
    unit.pin('in', 1, 0, run[0], a - 0.05, run[1])

    # foot: outer xn1 columns down to the top row of xnf
    for x in (a + 0.07, a + 1.09):
        unit.rect(M1, x, 0.94, x + 0.16, n_top - 0.4)

    # mid: xn1 drain up to xp1 drain, over to xpc drain, and along the band to the mid gates
    unit.rect(M1, a + 0.58, n_top - 0.45, a + 0.77, p_bottom + 0.28)
    unit.rect(M1, a + 0.61, p_bottom + 0.07, c + 0.23, p_bottom + 0.23)
    unit.rect(M1, a + 0.58, run[0], xp - 0.12, run[1])
    unit.poly_contact(xp - 0.12, band_mid)
    unit.rect(POLY, xp - 0.12, band_mid - 0.065, xp + 0.47, band_mid + 0.065)
    unit.rect(POLY, xp + 0.34, n_top, xp + 0.47, p_bottom)
    unit.rect(POLY, xp + 0.34, p_bottom + 0.7, xp + 1.02, p_bottom + 0.83)

    # out: xn2 and xp2 drains, then along the band to the next unit
    unit.rect(M1, xp + 0.585, n_top - 0.28, xp + 0.77, p_bottom + 0.525)
    unit.rect(M1, xp + 0.585, run[0], W, run[1])
    unit.pin('out', 1, W - 0.2, run[0], W, run[1])

    # clrb: xnf gate at its right end, xpc gate above it, joined on metal2
    unit.rect(POLY, foot_x + 0.16, 0.615, foot_x + 0.46, 0.915)
    unit.rect(CONT, foot_x + 0.23, 0.685, foot_x + 0.39, 0.845)
    unit.rect(M1, foot_x + 0.18, 0.585, foot_x + 0.44, 0.945)
    unit.via(1, foot_x + 0.31, 0.765)
    unit.rect(POLY, c + 0.34, p_bottom + 0.55, c + 0.47, clear_y - 0.07)
    unit.rect(POLY, c + 0.10, clear_y - 0.15, c + 0.40, clear_y + 0.15)
    unit.rect(CONT, c + 0.17, clear_y - 0.08, c + 0.33, clear_y + 0.08)
    unit.rect(M1, c + 0.10, clear_y - 0.15, c + 0.40, clear_y + 0.15)
    unit.via(1, c + 0.25, clear_y)
    unit.rect(M2, 0.02, 0.665, foot_x + 0.41, 0.865)
    unit.rect(M2, 0.02, 0.665, 0.22, clear_y + 0.1)
    unit.rect(M2, 0, clear_y - 0.1, W, clear_y + 0.1)
    unit.pin('clrb', 2, 0, clear_y - 0.1, W, clear_y + 0.1)

    # clr has no device in the unit, its track only joins the neighbours
    unit.rect(M2, 0, -0.1, W, 0.1)
    unit.pin('clr', 2, 0, -0.1, W, 0.1)

    # supplies
    unit.rect(M1, foot_x - 1.5, 0, foot_x, 0.59)
    unit.rect(M1, xp + 0.04, 0, xp + 0.20, n_top - 0.28)
    unit.rect(M1, a + 0.04, p_bottom + 0.28, a + 0.20, H)
    unit.rect(M1, c + 0.58, p_bottom + 0.6, c + 0.74, H)
    for x in (xp + 0.07, xp + 1.13):
        unit.rect(M1, x, p_bottom + 0.525, x + 0.16, H)
    return unit


def write(drawing, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawing.cell, *drawing.cell.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    devices = set(UNIT_DEVICES.values())
    pcells = make_pcells(devices, OUT / 'pcells.gds')
    unit = draw_unit(pcells)
    write(unit, OUT / 'wrasa_unit.gds')


if __name__ == '__main__':
    main()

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

    def via(self, level, x, y, upright=False):
        """Via from metal level to level + 1 centred on (x, y), with pads end-capped along x (or y)."""
        h = 0.095
        long, short = (0.01, 0.05) if upright else (0.05, 0.01)
        self.rect(VIA[level], x - h, y - h, x + h, y + h)
        self.rect(METAL[level], x - h - long, y - h - short, x + h + long, y + h + short)
        self.rect(METAL[level + 1], x - h - long, y - h - short, x + h + long, y + h + short)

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
        count = int((x1 - x0 - 0.30) // 0.48) + 1
        start = (x0 + x1) / 2 - (count - 1) * 0.24
        for i in range(count):
            xc = start + i * 0.48
            self.rect(CONT, xc - 0.08, y - 0.08, xc + 0.08, y + 0.08)


# delay unit
UNIT_DEVICES = {
    'xn1': ('nmos', 0.9, 0.13, 2), 'xnf': ('nmos', 1.5, 0.13, 1), 'xn2': ('nmos', 0.15, 0.13, 1),
    'xp1': ('pmos', 0.15, 0.13, 1), 'xpc': ('pmos', 0.6, 0.13, 1), 'xp2': ('pmos', 1.05, 0.15, 2),
}
UNIT_WIDTH = 3.52
UNIT_HEIGHT = 4.2


def draw_unit(pcells):
    """Every femtofarad on mid or out adds 8 to 10 ps to the unit at ss, and about three times that
    between in and mid or mid and out. So xp1 shares its mid diffusion with xpc, the finger straps sit
    on the far sides of the rows, and the band between the rows carries only the spaced in, mid and
    out runs. The signal runs from right to left."""
    unit = Drawing('wrasa_unit')
    W, H = UNIT_WIDTH, UNIT_HEIGHT
    M1, M2 = METAL[1], METAL[2]
    cell = {name: pcells[mos_name(*device)] for name, device in UNIT_DEVICES.items()}
    n_top = 1.90
    band_mid, p_bottom = n_top + 0.31, n_top + 0.62
    run = (band_mid - 0.08, band_mid + 0.08)
    clear_y = p_bottom + 1.1

    # xpc, then xp1 on its drain; xn1 under them, xnf turned under xn1; xp2 and xn2 to the left
    c = 1.72
    foot_x = c + 1.35
    unit.place(cell['xpc'], c, p_bottom)
    unit.place(cell['xp1'], c + 0.51, p_bottom + 0.15)
    unit.place(cell['xn1'], c + 0.03, n_top - 0.45)
    unit.place(cell['xnf'], foot_x, 0.36, rotation=math.pi / 2)
    unit.place(cell['xp2'], c - 1.57, p_bottom)
    unit.place(cell['xn2'], c - 1.60, n_top - 0.3)

    # rails and taps
    unit.rect(M1, 0, -0.22, W, 0.22)
    unit.rect(M1, 0, H - 0.22, W, H + 0.22)
    unit.taps(0, 0, W, ntap=False)
    unit.taps(H, 0, W, ntap=True)
    unit.rect(NWELL, -0.24, n_top + 0.31, W + 0.24, H + 0.39)
    unit.pin('vss', 1, 0, -0.22, W, 0.22)
    unit.pin('vdd', 1, 0, H - 0.22, W, H + 0.22)

    # in: xn1 fingers joined under it, the second one runs up to xp1 and is contacted right of it
    unit.rect(POLY, c + 0.37, 1.245, c + 1.01, 1.375)
    unit.rect(POLY, c + 0.88, n_top, c + 1.01, p_bottom + 0.1)
    unit.poly_contact(c + 1.16, band_mid)
    unit.rect(M1, c + 1.16, run[0], W, run[1])
    unit.pin('in', 1, W - 0.2, run[0], W, run[1])

    # foot: outer xn1 columns down to the top row of xnf
    for x in (c + 0.10, c + 1.12):
        unit.rect(M1, x, 0.94, x + 0.16, n_top - 0.43)

    # mid: xn1 drain up to the shared drain of xpc and xp1, then along the band to the mid gates
    unit.rect(M1, c + 0.58, n_top - 0.45, c + 0.77, p_bottom + 0.1)
    unit.rect(M1, c - 0.40, run[0], c + 0.77, run[1])
    unit.poly_contact(c - 0.40, band_mid)
    unit.rect(POLY, c - 0.70, band_mid - 0.065, c - 0.55, p_bottom)
    unit.rect(POLY, c - 1.23, n_top - 0.1, c - 1.10, p_bottom)
    unit.rect(POLY, c - 1.23, p_bottom + 0.7, c - 0.55, p_bottom + 0.83)

    # out: xn2 and xp2 drains, then along the band to the next unit
    unit.rect(M1, c - 0.97, n_top - 0.28, c - 0.80, p_bottom + 0.525)
    unit.rect(M1, 0, run[0], c - 0.80, run[1])
    unit.pin('out', 1, 0, run[0], 0.2, run[1])

    # clrb: xnf gate at its right end, xpc gate above it, joined on metal2
    unit.rect(POLY, foot_x + 0.16, 0.615, foot_x + 0.46, 0.915)
    unit.rect(CONT, foot_x + 0.23, 0.685, foot_x + 0.39, 0.845)
    unit.rect(M1, foot_x + 0.18, 0.585, foot_x + 0.44, 0.945)
    unit.via(1, foot_x + 0.31, 0.765, upright=True)
    unit.rect(POLY, c + 0.34, p_bottom + 0.55, c + 0.47, clear_y)
    unit.rect(POLY, c + 0.41, clear_y - 0.15, c + 0.71, clear_y + 0.15)
    unit.rect(CONT, c + 0.48, clear_y - 0.08, c + 0.64, clear_y + 0.08)
    unit.rect(M1, c + 0.41, clear_y - 0.15, c + 0.71, clear_y + 0.15)
    unit.via(1, c + 0.56, clear_y)
    unit.rect(M2, foot_x + 0.21, 0.665, foot_x + 0.41, clear_y + 0.1)
    unit.rect(M2, 0, clear_y - 0.1, W, clear_y + 0.1)
    unit.pin('clrb', 2, 0, clear_y - 0.1, W, clear_y + 0.1)

    # clr has no device in the unit, its track only joins the neighbours
    unit.rect(M2, 0, -0.1, W, 0.1)
    unit.pin('clr', 2, 0, -0.1, W, 0.1)

    # supplies
    unit.rect(M1, foot_x - 1.5, 0, foot_x, 0.59)
    unit.rect(M1, c - 1.53, 0, c - 1.37, n_top - 0.28)
    unit.rect(M1, c + 0.07, p_bottom + 0.6, c + 0.23, H)
    unit.rect(M1, c + 1.15, p_bottom + 0.43, c + 1.31, H)
    for x in (c - 1.50, c - 0.44):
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

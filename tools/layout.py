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


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


class Drawing:
    """A gdstk cell with the few shapes this layout needs, in um."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def place(self, cell, x, y, mirror=False, rotation=0):
        self.cell.add(gdstk.Reference(cell, (x, y), rotation=rotation, x_reflection=mirror))

    def pin(self, net, level, x0, y0, x1, y1):
        layer = METAL[level][0]
        self.rect((layer, 2), x0, y0, x1, y1)
        self.cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=25))

    def via(self, level, x, y, upright=False, upper=None):
        """Via from metal level to level + 1 centred on (x, y), with pads end-capped along x, or along y
        when upright; upper sets the upper pad apart when the two metals run across each other."""
        h = 0.095
        x, y = snap(x), snap(y)
        for metal, along_y in ((level, upright), (level + 1, upright if upper is None else upper)):
            dx, dy = (0.01, 0.05) if along_y else (0.05, 0.01)
            self.rect(METAL[metal], x - h - dx, y - h - dy, x + h + dx, y + h + dy)
        self.rect(VIA[level], x - h, y - h, x + h, y + h)

    def stack(self, low, high, x, y, upright=False, wide=False):
        """Vias from metal low up to metal high at one point, with pads on the metals between large
        enough for the minimum area, tall or wide."""
        for level in range(low, high):
            self.via(level, x, y, upright if level == low else False, upper=True if level == high - 1 else None)
        dx, dy = (0.28, 0.13) if wide else (0.13, 0.28)
        for level in range(low + 1, high):
            self.rect(METAL[level], x - dx, y - dy, x + dx, y + dy)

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
    'xp1': ('pmos', 0.15, 0.13, 1), 'xpc': ('pmos', 0.6, 0.13, 1), 'xp2': ('pmos', 1.6, 0.15, 2),
}
UNIT_WIDTH = 3.52
UNIT_HEIGHT = 4.2


def draw_unit(pcells):
    """Every femtofarad on mid or out adds 8 to 10 ps to the unit at ss, and about three times that
    between in and mid or mid and out. So xp1 shares its mid diffusion with xpc, the input fingers are
    strapped under the NMOS row, and the contacts in the band between the rows sit away from the runs
    of the other nets. The signal runs from right to left."""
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
    unit.rect(PSD, 0, p_bottom - 0.3, W, p_bottom + 0.9)
    unit.pin('vss', 1, 0, -0.22, W, 0.22)
    unit.pin('vdd', 1, 0, H - 0.22, W, H + 0.22)

    # in: xn1 fingers joined under it, the second one runs up to xp1 and is contacted right of it
    unit.rect(POLY, c + 0.37, 1.245, c + 1.01, 1.375)
    unit.rect(POLY, c + 0.88, n_top, c + 1.01, p_bottom + 0.1)
    unit.rect(POLY, c + 0.95, band_mid - 0.065, c + 1.25, band_mid + 0.065)
    unit.poly_contact(c + 1.35, band_mid)
    unit.rect(M1, c + 1.35, run[0], W, run[1])
    unit.pin('in', 1, W - 0.2, run[0], W, run[1])

    # foot: outer xn1 columns down to the top row of xnf
    for x in (c + 0.10, c + 1.12):
        unit.rect(M1, x, 0.94, x + 0.16, n_top - 0.43)

    # mid: xn1 drain up to the shared drain of xpc and xp1, then along the band to the mid gates
    unit.rect(M1, c + 0.58, n_top - 0.45, c + 0.77, p_bottom + 0.1)
    unit.rect(M1, c - 0.25, run[0], c + 0.77, run[1])
    unit.poly_contact(c - 0.25, band_mid)
    unit.rect(POLY, c - 0.70, band_mid - 0.065, c - 0.35, band_mid + 0.065)
    unit.rect(POLY, c - 0.55, band_mid - 0.15, c - 0.35, band_mid + 0.15)
    unit.rect(POLY, c - 0.70, band_mid - 0.065, c - 0.55, p_bottom)
    unit.rect(POLY, c - 1.23, n_top - 0.1, c - 1.10, band_mid)
    unit.rect(POLY, c - 1.23, band_mid, c - 1.08, p_bottom)
    unit.rect(POLY, c - 1.23, band_mid - 0.065, c - 0.55, band_mid + 0.065)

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


# rows of devices
SUPPLY = {'nmos': 'vss', 'pmos': 'vdd'}
PITCH = 0.44
GAP = 0.25
PAD = 0.40
HEIGHTS = (1.0, 1.25, 1.5)
LANE = 0.52
RULES = {METAL[1]: 0.18, METAL[2]: 0.21, METAL[3]: 0.21, METAL[4]: 0.21, METAL[5]: 0.21}


def read_block(name):
    """Ports and devices of a block netlist, each device as (kind, d, g, s, w, l)."""
    ports, devices = [], {}
    for line in (ROOT / 'netlist' / f'{name}.sp').read_text().splitlines():
        words = line.split('$')[0].split()
        if words and words[0].lower() == '.subckt':
            ports = words[2:]
        if len(words) > 5 and words[0].lower().startswith('x') and words[5].startswith('sg13_lv_'):
            values = dict(word.split('=') for word in words[6:])
            devices[words[0].lower()] = (words[5][8:], *words[1:4], float(values['w'].rstrip('u')), float(values['l'].rstrip('u')))
    return ports, devices


def fingers(w, tallest):
    """Fewest fingers no taller than tallest, each a whole number of 5 nm."""
    ng = max(1, math.ceil(w / tallest - 1e-6))
    while round(w * 1000) % ng or round(w * 1000 / ng) % 5:
        ng += 1
    return ng


def pcell_shape(cell):
    """Activ box, metal1 column centres and poly finger spans of a generated device."""
    activ = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == ACTIV]
    x0, y0 = min(b[0][0] for b in activ), min(b[0][1] for b in activ)
    x1, y1 = max(b[1][0] for b in activ), max(b[1][1] for b in activ)
    columns = sorted({round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 3)
                      for p in cell.polygons if (p.layer, p.datatype) == METAL[1]})
    fingers = sorted({(round(p.bounding_box()[0][0], 3), round(p.bounding_box()[1][0], 3))
                      for p in cell.polygons if (p.layer, p.datatype) == POLY})
    return (x0, y0, x1, y1), columns, fingers


def without_column(cell, x):
    """A copy of a device without the contacts and metal1 of its column at x, for a shared diffusion."""
    name = f'{cell.name}_x{round(x * 1000)}'
    copy = gdstk.Cell(name)
    for p in cell.polygons:
        (a, _), (b, _) = p.bounding_box()
        if (p.layer, p.datatype) in (CONT, METAL[1], (8, 2)) and abs((a + b) / 2 - x) < 0.01:
            continue
        copy.add(p.copy())
    return copy


class Sheet:
    """A drawing in a frame moved by (dx, dy) and mirrored about x = 0 and y = 0 as asked, which
    records the wiring it draws with its net so that shorts and spacing can be checked."""

    def __init__(self, drawing, dx=0.0, dy=0.0, flip_x=False, flip_y=False, shapes=None):
        self.drawing, self.dx, self.dy, self.flip_x, self.flip_y = drawing, dx, dy, flip_x, flip_y
        self.shapes = [] if shapes is None else shapes

    def at(self, x, y):
        return (self.dx + (-x if self.flip_x else x), self.dy + (-y if self.flip_y else y))

    def frame(self, dx=0.0, dy=0.0, flip_x=False, flip_y=False):
        x, y = self.at(dx, dy)
        return Sheet(self.drawing, x, y, self.flip_x != flip_x, self.flip_y != flip_y, self.shapes)

    def rect(self, layer, x0, y0, x1, y1, net=None):
        (a, b), (c, d) = self.at(x0, y0), self.at(x1, y1)
        self.drawing.rect(layer, a, b, c, d)
        if net and layer in RULES:
            self.shapes.append((layer, snap(min(a, c)), snap(min(b, d)), snap(max(a, c)), snap(max(b, d)), net))

    def place(self, cell, x, y):
        x, y = self.at(x, y)
        if self.flip_x and self.flip_y:
            self.drawing.place(cell, x, y, rotation=math.pi)
        elif self.flip_x:
            self.drawing.place(cell, x, y, mirror=True, rotation=math.pi)
        else:
            self.drawing.place(cell, x, y, mirror=self.flip_y)

    def via(self, level, x, y, net, upright=False, upper=None):
        h = 0.095
        for metal, along_y in ((level, upright), (level + 1, upright if upper is None else upper)):
            dx, dy = (0.01, 0.05) if along_y else (0.05, 0.01)
            self.rect(METAL[metal], x - h - dx, y - h - dy, x + h + dx, y + h + dy, net)
        self.rect(VIA[level], x - h, y - h, x + h, y + h)

    def label(self, net, level, x, y):
        x, y = self.at(x, y)
        self.drawing.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=METAL[level][0], texttype=25))


def check(shapes, where):
    """Different nets on one metal must keep the metal's spacing."""
    problems = []
    for layer, space in RULES.items():
        items = sorted((s for s in shapes if s[0] == layer), key=lambda s: s[1])
        for i, (_, x0, y0, x1, y1, net) in enumerate(items):
            for _, a0, b0, a1, b1, other in items[i + 1:]:
                if a0 >= x1 + space - 1e-6:
                    break
                if other != net and b0 < y1 + space - 1e-6 and y0 < b1 + space - 1e-6:
                    problems.append(f'{net}/{other} on {layer[0]} near ({a0:.3f}, {b0:.3f})')
    if problems:
        raise RuntimeError(f'{where}: ' + '; '.join(problems[:12]))


class Row:
    """NMOS over the vss rail at y = 0 and PMOS under the vdd rail at y = height, gates contacted on
    a channel of metal2 tracks between them; every source or drain lands on the metal2 track of its
    net over its own row, supplies run to their rails.

    n, p: device names left to right; a tuple abuts its devices on shared diffusion, a number moves
    on to that x. nets: {net: (n track, channel track, p track)} with None where the net has none.
    With mirror ({left device: right device}), n and p are the left half and middle the devices on
    the axis; the right half is the left one mirrored."""

    def __init__(self, block, n, p, channel, nets, tallest=(1.25, 1.25), mirror=None, middle=None, where={}, contact={}):
        self.block, self.nets, self.where = block, nets, where
        self.devices, self.shared = {}, set()
        self.tallest = dict(zip(('nmos', 'pmos'), tallest))
        assert set(tallest) <= set(HEIGHTS), tallest
        orders = {'nmos': n, 'pmos': p}
        if mirror is None:
            for kind, order in orders.items():
                self.devices.update(self.arrange(kind, order, 0.3))
        else:
            halves, middles = {}, {}
            ends = {}
            for kind, order in orders.items():
                halves[kind] = self.arrange(kind, order, 0.0)
                ends[id(halves[kind])] = self.end - GAP
                middles[kind] = self.arrange(kind, (middle or {}).get(kind, []), 0.0)
                ends[id(middles[kind])] = self.end - GAP
            extent = lambda placed: ends.get(id(placed), max([0.0] + [d['x'] + d['width'] for d in placed.values()]))
            axis = 0.3 + max(extent(halves[k]) + GAP + extent(middles[k]) / 2 for k in orders)
            for kind in orders:
                shift = axis - extent(middles[kind]) / 2 - GAP - extent(halves[kind])
                for d in halves[kind].values():
                    d['x'] += shift
                    self.devices[d['name']] = d
                    self.devices[mirror[d['name']]] = self.mirrored(d, mirror[d['name']], axis)
                start = axis - extent(middles[kind]) / 2
                for d in middles[kind].values():
                    d['x'] += start
                    self.devices[d['name']] = d
            self.axis = axis
        for name, finger in contact.items():
            d = self.devices[name]
            d['contact'] = finger
            if mirror and name in mirror:
                self.devices[mirror[name]]['contact'] = len(d['spans']) - 1 - finger
        for d in self.devices.values():
            base = d['cell']
            for column in sorted(d['strip']):
                base = self.block.variant(base, d['columns'][column])
            d['cell'] = base
            for k in d['strip_shared']:
                self.shared.add((d['name'], k))
        h = {kind: max([0.3] + [d['h'] for d in self.devices.values() if d['kind'] == kind]) for kind in SUPPLY}
        self.a0 = 0.84
        self.gate = {'nmos': self.a0 + h['nmos'] + PAD}
        self.gate['pmos'] = self.gate['nmos'] + (channel - 1) * LANE
        self.p1 = self.gate['pmos'] + PAD + h['pmos']
        self.height = snap(self.p1 + 0.835)
        self.h = h
        self.width = max(d['x'] + d['width'] for d in self.devices.values()) + 0.3
        self.tracks = {f'c{i}': self.gate['nmos'] + i * LANE for i in range(channel)}
        for i in range(4):
            self.tracks[f'n{i}'] = self.a0 + 0.15 + i * PITCH
            self.tracks[f'p{i}'] = self.p1 - 0.15 - i * PITCH
        self.tracks['nb'] = self.a0 - 0.29
        self.tracks['pb'] = self.p1 + 0.29

    def device(self, name, kind, roles=None):
        kind_, d, g, s, w, l = self.block.devices[name]
        assert kind_ == kind, name
        ng = fingers(w, self.tallest[kind])
        cell = self.block.pcell(kind, w, l, ng)
        box, columns, spans = pcell_shape(cell)
        roles = roles or ['s' if k % 2 == 0 else 'd' for k in range(len(columns))]
        return dict(name=name, kind=kind, g=g, roles=roles, terminals={'s': s, 'd': d}, cell=cell, box=box,
                    x=0.0, h=box[3] - box[1], width=box[2] - box[0], columns=columns, spans=spans,
                    contact=len(spans) // 2, strip=set(), strip_shared=set())

    @staticmethod
    def nets_of(device):
        return [device['terminals'][role] for role in device['roles']]

    def swap(self, device):
        device['roles'] = ['d' if role == 's' else 's' for role in device['roles']]

    def arrange(self, kind, order, x):
        placed = {}
        for item in order:
            if isinstance(item, (int, float)):
                assert item >= x - 1e-6, f'{self.block.name}: {kind} devices overlap at {item}'
                x = item
                continue
            if isinstance(item, str) and item.startswith('+'):
                x += float(item)
                continue
            group = item if isinstance(item, tuple) else (item,)
            previous = None
            for i, name in enumerate(group):
                device = self.device(name, kind)
                nets = self.nets_of(device)
                if previous is None and len(group) > 1:
                    after = self.block.devices[group[1]]
                    if nets[-1] not in (after[1], after[3]):
                        self.swap(device)
                    assert self.nets_of(device)[-1] in (after[1], after[3]), f'{name} and {group[1]} share no diffusion'
                if previous is not None:
                    shared = self.nets_of(previous)[-1]
                    if nets[0] != shared:
                        self.swap(device)
                    assert self.nets_of(device)[0] == shared, f'{previous["name"]} and {name} share no diffusion'
                    x = previous['x'] + (previous['columns'][-1] - previous['box'][0]) - (device['columns'][0] - device['box'][0])
                    last = len(previous['columns']) - 1
                    assert abs(device['h'] - previous['h']) < 1e-6, f'{previous["name"]} and {name} differ in width'
                    device['strip'].add(0)
                    if shared not in self.nets and shared not in SUPPLY.values():
                        previous['strip'].add(last)
                    device['strip_shared'].add(0)
                    previous['strip_shared'].add(last)
                device['x'] = x
                placed[name] = device
                previous = device
                x += device['width'] + GAP
        self.end = x
        return placed

    def mirrored(self, left, name, axis):
        device = self.device(name, left['kind'], list(reversed(left['roles'])))
        assert device['width'] == left['width'] and device['h'] == left['h'], f'{name} differs from {left["name"]}'
        last = len(left['columns']) - 1
        device['x'] = 2 * axis - left['x'] - left['width']
        device['strip'] = {last - k for k in left['strip']}
        device['strip_shared'] = {last - k for k in left['strip_shared']}
        device['contact'] = len(left['spans']) - 1 - left['contact']
        return device

    def shift(self, dx):
        for d in self.devices.values():
            d['x'] += dx
        self.axis += dx
        self.width += dx

    def gate_x(self, name):
        d = self.devices[name]
        a, b = d['spans'][d['contact']]
        return snap(d['x'] + (a + b) / 2 - d['box'][0])

    def column_x(self, name, net):
        d = self.devices[name]
        return [snap(d['x'] + c - d['box'][0]) for c, n in zip(d['columns'], self.nets_of(d)) if n == net]

    def track(self, net, kind):
        """The y of a net's track for the terminals of one kind: 'nmos', 'pmos' or 'gate'."""
        tracks = self.nets.get(net)
        name = tracks and tracks[{'nmos': 0, 'gate': 1, 'pmos': 2}[kind]]
        if not name:
            raise KeyError(f'{self.block.name}: {net} has no {kind} track')
        return self.tracks[name]

    def draw(self, sheet, landings):
        M1 = METAL[1]
        W, H = self.width, self.height
        sheet.rect(M1, 0, -0.22, W, 0.22, 'vss')
        sheet.rect(M1, 0, H - 0.22, W, H + 0.22, 'vdd')
        for y, ntap in ((0, False), (H, True)):
            if ntap and getattr(self, 'bare', False):
                continue
            sheet.rect(ACTIV, 0, y - 0.15, W, y + 0.15)
            if not ntap:
                sheet.rect(PSD, -0.03, y - 0.18, W + 0.03, y + 0.18)
            count = int((W - 0.30) // 0.48) + 1
            start = W / 2 - (count - 1) * 0.24
            for i in range(count):
                xc = start + i * 0.48
                sheet.rect(CONT, xc - 0.08, y - 0.08, xc + 0.08, y + 0.08)
        p_low = self.p1 - self.h['pmos']
        sheet.rect(NWELL, -0.24, p_low - 0.31, W + 0.24, H + 0.39)
        sheet.rect(PSD, 0.0, p_low - 0.3, W, self.p1 + 0.3)

        for device in self.devices.values():
            n = device['kind'] == 'nmos'
            x, box = device['x'], device['box']
            y0 = self.a0 if n else self.p1 - device['h']
            top = y0 + device['h']
            sheet.place(device['cell'], x - box[0], y0 - box[1])
            rail, supply = (0.0, 'vss') if n else (H, 'vdd')

            # gate: fingers strapped at the pad level, contacted at the middle finger, jumper to its track
            spans = [(x + a - box[0], x + b - box[0]) for a, b in device['spans']]
            gy = self.gate[device['kind']]
            edge = top if n else y0
            for a, b in spans:
                sheet.rect(POLY, a, min(edge, gy), b, max(edge, gy))
            a, b = spans[device['contact']]
            gx = (a + b) / 2
            sheet.rect(POLY, spans[0][0], gy - 0.15, spans[-1][1], gy + 0.15)
            sheet.rect(POLY, gx - 0.15, gy - 0.15, gx + 0.15, gy + 0.15)
            sheet.rect(CONT, gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08)
            sheet.rect(M1, gx - 0.13, gy - 0.18, gx + 0.13, gy + 0.18, device['g'])
            spot = self.where.get(device['name'], '')
            part = spot.partition('/')[2]
            ty = self.tracks[spot.partition('/')[0]] if spot.partition('/')[0] else self.track(device['g'], 'gate')
            if abs(ty - gy) > 1e-6:
                sheet.rect(M1, gx - 0.08, min(ty, gy), gx + 0.08, max(ty, gy), device['g'])
            sheet.via(1, gx, ty, device['g'], upright=True, upper=False)
            landings.setdefault((ty, device['g'] + ('/' + part if part else '')), []).append(gx)

            # sources and drains
            for k, (column, net) in enumerate(zip(device['columns'], self.nets_of(device))):
                cx = x + column - box[0]
                if net not in self.nets and net != supply:
                    assert (device['name'], k) in self.shared, f'{self.block.name}: {net} has no track'
                    continue
                if net == supply:
                    sheet.rect(M1, cx - 0.08, min(rail, y0 + 0.1), cx + 0.08, max(rail, top - 0.1), net)
                    continue
                spot = self.where.get((device['name'], net), '')
                part = spot.partition('/')[2]
                ty = self.tracks[spot.partition('/')[0]] if spot.partition('/')[0] else self.track(net, device['kind'])
                low, high = min(y0, ty - 0.145), max(top, ty + 0.145)
                if high - low < 0.57:
                    low, high = (high - 0.57, high) if n else (low, low + 0.57)
                limit = self.gate['nmos'] - 0.36 if n else self.gate['pmos'] + 0.36
                assert (high <= limit + 1e-6) if n else (low >= limit - 1e-6), f'{device["name"]}: {net} track too near the gates'
                sheet.rect(M1, cx - 0.08, low, cx + 0.08, high, net)
                sheet.via(1, cx, ty, net, upright=True, upper=False)
                landings.setdefault((ty, net + ('/' + part if part else '')), []).append(cx)


class Block:
    """A block drawn as rows of devices from its netlist, the rows stacked and mirrored so that
    neighbours share a rail. jumpers: (net, x, [(row, track), ...]) on metal3."""

    def __init__(self, name, pcells, variants):
        self.name = name
        self.ports, self.devices = read_block(name)
        self.pcells, self.variants = pcells, variants
        self.cell = None

    def pcell(self, kind, w, l, ng):
        return self.pcells[mos_name(kind, round(w, 3), l, ng)]

    def variant(self, cell, x):
        name = f'{cell.name}_x{round(x * 1000)}'
        if name not in self.variants:
            self.variants[name] = without_column(cell, x)
        return self.variants[name]

    def build(self, rows, jumpers=(), pins={}, first_flip=False, links=(), bare=False):
        drawing = Drawing(self.name)
        top = Sheet(drawing)
        self.rows, self.base = rows, []
        y, width = 0.0, max(r.width for r in rows)
        landings = {}
        for i, row in enumerate(rows):
            row.width = width
            flip = (i % 2 == 1) != first_flip
            base = y + row.height if flip else y
            self.base.append((base, flip))
            sheet = top.frame(0, base, flip_y=flip)
            marks = {}
            row.bare = bare and i == 0
            row.draw(sheet, marks)
            for (ty, net), xs in marks.items():
                landings.setdefault((i, ty, net), []).extend(xs)
            y += row.height
        self.width, self.height = width, y
        self.access = {}
        for key, x, ends in jumpers:
            net = key.partition('/')[0]
            ys = []
            for i, track in ends:
                if i is None:
                    ys.append(track)
                    continue
                base, flip = self.base[i]
                ty = self.rows[i].tracks[track] if track not in ('vss', 'vdd') else (0.0 if track == 'vss' else self.rows[i].height)
                yy = base - ty if flip else base + ty
                ys.append(yy)
                if track in ('vss', 'vdd'):
                    top.via(1, x, yy, net)
                    top.rect(METAL[2], x - 0.28, yy - 0.13, x + 0.28, yy + 0.13, net)
                    top.via(2, x, yy, net, upright=False, upper=True)
                else:
                    landings.setdefault((i, ty, key), []).append(x)
                    top.via(2, x, yy, net, upright=False, upper=True)
            low, high = min(ys) - 0.145, max(ys) + 0.145
            if high - low < 0.75:
                low, high = (low + high) / 2 - 0.375, (low + high) / 2 + 0.375
            top.rect(METAL[3], x - 0.105, low, x + 0.105, high, net)
            self.access.setdefault(net, []).append((3, x, low, x, high))
        def block_y(i, track):
            base, flip = self.base[i]
            ty = self.rows[i].tracks[track.partition('/')[0]]
            return base - ty if flip else base + ty

        for net, y, points in links:
            if y is None:
                y = block_y(points[0][1], points[0][2])
            elif isinstance(y, tuple):
                y = block_y(y[0], y[1]) + y[2]
            xs = []
            for x, i, track in points:
                base, flip = self.base[i]
                ty = self.rows[i].tracks[track.partition('/')[0]]
                yy = base - ty if flip else base + ty
                landings.setdefault((i, ty, net + ('/' + track.partition('/')[2] if '/' in track else '')), []).append(x)
                top.via(2, x, yy, net, upright=False, upper=True)
                low, high = min(yy, y) - 0.145, max(yy, y) + 0.145
                if high - low < 0.69:
                    low, high = (low + high) / 2 - 0.345, (low + high) / 2 + 0.345
                top.rect(METAL[3], x - 0.105, low, x + 0.105, high, net)
                top.via(3, x, y, net, upright=True, upper=False)
                xs.append(x)
            top.rect(METAL[4], min(xs) - 0.145, y - 0.105, max(xs) + 0.145, y + 0.105, net)
            self.access.setdefault(net, []).append((4, min(xs), y, max(xs), y))
        for (i, ty, key), xs in landings.items():
            net = key.partition('/')[0]
            base, flip = self.base[i]
            yy = base - ty if flip else base + ty
            low, high = min(xs) - 0.145, max(xs) + 0.145
            if high - low < 0.75:
                low, high = (low + high) / 2 - 0.375, (low + high) / 2 + 0.375
            top.rect(METAL[2], low, yy - 0.105, high, yy + 0.105, net)
            self.access.setdefault(net, []).append((2, low, yy, high, yy))
        for net in self.ports:
            if net in ('vdd', 'vss'):
                continue
            level, x0, y0, x1, y1 = pins.get(net) or max(self.access[net], key=lambda a: a[0])
            if level == 3:
                top.rect((METAL[3][0], 2), x0 - 0.1, y0, x1 + 0.1, y1)
            else:
                top.rect((METAL[level][0], 2), x0, y0 - 0.1, x1, y1 + 0.1)
            top.label(net, level, (x0 + x1) / 2, (y0 + y1) / 2)
        for i, (base, flip) in enumerate(self.base):
            for rail, net in ((0.0, 'vss'), (self.rows[i].height, 'vdd')):
                yy = base - rail if flip else base + rail
                top.rect((METAL[1][0], 2), 0, yy - 0.22, min(2.0, width), yy + 0.22)
                top.label(net, 1, min(1.0, width / 2), yy)
        check(top.shapes, self.name)
        self.shapes = top.shapes
        self.cell = drawing.cell
        return self


# blocks
def draw_mux(pcells, variants):
    """Short leg end from the left onto the short gates, long gates on the right half; the selects
    come from above. The two branches and their drain restores mirror each other about the middle
    of the select devices, so that each drain's jumper sits as far from its select as the other."""
    block = Block('wrasa_mux', pcells, variants)
    row = Row(block,
              n=['xnis', 'xnss', 'xnsl', 'xnil', 9.17, 'xno'],
              p=['xppx2', 1.87, 'xpps', 4.43, 'xppl', 5.49, 'xppx1', 'xpcx', 'xpo'],
              channel=3,
              nets={'short': (None, 'c1', None), 'long': (None, 'c1', None), 'sel_short': (None, 'c0', None),
                    'sel_long': (None, 'c0', None), 'clrb': (None, 'c2', None), 'x': ('n1', 'c2', 'p2'),
                    'ps': ('n0', None, 'p0'), 'pl': ('n0', None, 'p0'), 'out': ('n0', None, 'p0'),
                    'kx': (None, None, 'p1')})
    top = row.height
    jumpers = [('ps', 1.3, [(0, 'n0'), (0, 'p0')]), ('pl', 5.84, [(0, 'n0'), (0, 'p0')]),
               ('x', 3.3, [(0, 'n1'), (0, 'p2')]), ('x', 8.6, [(0, 'c2'), (0, 'p2')]),
               ('out', 10.25, [(0, 'n0'), (0, 'p0')]),
               ('sel_short', 2.785, [(0, 'c0'), (None, top)]), ('sel_long', 4.355, [(0, 'c0'), (None, top)])]
    return block.build([row], jumpers)


def draw_flag(pcells, variants):
    """The two leg inputs on the axis, each select input at its own end, the store on the left and the
    release on the right."""
    block = Block('wrasa_flag', pcells, variants)
    row = Row(block,
              n=['xng1', ('xnk', 'xnkc', 'xnd'), 'xnf', 'xnb', ('xnra', 'xnrb'), 'xngs', ('xnr1', 'xnr2', 'xnr3'),
                 ('xng3', 'xng2')],
              p=['xpg1', 2.38, 'xpd', 'xpc', 5.01, 'xpk', 6.5, ('xpf', 'xpb'), 8.7, ('xpr1', 'xpr2', 'xpr3'),
                 ('xpg3', 'xpg2')],
              channel=6,
              nets={'short_a': (None, 'c5', None), 'short_b': (None, 'c5', None), 'ref_a': (None, 'c0', None),
                    'ref_b': (None, 'c1', None), 'flag': ('n0', 'c1', 'pb'), 'flagb': ('n2', 'c2', 'p0'),
                    'dclkb': ('n0', 'c3', 'p0'), 'rel': ('n0', 'c3', 'p0'), 'g': ('n1', 'c4', 'pb'), 'clr': (None, 'c4', None),
                    'dclk': (None, 'c0', None), 'relb': ('n0', None, 'p0'), 'nb': ('nb', None, None), 'g1': (None, None, 'p1')},
              where={'xnd': 'c0/l', 'xpd': 'c0/l', 'xnr3': 'c0/r', 'xpr3': 'c0/r'})
    jumpers = [('g', 8.6, [(0, 'n1'), (0, 'pb'), (0, 'c4')]), ('flag', 4.3, [(0, 'n0'), (0, 'pb'), (0, 'c1')]),
               ('flagb', 5.0, [(0, 'n2'), (0, 'p0'), (0, 'c2')]), ('dclkb', 2.9, [(0, 'n0'), (0, 'p0'), (0, 'c3')]),
               ('rel', 9.75, [(0, 'n0'), (0, 'p0'), (0, 'c3')]), ('relb', 7.4, [(0, 'n0'), (0, 'p0')])]
    links = [('dclk', None, [(3.4, 0, 'c0/l'), (11.0, 0, 'c0/r')])]
    return block.build([row], jumpers, links=links)


def draw_latch(pcells, variants):
    block = Block('wrasa_latch', pcells, variants)
    row = Row(block,
              n=['xns', ('xnqb', 'xnq'), 'xnr'],
              p=[1.87, ('xpqb', 'xpq')],
              channel=3,
              nets={'s': (None, 'c0', None), 'r': (None, 'c0', None), 'q': ('n0', 'c1', 'p0'), 'qb': ('n0', 'c2', 'p0')})
    jumpers = [('q', 3.5, [(0, 'n0'), (0, 'p0'), (0, 'c1')]), ('qb', 1.6, [(0, 'n0'), (0, 'p0'), (0, 'c2')])]
    return block.build([row], jumpers)


def draw_trim(pcells, variants):
    """Each side's capacitors in one row sharing their grounded diffusion, 4, 2, 4, 1, dummy, 4, 2, 4,
    so that the weights share a centroid; the switches inside them and the bit inverters on the axis,
    joined to the switches over metal4."""
    block = Block('wrasa_trim', pcells, variants)
    kind, d, g, s, w, l = block.devices['xc0p']
    for side in 'pn':
        block.devices[f'xcd{side}'] = (kind, 'vss', 'vss', 'vss', w, l)
    caps = ('xc2p0', 'xc1p0', 'xc2p1', 'xc0p', 'xcdp', 'xc2p2', 'xc1p1', 'xc2p3')
    mirror = {name: name[:3] + 'n' + name[4:] for name in caps}
    mirror.update({f'xsp{b}{k}': f'xsn{b}{k}' for b in '012' for k in 'np'})
    row = Row(block,
              n=[caps, 'xsp2n', 'xsp1n', 'xsp0n'],
              p=['xsp2p', 'xsp1p', 'xsp0p', '+0.55'],
              middle={'nmos': ['+0.9', 'xni2', '+0.3', 'xni1', '+0.3', 'xni0', '+0.9'],
                      'pmos': ['+0.9', 'xpi2', '+0.3', 'xpi1', '+0.3', 'xpi0', '+0.9']},
              mirror=mirror, channel=5, tallest=(1.5, 1.0),
              nets={**{f'c{b}{k}': t for k in 'pn' for b, t in (('2', ('n0', 'c1', 'p0')), ('1', ('n2', 'c2', 'p1')),
                                                                   ('0', ('n0', 'c3', 'p0')))},
                    'tp': ('n1', None, 'pb'), 'tn': ('n1', None, 'pb'), 'vss': (None, 'c0', None),
                    **{f't{b}': (None, 'c4', None) for b in '012'}, **{f't{b}b': ('n0', 'c0', 'p0') for b in '012'}},
              where={**{f'xsp{b}p': f'c4/{b}' for b in '012'}, **{f'xsn{b}n': f'c0/{b}' for b in '012'},
                     **{f'xsn{b}p': f'c4/{b}' for b in '012'}, 'xcdp': 'c0/p', 'xcdn': 'c0/n'})
    axis = row.axis
    left = lambda x: x
    right = lambda x: snap(2 * axis - x)
    jumpers = []
    for side, at, cap in (('p', left, 'xsp'), ('n', right, 'xsn')):
        jumpers += [(f'c2{side}', at(left(row.column_x('xsp2n', 'c2p')[0]) - 0.55), [(0, 'n0'), (0, 'p0'), (0, 'c1')]),
                    (f'c1{side}', at(row.column_x('xsp2n', 'c2p')[0] - 1.05), [(0, 'n2'), (0, 'p1'), (0, 'c2')]),
                    (f'c0{side}', at(row.column_x('xsp0n', 'c0p')[-1] + 0.68), [(0, 'n0'), (0, 'p0'), (0, 'c3')]),
                    (f't{side}', at(row.column_x('xsp0n', 'c0p')[-1] + 1.18), [(0, 'n1'), (0, 'pb')]),
                    (f'vss/{side}', at(row.gate_x('xcdp') + 0.3), [(0, 'c0'), (0, 'vss')])]
    links = []
    for k, b in enumerate('210'):
        middle = row.gate_x(f'xni{b}')
        drain = row.column_x(f'xni{b}', f't{b}b')[0]
        links.append((f't{b}', (0, 'c4', 0.5 + 0.88 * k), [(row.gate_x(f'xsp{b}p'), 0, f'c4/{b}'), (middle - 0.3, 0, 'c4'),
                                                 (row.gate_x(f'xsn{b}n'), 0, f'c0/{b}')]))
        links.append((f't{b}b', (0, 'c4', 0.94 + 0.88 * k), [(row.gate_x(f'xsp{b}n'), 0, 'c0'), (drain + 0.1, 0, 'n0'),
                                                        (drain + 0.1, 0, 'p0'), (row.gate_x(f'xsn{b}p'), 0, f'c4/{b}')]))
    return block.build([row], jumpers, links=links)


PD_MIRROR = {'xnip': 'xnin', 'xpip1': 'xpin1', 'xpip2': 'xpin2', 'xncp': 'xncn', 'xpcp': 'xpcn', 'xpsp1': 'xpsn1',
             'xpsp2': 'xpsn2', 'xnfp': 'xnfn', 'xpfp': 'xpfn', 'xpgp1': 'xpgn1', 'xpgp2': 'xpgn2', 'xprp': 'xprn',
             'xptrp': 'xptrn', 'xpfrp': 'xpfrn', 'xpop': 'xpon', 'xnop': 'xnon', 'xhla': 'xhlb', 'xpla1': 'xplb1',
             'xpla2': 'xplb2', 'xnla1': 'xnlb1', 'xnla2': 'xnlb2', 'xhsa': 'xhsb', 'xpsa1': 'xpsb1', 'xpsa2': 'xpsb2',
             'xpsa3': 'xpsb3', 'xnsa3': 'xnsb3', 'xnsa1': 'xnsb1', 'xnsa2': 'xnsb2', 'xnlac': 'xnlbc', 'xnsac': 'xnsbc'}


def draw_pd(pcells, variants):
    """Select drivers in the lower row, each side's over its own MUX, with the cal inverter on the
    axis; the arbiter core, its filter and resets in the upper row. Side a is on the left."""
    block = Block('wrasa_pd', pcells, variants)
    cleared = ('xnsac', 'xnlac', 'xhsa', 'xhla')
    where = {**{n: 'c0/a' for n in cleared}, **{PD_MIRROR[n]: 'c0/b' for n in cleared},
             **{n: 'c1/a' for n in ('xnsa3', 'xpsa3')}, **{PD_MIRROR[n]: 'c1/b' for n in ('xnsa3', 'xpsa3')}}
    drivers = Row(block,
                  n=['xnsac', ('xnsa2', 'xnsa1', 'xnsa3'), 'xnlac', 5.22, ('xnla2', 'xnla1'), 'xnop'],
                  p=[('xpsa2', 'xpsa3', 'xhsa'), 'xpsa1', ('xhla', 'xpla1'), 'xpla2', 'xpop'],
                  middle={'nmos': ['xncal'], 'pmos': ['xpcal']}, mirror=PD_MIRROR, channel=5, tallest=(1.0, 1.5),
                  nets={'clr': (None, 'c0', None), 'relb': (None, 'c1', None), 'cal': (None, 'c1', None),
                        'fn': (None, 'c2', None), 'fp': (None, 'c3', None), 'calb': ('n1', 'c4', 'p1'),
                        'short_a': ('n0', None, 'p1'), 'short_b': ('n0', None, 'p1'), 'long_a': ('n0', None, 'p0'),
                        'long_b': ('n0', None, 'p0'), 'op': ('n0', None, 'p0'), 'on': ('n0', None, 'p0'),
                        'hsa': (None, None, 'p2'), 'hsb': (None, None, 'p2'), 'kla': (None, None, 'p2'),
                        'klb': (None, None, 'p2'), 'hla': (None, None, 'pb'), 'hlb': (None, None, 'pb')},
                  where=where)
    # the inputs change tracks on the axis, so that each sees both tracks over one half
    left = {'xnip', 'xpip1', 'xpip2', 'xpsp1', 'xpsp2', 'xpgp1', 'xpgp2'}
    crossed = {}
    for name in left:
        gate = block.devices[name][2]
        crossed[name] = 'c1/l' if gate == 'ip' else 'c0/l'
        mate = PD_MIRROR[name]
        crossed[mate] = 'c0/r' if block.devices[mate][2] == 'ip' else 'c1/r'
    core = Row(block,
               n=['xnip', 'xncp', 'xnfp', '+0.03'],
               p=[('xpip1', 'xpip2'), 'xptrp', ('xpsp1', 'xpsp2', 'xprp'), 'xpcp', ('xpgp1', 'xpgp2'), 'xpfrp', 'xpfp'],
               mirror=PD_MIRROR, channel=4, tallest=(1.25, 1.0),
               nets={'in': (None, 'c0', None), 'ip': (None, 'c1', None), 'xn': ('n1', 'c2', 'p0'), 'xp': ('n1', 'c2', 'p0'),
                     'clrb': (None, 'c3', None), 'tp': ('n0', None, 'p0'), 'tn': ('n0', None, 'p0'),
                     'fp': ('n0', None, 'p0'), 'fn': ('n0', None, 'p0')},
               where=crossed)
    axis = max(drivers.axis, core.axis)
    for row in (drivers, core):
        row.shift(axis - row.axis)
    mirror = lambda x: snap(2 * axis - x)
    jumpers = []
    for a, b in (('a', 'b'), ('b', 'a')):
        at = (lambda x: x) if a == 'a' else mirror
        sa, la = f'short_{a}', f'long_{a}'
        jumpers += [(sa, at(drivers.column_x('xnsa3', 'short_a')[0] + 0.5), [(0, 'n0'), (0, 'p1')]),
                    (la, at(drivers.column_x('xnla2', 'long_a')[0] + 0.28), [(0, 'n0'), (0, 'p0')]),
                    ('op' if a == 'a' else 'on', at(drivers.column_x('xnop', 'op')[0] + 0.21), [(0, 'n0'), (0, 'p0')]),
                    ('tp' if a == 'a' else 'tn', at(core.column_x('xnip', 'tp')[0] - 2.2), [(1, 'n0'), (1, 'p0')]),
                    ('xp' if a == 'a' else 'xn', at(core.column_x('xnip', 'tp')[-1] - 0.2), [(1, 'n1'), (1, 'p0')]),
                    ('fp' if a == 'a' else 'fn', at(core.column_x('xnfp', 'fp')[0] - 0.36), [(1, 'n0'), (1, 'p0'), (0, 'c3' if a == 'a' else 'c2')])]
    jumpers.append(('calb', axis, [(0, 'n1'), (0, 'p1'), (0, 'c4')]))
    jumpers += [('vdd', x, [(0, 'vdd'), (1, 'vdd')]) for x in (1.0, mirror(1.0))]
    drop = snap(core.column_x('xnip', 'tp')[-1] - 0.2)
    cross = snap(core.gate_x('xncn') + 1.0)
    links = [('xp', (1, 'c2', 0.5), [(drop, 1, 'n1'), (cross, 1, 'c2')]),
             ('xn', (1, 'c2', 1.0), [(mirror(drop), 1, 'n1'), (mirror(cross), 1, 'c2')]),
             ('clr', None, [(snap(drivers.gate_x('xnsac') - 1.2), 0, 'c0/a'), (mirror(drivers.gate_x('xnsac') - 1.2), 0, 'c0/b')]),
             ('relb', (0, 'c1', -1.6), [(snap(drivers.gate_x('xnsa3') + 0.05), 0, 'c1/a'),
                                         (mirror(drivers.gate_x('xnsa3') + 0.05), 0, 'c1/b')]),
             ('ip', (1, 'c0', -0.5), [(axis - 0.25, 1, 'c1/l'), (axis + 0.7, 1, 'c0/r')]),
             ('in', (1, 'c0', -0.95), [(axis - 0.7, 1, 'c0/l'), (axis + 0.25, 1, 'c1/r')])]
    return block.build([drivers, core], jumpers, first_flip=True, links=links, bare=True)


BLOCK_DRAWINGS = {'wrasa_pd': draw_pd, 'wrasa_trim': draw_trim, 'wrasa_mux': draw_mux, 'wrasa_flag': draw_flag, 'wrasa_latch': draw_latch}


def block_devices():
    """Every device variant a row of any allowed height may draw."""
    wanted = set()
    for name in ('wrasa_pd', 'wrasa_trim', 'wrasa_latch', 'wrasa_mux', 'wrasa_flag'):
        for kind, d, g, s, w, l in read_block(name)[1].values():
            wanted |= {(kind, w, l, fingers(w, tallest)) for tallest in HEIGHTS}
    return wanted


# stage 3
LEG_GAP = 2.0
DIRECTION = {2: False, 3: True, 4: False, 5: True}


def stage_words():
    lines = (ROOT / 'netlist' / 'wrasa_stage3.sp').read_text().splitlines()
    return [line.split('$')[0].split() for line in lines if line.lower().startswith('x')]


def stage_units(path):
    """Unit names of one path of the stage netlist in chain order, without the path prefix."""
    names = [words[0][len(path) + 2:] for words in stage_words() if words[-1] == 'wrasa_unit' and words[0].startswith(f'x{path}_')]
    return [n for n in names if n.startswith('r')] + [n for n in names if n.startswith('l')]


def leg_clear_device():
    sizes = {tuple(float(w.split('=')[1].rstrip('u')) for w in words[6:8]) for words in stage_words() if words[5] == 'sg13_lv_nmos'}
    assert len(sizes) == 1, sizes
    return ('nmos', *sizes.pop(), 1)


def kit_pins(cell):
    rects = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (8, 2)]
    pins = {}
    for label in cell.labels:
        x, y = label.origin
        for (x0, y0), (x1, y1) in rects:
            if x0 <= x <= x1 and y0 <= y <= y1:
                pins[label.text] = (x0, y0, x1, y1)
    return pins


class Stage:
    """The stage drawing with its placed blocks; every wire it draws is recorded with its net."""

    def __init__(self):
        self.drawing = Drawing('wrasa_stage3')
        self.top = Sheet(self.drawing)

    def put(self, item, x, y, flip_x=False, flip_y=False, name='', nets={}):
        frame = self.top.frame(x, y, flip_x, flip_y)
        frame.place(item.cell if isinstance(item, Block) else item, 0, 0)
        frame.block = item if isinstance(item, Block) else None
        if frame.block:
            ports = set(item.ports)
            rename = lambda net: nets.get(net, net) if net in ports else f'{name}.{net}'
            for layer, x0, y0, x1, y1, net in item.shapes:
                (a, b), (c, d) = frame.at(x0, y0), frame.at(x1, y1)
                self.top.shapes.append((layer, min(a, c), min(b, d), max(a, c), max(b, d), rename(net)))
        return frame

    def access(self, frame, net, level=None):
        """Where a placed block's net may be reached: (level, x0, y0, x1, y1) in stage units."""
        found = []
        for lev, x0, y0, x1, y1 in frame.block.access[net]:
            if level is None or lev == level:
                (a, b), (c, d) = frame.at(x0, y0), frame.at(x1, y1)
                found.append((lev, min(a, c), min(b, d), max(a, c), max(b, d)))
        return found

    def pad(self, level, x, y, net):
        """A pad on a metal between two vias, large enough for the minimum area: along the metal's
        direction, but square on metal2, whose tracks in the blocks sit close."""
        dx, dy = (0.19, 0.19) if level == 2 else (0.105, 0.345) if DIRECTION[level] else (0.345, 0.105)
        self.top.rect(METAL[level], x - dx, y - dy, x + dx, y + dy, net)

    def stack(self, x, y, low, high, net):
        for level in range(low, high):
            upright = DIRECTION.get(level, False)
            self.top.via(level, x, y, net, upright=upright, upper=DIRECTION[level + 1])
        for level in range(low + 1, high):
            self.pad(level, x, y, net)

    def path(self, net, *points):
        """Wires between successive points (x, y, level), on one level or through a stack at one place."""
        for (x0, y0, l0), (x1, y1, l1) in zip(points, points[1:]):
            if l0 == l1:
                assert x0 == x1 or y0 == y1, (net, x0, y0, x1, y1)
                a, b, c, d = min(x0, x1) - 0.105, min(y0, y1) - 0.105, max(x0, x1) + 0.105, max(y0, y1) + 0.105
                if l0 > 1 and max(c - a, d - b) < 0.69:
                    grow = (0.69 - max(c - a, d - b)) / 2
                    a, b, c, d = (a - grow, b, c + grow, d) if c - a > d - b else (a, b - grow, c, d + grow)
                self.top.rect(METAL[l0], a, b, c, d, net)
            else:
                assert (x0, y0) == (x1, y1), (net, x0, y0, x1, y1)
                self.stack(x0, y0, min(l0, l1), max(l0, l1), net)

    def pin(self, net, level, x, y):
        self.top.rect((METAL[level][0], 2), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.top.label(net, level, x, y)


def leg_clear(top, cell, sign, edge, base, net):
    """The clear NMOS of a leg end in the gap on the axis side of the unit whose output is at edge: drain
    to the unit's output run, gate down to the clr track and source to the vss rail under it."""
    M1, M2 = METAL[1], METAL[2]
    frame = top.frame(sign * (edge - 0.45), base + 1.0, flip_x=sign > 0)
    frame.place(cell, 0, 0)
    at = lambda u, y: (sign * (edge - u), base + y)
    box = lambda layer, u0, y0, u1, y1, net=None: top.rect(layer, *at(u0, y0), *at(u1, y1), net)
    box(M1, 0.52, 1.3, 0.68, 2.29, net)
    box(M1, 0.0, 2.13, 0.68, 2.29, net)
    box(M1, 1.03, 0.0, 1.19, 1.3, 'vss')
    box(POLY, 0.79, 0.47, 0.92, 0.85)
    box(POLY, 0.45, 0.47, 0.92, 0.77)
    box(CONT, 0.52, 0.54, 0.68, 0.70)
    box(M1, 0.45, 0.44, 0.75, 0.80, 'clr')
    top.via(1, *at(0.6, 0.62), 'clr', upright=True)
    box(M2, 0.5, -0.1, 0.7, 0.72, 'clr')


def draw_stage(unit, blocks, pcells, kit):
    """The detector on the axis with its trim above and the MUXes and the flag below; under them the
    flag load between the two banks of units, the legs in the upper row under their own MUX with the
    short leg innermost, the references in the lower row. Paths a and b are mirror images."""
    stage = Stage()
    top = stage.top
    path = stage.path
    pd, mux, flag, trim, latch = (blocks[n] for n in ('wrasa_pd', 'wrasa_mux', 'wrasa_flag', 'wrasa_trim', 'wrasa_latch'))
    W, Hu = UNIT_WIDTH, UNIT_HEIGHT
    M1, M2 = METAL[1], METAL[2]

    # centre column, the MUXes mirrored so that their short inputs face the flag
    f_pd = stage.put(pd, -pd.rows[0].axis, 0.0, name='xpd', nets={'ip': 'a_in', 'in': 'b_in'})
    f_flag = stage.put(flag, -flag.width / 2, -flag.height, name='xflag', nets={'ref_a': 'a_ref', 'ref_b': 'b_ref'})
    f_mux = {p: stage.put(mux, sign * flag.width / 2, -mux.height, flip_x=sign < 0, name=f'xmux_{p}',
                          nets={'short': f'{p}_ref', 'long': f'{p}_long', 'sel_long': f'long_{p}', 'sel_short': f'short_{p}',
                                'out': f'{p}_out'})
             for p, sign in (('a', -1), ('b', 1))}
    f_load = stage.put(flag, -flag.width / 2, -flag.height, flip_y=True, name='xflag_load',
                       nets={'ref_a': 'a_long', 'ref_b': 'b_long', 'short_a': 'vdd', 'short_b': 'vdd', 'flag': 'flag_load',
                             'relb': 'relb_load'})
    f_trim = stage.put(trim, -trim.rows[0].axis, pd.height + 0.85, name='xtrim',
                       nets={'t0': 'trim_0', 't1': 'trim_1', 't2': 'trim_2'})
    right = pd.width - pd.rows[0].axis
    middle = pd.rows[0].height
    f_latch = stage.put(latch, right, middle, name='xlatch', nets={'s': 'op', 'r': 'on'})
    dff = kit['sg13g2_dfrbpq_1']
    dff_x = right + latch.width + 0.5
    stage.put(dff, dff_x, middle)
    inverters = [(words[5], words[2], words[1]) for words in stage_words() if words[5].startswith('sg13g2_inv')]
    inv_x = -right - 2.28 - sum(kit[kind].bounding_box()[1][0] - 0.24 for kind, a, y in inverters)
    x = inv_x
    inverter_pins = []
    for kind, a, y in inverters:
        stage.put(kit[kind], x, middle)
        pins = kit_pins(kit[kind])
        inverter_pins.append({pin: (x + (x0 + x1) / 2, middle + (y0 + y1) / 2) for pin, (x0, y0, x1, y1) in pins.items()})
        x += kit[kind].bounding_box()[1][0] - 0.24
    inv_end = x
    riser, spine = snap(inverter_pins[0]['A'][0]), snap(inverter_pins[0]['Y'][0])

    def at(frame, net, level=None, index=0):
        return stage.access(frame, net, level)[index]

    # units: the long leg runs out and back in one row so that it has no fold, and the flag load's well
    # keeps the bank's inner edge away
    top_rail = -flag.height
    u2 = snap(top_rail - 2 * Hu - 0.8)
    band1 = top_rail - 2.21
    inner = snap(flag.width / 2 + 0.24 + 1.8 + 0.24 + 0.1)
    references = [n for n in stage_units('a') if n.startswith('r')]
    longs = [n for n in stage_units('a') if n.startswith('l')]
    upper = references
    lower = ['s'] + longs[::-1]
    clear = pcells[mos_name(*leg_clear_device())]
    ends = {}
    legs = top.frame(0.0, top_rail, flip_y=True)
    for p, sign in (('a', -1), ('b', 1)):
        for i, name in enumerate(upper):
            outer = inner + (i + 1) * W
            frame = top.frame(sign * outer, u2, flip_x=sign > 0)
            frame.place(unit, 0, 0)
            ends[p, name] = (frame.at(W - 0.67, 2.21), frame.at(0.45, 2.21))
            if i == len(upper) - 1:
                frame.rect(M1, 0.305, 2.105, 0.92, 2.315, f'{p}_tap')
        for j, name in enumerate(lower):
            edge = inner + j * W + (LEG_GAP if j else 0.0)
            frame = legs.frame(sign * edge, 0.0, flip_x=sign < 0)
            frame.place(unit, 0, 0)
            ends[p, name] = (frame.at(W - 0.67, 2.21), frame.at(0.45, 2.21))
            if j < 2:
                leg_clear(legs, clear, sign, edge, 0.0, f'{p}_ref' if j == 0 else f'{p}_long')
    span = inner + max(len(upper) * W, LEG_GAP + len(lower) * W)
    clear_local = 1.90 + 0.62 + 1.1
    for side in (-1, 1):
        near = side * inner
        for frame, start in ((legs, side * (flag.width / 2)), (top.frame(0.0, u2), near)):
            frame.rect(M1, start, -0.22, side * span, 0.22, 'vss')
            frame.rect(M1, near, Hu - 0.22, side * span, Hu + 0.22, 'vddl')
            frame.rect(M2, near, clear_local - 0.1, side * span, clear_local + 0.1, 'clrb')
            frame.rect(M2, side * (inner - 1.4) if frame is legs else near, -0.1, side * span, 0.1, 'clr')
        top.rect(M1, near, u2 + Hu, side * span, top_rail - Hu, 'vddl')
        top.rect(NWELL, near - side * 0.24, u2 + 2.21, side * (span + 0.24), top_rail - 2.21)
        top.rect(M1, side * span, u2 - 0.22, side * (span + 1.0), u2 + 0.22, 'vss')
        top.rect(M1, side * span, top_rail - 0.22, side * (span + 1.0), top_rail + 0.22, 'vss')
        top.rect(M1, side * (span + 0.6), u2 - 0.22, side * (span + 1.0), top_rail + 0.22, 'vss')

    clr_y = at(f_pd, 'clr', 4)[2]
    clrb_y = snap(clr_y + 0.465)

    # chains, leg ends and selects; b is the mirror image of a
    for p, m in (('a', -1), ('b', 1)):
        X = lambda x: snap(x if m < 0 else -x)
        r_in = ends[p, upper[0]][0]
        tap = ends[p, upper[-1]][1]
        s_in = ends[p, 's'][0]
        l1_in = ends[p, 'l1'][0]
        ip = [a for a in stage.access(f_pd, 'ip' if p == 'a' else 'in', 2) if a[1] <= X(-7.8) <= a[3]][0]
        path(f'{p}_in', (*r_in, 1), (*r_in, 5), (r_in[0], ip[2], 5), (r_in[0], ip[2], 4), (X(-7.8), ip[2], 4), (X(-7.8), ip[2], 2))
        stage.pin(f'{p}_in', 5, r_in[0], 0.0)
        tap_y = -10.2
        path(f'{p}_tap', (*tap, 1), (*tap, 5), (tap[0], tap_y, 5), (tap[0], tap_y, 4))
        path(f'{p}_tap', (*l1_in, 1), (*l1_in, 3), (l1_in[0], tap_y, 3), (l1_in[0], tap_y, 4), (s_in[0], tap_y, 4),
             (s_in[0], tap_y, 3), (*s_in, 3), (*s_in, 1))

        # leg ends: straight up onto the MUX inputs, across to the flag and the flag load
        short, long = at(f_mux[p], 'short'), at(f_mux[p], 'long')
        ref_x = X(-(inner - 0.15))
        long_x = X(-(inner + W + LEG_GAP - 0.15))
        drop = f_flag.at(6.1 if p == 'a' else 6.6, 0)[0]
        path(f'{p}_ref', (ref_x, band1, 1), (ref_x, band1, 3), (ref_x, short[2], 3), (ref_x, short[2], 2))
        path(f'{p}_ref', (ref_x, -6.0, 3), (ref_x, -6.0, 4), (drop, -6.0, 4), (drop, -6.0, 3), (drop, at(f_flag, f'ref_{p}')[2], 3),
             (drop, at(f_flag, f'ref_{p}')[2], 2))
        # the short leg end runs out as far as the long one on metal4, so both leg ends carry the same wire
        path(f'{p}_ref', (long_x, -6.0, 4), (ref_x, -6.0, 4))
        mux_drop = f_mux[p].at(4.91, 0)[0]
        load_y = at(f_load, f'ref_{p}')[2]
        path(f'{p}_long', (long_x, band1, 1), (long_x, band1, 3), (long_x, -8.6, 3), (long_x, -8.6, 4), (drop, -8.6, 4),
             (drop, -8.6, 3), (drop, load_y, 3), (drop, load_y, 2))
        path(f'{p}_long', (mux_drop, -8.6, 4), (mux_drop, -8.6, 3), (mux_drop, long[2], 3), (mux_drop, long[2], 2))

        # selects
        sel_long, sel_short = at(f_mux[p], 'sel_long', 3), at(f_mux[p], 'sel_short', 3)
        pd_long, pd_short = at(f_pd, f'long_{p}', 3), at(f_pd, f'short_{p}', 3)
        path(f'long_{p}', (sel_long[1], sel_long[4], 3), (sel_long[1], 0.45, 3), (sel_long[1], 0.45, 4),
             (pd_long[1], 0.45, 4), (pd_long[1], 0.45, 3), (pd_long[1], pd_long[2], 3))
        pd_track = min(stage.access(f_pd, f'short_{p}', 2), key=lambda a: a[2])
        path(f'short_{p}', (sel_short[1], sel_short[4], 3), (sel_short[1], pd_track[2], 3), (sel_short[1], pd_track[2], 2),
             (pd_track[1] if p == 'a' else pd_track[3], pd_track[2], 2))
        path(f'short_{p}', (pd_short[1], pd_short[2], 3), (pd_short[1], 0.95, 3))
        flag_sel = at(f_flag, f'short_{p}')
        sel_x = f_flag.at(0.705 if p == 'a' else 11.695, 0)[0]
        path(f'short_{p}', (pd_short[1], 0.95, 3), (pd_short[1], 0.95, 4), (sel_x, 0.95, 4), (sel_x, 0.95, 3),
             (sel_x, flag_sel[2], 3), (sel_x, flag_sel[2], 2))
        stage.pin(f'{p}_out', 3, at(f_mux[p], 'out', 3)[1], -3.0)

        # local clear: the MUX, the unit tracks of both rows
        clrb = at(f_mux[p], 'clrb')
        cx = f_mux[p].at(6.9, 0)[0]
        path('clrb', (cx, clrb_y, 4), (cx, clrb_y, 5), (cx, -1.2, 5), (cx, -1.2, 3), (cx, clrb[2], 3), (cx, clrb[2], 2),
             (clrb[3] if p == 'a' else clrb[1], clrb[2], 2))
        path('clrb', (X(spine), clrb_y, 4), (X(spine), clrb_y, 5), (X(spine), u2 + clear_local, 5), (X(spine), u2 + clear_local, 2))
        path('clrb', (X(spine), top_rail - clear_local, 5), (X(spine), top_rail - clear_local, 2))
        path('clr', (4.4, -10.9, 4), (X(-20.0), -10.9, 4), (X(-20.0), -10.9, 5), (X(-20.0), u2, 5), (X(-20.0), u2, 2))
        path('clr', (X(-20.0), -10.9, 5), (X(-20.0), top_rail, 5), (X(-20.0), top_rail, 2))
        path('clr', (X(-7.9), clr_y, 4), (X(riser), clr_y, 4))

        # supplies beside the MUX and the flag, and up to the trim
        edge = X(-flag.width / 2)
        top.rect(M1, edge + m * 0.375, -flag.height - 0.22, edge - m * 0.125, -mux.height + 0.22, 'vss')
        path('vdd', (X(-10.3), pd.height, 1), (X(-10.3), pd.height, 3), (X(-10.3), f_trim.at(0, trim.height)[1], 3),
             (X(-10.3), f_trim.at(0, trim.height)[1], 1))

    # clear drivers: inputs on one line, outputs on another, to the units and the detector
    a_pins = [p['A'] for p in inverter_pins]
    y_pins = [p['Y'] for p in inverter_pins]
    yy = snap(middle + 1.225)
    xs = [snap(p[0]) for p in y_pins]
    for x in xs:
        path('clrb', (x, yy, 1), (x, yy, 2))
    top.rect(M2, min(xs) - 0.105, yy - 0.105, max(xs) + 0.105, yy + 0.105, 'clrb')
    path('clrb', (xs[0], yy, 2), (xs[0], yy, 5), (xs[0], clrb_y, 5), (xs[0], clrb_y, 4), (-spine, clrb_y, 4))
    pd_clrb = at(f_pd, 'clrb')
    path('clrb', (xs[-1], yy, 2), (xs[-1], yy, 3), (xs[-1], pd_clrb[2], 3), (xs[-1], pd_clrb[2], 4), (-5.5, pd_clrb[2], 4),
         (-5.5, pd_clrb[2], 2))
    ay = snap(a_pins[0][1])
    xa = [snap(p[0]) for p in a_pins]
    for x in xa[1:]:
        path('clr', (x, ay, 1), (x, ay, 2))
    path('clr', (riser, clr_y, 4), (riser, clr_y, 5), (riser, ay, 5), (riser, ay, 1))
    top.rect(M2, riser - 0.105, ay - 0.105, max(xa) + 0.105, ay + 0.105, 'clr')
    top.rect(M1, inv_end, middle - 0.22, -right, middle + 0.22, 'vss')
    stage.pin('vddc', 1, snap(inverter_pins[0]['VDD'][0]), snap(inverter_pins[0]['VDD'][1]))

    # clear, sampling clock and release through the centre
    path('clr', (4.4, at(f_load, 'clr')[2], 2), (4.4, at(f_load, 'clr')[2], 5), (4.4, clr_y, 5), (4.4, clr_y, 4))
    path('clr', (4.4, at(f_flag, 'clr')[2], 5), (4.4, at(f_flag, 'clr')[2], 2))
    path('clr', (4.4, -10.9, 5), (4.4, -10.9, 4))
    stage.pin('clr', 5, 4.4, 2.0)
    dclk = (at(f_load, 'dclk', 4)[2], at(f_flag, 'dclk', 4)[2])
    path('dclk', (3.0, dclk[0], 4), (3.0, dclk[0], 5), (3.0, dclk[1], 5), (3.0, dclk[1], 4))
    stage.pin('dclk', 5, 3.0, -6.5)
    relb = at(f_flag, 'relb', 3)
    path('relb', (relb[1], relb[4], 3), (relb[1], at(f_pd, 'relb', 4)[2], 3), (relb[1], at(f_pd, 'relb', 4)[2], 4))
    stage.pin('flag', 3, at(f_flag, 'flag', 3)[1], -3.0)
    stage.pin('cal', 2, 2.6, at(f_pd, 'cal')[2])

    # decision to the latch and its flip-flop load
    op, on = at(f_pd, 'op', 3), at(f_pd, 'on', 3)
    s_in, r_in = at(f_latch, 's'), at(f_latch, 'r')
    oy, ny = snap(middle - 0.375), snap(middle + 0.125)
    sx, rx = snap(right + 1.005), snap(right + 4.405)
    path('op', (op[1], op[4], 3), (op[1], oy, 3), (op[1], oy, 4), (sx, oy, 4), (sx, oy, 3), (sx, s_in[2], 3), (sx, s_in[2], 2))
    path('on', (on[1], on[4], 3), (on[1], ny, 3), (on[1], ny, 4), (rx, ny, 4), (rx, ny, 3), (rx, r_in[2], 3), (rx, r_in[2], 2))
    qb = at(f_latch, 'qb', 3)
    pins = kit_pins(dff)
    d = pins['D']
    dx, dy = snap(dff_x + (d[0] + d[2]) / 2), snap(middle + (d[1] + d[3]) / 2)
    qy = snap(qb[4] - 0.15)
    path('qb', (qb[1], qy, 3), (qb[1], qy, 4), (dx, qy, 4), (dx, qy, 3), (dx, dy, 3), (dx, dy, 1))
    stage.pin('q', 3, at(f_latch, 'q', 3)[1], 10.0)
    stage.pin('qb', 3, qb[1], 10.0)
    c = pins['CLK']
    cx, cy = snap(dff_x + (c[0] + c[2]) / 2), snap(middle + (c[1] + c[3]) / 2)
    path('vss', (cx, cy, 1), (cx, cy, 2), (cx, middle, 2), (cx, middle, 1))
    r = pins['RESET_B']
    rx, ry = snap(dff_x + (r[0] + r[2]) / 2), snap(middle + (r[1] + r[3]) / 2)
    dff_top = snap(middle + dff.bounding_box()[1][1] - 0.39)
    path('vdd', (rx, ry, 1), (rx, ry, 2), (rx, dff_top, 2), (rx, dff_top, 1))
    top.rect(M1, right - 0.2, middle + latch.height - 0.22, right + 0.2, pd.height + 0.22, 'vdd')
    top.rect(M1, right + latch.width - 0.2, middle - 0.22, dff_x + 0.2, middle + 0.22, 'vss')
    top.rect(NWELL, right + latch.width - 0.3, f_latch.at(0, latch.rows[0].p1 - latch.rows[0].h['pmos'] - 0.31)[1],
             dff_x + 0.3, snap(middle + dff.bounding_box()[1][1]))
    top.rect(M1, dff_x - 0.9, dff_top - 0.22, dff_x + 0.25, middle + latch.height + 0.22, 'vdd')

    # trim
    for p in 'pn':
        t_pd, t_trim = at(f_pd, f't{p}', 3), at(f_trim, f't{p}', 3)
        ty = snap(pd.height + 0.34)
        path(f't{p}', (t_pd[1], t_pd[4], 3), (t_pd[1], ty, 3), (t_pd[1], ty, 4), (t_trim[1], ty, 4), (t_trim[1], ty, 3),
             (t_trim[1], t_trim[2], 3))
    for k in range(3):
        stage.pin(f'trim_{k}', 4, 0.0, at(f_trim, f't{k}', 4)[2])
    path('vss', (-12.3, middle, 1), (-12.3, middle, 3), (-12.3, pd.height + 0.85, 3), (-12.3, pd.height + 0.85, 1))
    path('vss', (10.9, middle, 1), (10.9, middle, 3), (10.9, pd.height + 0.85, 3), (10.9, pd.height + 0.85, 1))
    path('vss', (-4.0, middle, 1), (-4.0, middle, 5), (-4.0, -flag.height, 5), (-4.0, -flag.height, 1))

    # flag load: select inputs held high, its supply up to the detector's
    low = f_load.at(0, flag.height)[1]
    sa, sb = at(f_load, 'short_a'), at(f_load, 'short_b')
    x_sa, x_sb = f_load.at(0.705, 0)[0], f_load.at(11.695, 0)[0]
    path('vdd', (x_sa, sa[2], 2), (x_sa, sa[2], 3), (x_sa, low, 3), (x_sa, low, 1))
    path('vdd', (x_sb, sb[2], 2), (x_sb, sb[2], 3), (x_sb, low, 3), (x_sb, low, 1))
    vx = snap(-flag.width / 2 + 0.175)
    path('vdd', (vx, low, 1), (vx, low, 5), (vx, 0.0, 5), (vx, 0.0, 1))
    top.rect(M2, vx, low - 0.19, x_sa, low + 0.19, 'vdd')

    # unit supply across both banks
    fill = snap((u2 + Hu + top_rail - Hu) / 2)
    path('vddl', (-23.0, fill, 1), (-23.0, fill, 3), (-23.0, -13.5, 3), (-23.0, -13.5, 4), (23.0, -13.5, 4), (23.0, -13.5, 3),
         (23.0, fill, 3), (23.0, fill, 1))
    stage.pin('vddl', 4, 0.0, -13.5)
    stage.pin('vdd', 1, 0.0, 0.0)
    stage.pin('vss', 1, 0.0, middle)

    check(top.shapes, 'wrasa_stage3')
    return stage.drawing


PNG_SCRIPT = '''
import os
import pya
view = pya.LayoutView()
view.load_layout(os.environ['WRASA_GDS'], True)
view.load_layer_props(os.environ['WRASA_LYP'])
view.max_hier()
view.zoom_fit()
view.set_config('background-color', '#ffffff')
if os.environ.get('WRASA_PLAIN'):
    view.set_config('text-visible', 'false')
    view.set_config('grid-visible', 'false')
width, height = (int(v) for v in os.environ['WRASA_SIZE'].split('x'))
view.save_image(os.environ['WRASA_PNG'], width, height)
'''


def picture(gds, png, size, plain=False):
    """A PNG of a drawn cell with the kit's layer colours; plain leaves out the labels and the grid."""
    with tempfile.NamedTemporaryFile('w', suffix='.py', delete=False) as script:
        script.write(PNG_SCRIPT)
    env = dict(os.environ, WRASA_GDS=str(gds), WRASA_PNG=str(png), WRASA_SIZE=size, WRASA_PLAIN='1' if plain else '',
               WRASA_LYP=str(KIT / 'libs.tech' / 'klayout' / 'tech' / 'sg13g2.lyp'))
    subprocess.run(['klayout', '-zz', '-r', script.name], env=env, check=True)
    os.unlink(script.name)


def write(drawing, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawing.cell, *drawing.cell.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    devices = set(UNIT_DEVICES.values()) | block_devices() | {leg_clear_device()}
    pcells = make_pcells(devices, OUT / 'pcells.gds')
    unit = draw_unit(pcells)
    write(unit, OUT / 'wrasa_unit.gds')
    variants = {}
    blocks = {name: draw(pcells, variants) for name, draw in BLOCK_DRAWINGS.items()}
    kit = {cell.name: cell for cell in gdstk.read_gds(str(STDCELLS)).cells}
    write(draw_stage(unit.cell, blocks, pcells, kit), OUT / 'wrasa_stage3.gds')
    if '--png' in sys.argv:
        picture(OUT / 'wrasa_unit.gds', ROOT / 'doc' / 'layout_unit.png', '600x700')
        picture(OUT / 'wrasa_stage3.gds', ROOT / 'doc' / 'layout_stage3.png', '800x500', plain=True)


if __name__ == '__main__':
    main()

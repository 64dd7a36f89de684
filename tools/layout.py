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
# the short and long leg ends of a path sit this far apart, in the unit row and in the mux
LEG_GAP = 2.0
LEG_PITCH = UNIT_WIDTH + LEG_GAP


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


# blocks drawn from their netlists
SUPPLY = {'nmos': 'vss', 'pmos': 'vdd'}
FINGER = 1.3
TRACK = 0.6
LINE = 1.0
DROP = 0.5
SLOT_GAP = 0.6


def read_devices(name):
    """The MOS devices of a block netlist, as (name, kind, d, g, s, w, l, ng) with ng as drawn."""
    devices, ports = [], []
    for line in (ROOT / 'netlist' / f'{name}.sp').read_text().splitlines():
        words = line.split('$')[0].split()
        if not words:
            continue
        if words[0].lower() == '.subckt':
            ports = words[2:]
        if not words[0].lower().startswith('x') or not words[5].startswith('sg13_lv_'):
            continue
        values = dict(word.split('=') for word in words[6:])
        w, l = float(values['w'].rstrip('u')), float(values['l'].rstrip('u'))
        ng = int(values.get('ng', 1))
        while ng == 1 and w > FINGER or round(w * 1000) % ng or round(w * 1000 / ng) % 5:
            ng += 1
        devices.append((words[0].lower(), words[5][8:], words[1], words[2], words[3], w, l, ng))
    return ports, devices


def pcell_shape(cell):
    """Activ box, metal1 column centres and poly finger spans of a generated device."""
    activ = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == ACTIV]
    x0 = min(b[0][0] for b in activ)
    x1 = max(b[1][0] for b in activ)
    y0 = min(b[0][1] for b in activ)
    y1 = max(b[1][1] for b in activ)
    columns = sorted({round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 3)
                      for p in cell.polygons if (p.layer, p.datatype) == METAL[1]})
    fingers = sorted({(round(p.bounding_box()[0][0], 3), round(p.bounding_box()[1][0], 3))
                      for p in cell.polygons if (p.layer, p.datatype) == POLY})
    return (x0, y0, x1, y1), columns, fingers


def block_order(name, devices):
    """The trim capacitors go in a common-centroid row, with a dummy beside the single unit."""
    if name != 'wrasa_trim':
        return devices
    caps = {d[0]: d for d in devices if d[0].startswith('xc')}
    rest = [d for d in devices if not d[0].startswith('xc')]
    dummy = lambda side: (f'xcd{side}', 'nmos', 'vss', 'vss', 'vss', 1.3, 0.3, 1)
    half = ['xc2{s}0', 'xc1{s}0', 'xc2{s}1', 'xc0{s}', None, 'xc2{s}2', 'xc1{s}1', 'xc2{s}3']
    row = [caps[n.format(s='p')] if n else dummy('p') for n in half]
    row += [caps[n.format(s='n')] if n else dummy('n') for n in reversed(half)]
    return rest + row


# the mux branches are drawn alike and start at the same x in both rows, so that the short and the
# long input carry the same wire
MUX_ORDER = {'nmos': ['xnis', 'xnss', 'xnil', 'xnsl', 'xno'],
             'pmos': ['xppx2', 'xppl1', 'xpps2', 'xppx1', 'xpps1', 'xppl2', 'xpcx', 'xpo']}
MUX_ALIGNED = ('xnil', 'xppx1')
TWINS = {'long': 'short'}


def pack(spans, weight, twins={}):
    """Tracks for (low, high, net) spans, twins first and on one row, then the nets with most stubs
    nearest the row: {net: (index, low, high)}, count."""
    tracks, rows = {}, []
    paired = set(twins) | set(twins.values())
    for low, high, net in sorted(spans, key=lambda s: (s[2] not in paired, -weight[s[2]], s[0])):
        high = max(high, low + 1.0)
        first = [tracks[twins[net]][0]] if twins.get(net) in tracks else []
        for i in first + [i for i in range(len(rows)) if i not in first]:
            row = rows[i]
            if all(high + 1.0 < a or b + 1.0 < low for a, b in row):
                row.append((low, high))
                tracks[net] = (i, low, high)
                break
        else:
            tracks[net] = (len(rows), low, high)
            rows.append([(low, high)])
    return tracks, len(rows)


def room(tracks, net, width):
    """How far a track may be drawn out for a via without nearing the tracks beside it on its row."""
    i, low, high = tracks[net]
    left = max([0.2, low - 1.0] + [b + 0.505 for n, (j, a, b) in tracks.items() if j == i and b < low])
    right = min([width - 0.2, high + 1.0] + [a - 0.505 for n, (j, a, b) in tracks.items() if j == i and a > high])
    return left, right


def terminals_of(device, x0, box, columns):
    """(net, x) of the stub of each non-supply net of a device whose Activ starts at x0: the gate, and
    the first column of a source or drain, since the columns of one net are strapped together."""
    kind, d, g, s = device[1], device[2], device[3], device[4]
    found = {}
    for k, column in enumerate(columns):
        found.setdefault(s if k % 2 == 0 else d, x0 + column - box[0])
    found.setdefault(g, x0 - 0.30)
    return [(net, x) for net, x in found.items() if net != SUPPLY[kind]]


def arrange(rows, shapes, starts={}):
    """Slots for the devices of each row in the given order: (device, x0, box, columns, fingers)."""
    slots = []
    for row in rows.values():
        x = 0.6
        for device in row:
            box, columns, fingers = shapes[device[0]]
            x = max(x, starts.get(device[0], 0))
            slots.append((device, x, box, columns, fingers))
            x += box[2] - box[0] + SLOT_GAP
    return slots


# nets whose wiring sets the decision time weigh more when the rows are ordered, static ones less;
# the selects fall through 0.3 um devices at reset, so their wiring must stay lightest
WEIGHT = {'xp': 4, 'xn': 4, 'fp': 4, 'fn': 4, 'x': 4, 'ip': 2, 'in': 2, 'tp': 2, 'tn': 2, 'op': 2, 'on': 2,
          'long_a': 6, 'short_a': 8, 'long_b': 6, 'short_b': 8, 'sel_long': 6, 'sel_short': 6, 'relb': 6,
          'short': 2, 'long': 2, 'pl': 2, 'ps': 2, 'ref_a': 6, 'ref_b': 6, 'cal': 0.3, 'calb': 0.3}


# where the stage wants each port, as a fraction of the block width; path a is on the left
ANCHOR = {'wrasa_pd': {'relb': 0.5, 'op': 1.0, 'on': 1.0},
          'wrasa_flag': {'ref_a': 0.0, 'short_a': 0.0, 'ref_b': 1.0, 'short_b': 1.0, 'relb': 0.5}}


def wire_length(slots, anchors={}):
    spans = {net: (x, x) for net, x in anchors.items()}
    for device, x0, box, columns, fingers in slots:
        for net, x in terminals_of(device, x0, box, columns):
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
    return sum(WEIGHT.get(net, 1) * (high - low) for net, (low, high) in spans.items())


def improve(rows, shapes, fixed=(), anchors={}):
    """Annealed swaps within each row to shorten the nets, each port drawn toward its anchor; the order
    of the fixed devices stays."""
    random = __import__('random').Random(1)
    slots = arrange(rows, shapes)
    width = max(x0 + box[2] - box[0] for device, x0, box, columns, fingers in slots)
    anchors = {net: 0.6 + share * (width - 0.6) for net, share in anchors.items()}
    cost = best = wire_length(slots, anchors)
    kept = {kind: list(row) for kind, row in rows.items()}
    steps = 30000
    for step in range(steps):
        heat = 3.0 * (1 - step / steps)
        kind = random.choice(list(rows))
        row = rows[kind]
        i, j = random.randrange(len(row)), random.randrange(len(row))
        if i == j or row[i][0] in fixed or row[j][0] in fixed:
            continue
        row[i], row[j] = row[j], row[i]
        new = wire_length(arrange(rows, shapes), anchors)
        if new < cost or random.random() < __import__('math').exp((cost - new) / max(heat, 1e-3)):
            cost = new
            if cost < best:
                best, kept = cost, {k: list(r) for k, r in rows.items()}
        else:
            row[i], row[j] = row[j], row[i]
    return kept


def plan_block(name, pcells):
    """NMOS and PMOS rows, each ordered for short nets, with a channel of metal3 tracks over each row;
    a net on both rows joins its two tracks with a metal4 link."""
    ports, devices = read_devices(name)
    devices = block_order(name, devices)
    shapes = {d[0]: pcell_shape(pcells[mos_name(d[1], d[5], d[6], d[7])]) for d in devices}
    rows = {kind: [d for d in devices if d[1] == kind] for kind in ('nmos', 'pmos')}
    if name == 'wrasa_mux':
        named = {d[0]: d for d in devices}
        rows = {kind: [named[n] for n in order] for kind, order in MUX_ORDER.items()}
        start = max([x0 for device, x0, *_ in arrange(rows, shapes) if device[0] in MUX_ALIGNED] + [0.6 + LEG_PITCH])
        slots = arrange(rows, shapes, dict.fromkeys(MUX_ALIGNED, start))
    else:
        rows = improve(rows, shapes, {d[0] for d in devices if d[0].startswith('xc')}, ANCHOR.get(name, {}))
        slots = arrange(rows, shapes)
    heights = {kind: max([0.3] + [shapes[d[0]][0][3] - shapes[d[0]][0][1] for d in rows[kind]]) for kind in rows}
    cursor = {kind: max([0.6] + [x0 + box[2] - box[0] + SLOT_GAP for device, x0, box, c, f in slots if device[1] == kind])
              for kind in rows}
    stubs = {'nmos': {}, 'pmos': {}}
    for device, x0, box, columns, fingers in slots:
        for net, x in terminals_of(device, x0, box, columns):
            stubs[device[1]].setdefault(net, []).append(x)

    # links between the two channels, each at its own x
    links, taken = {}, []
    for net in sorted(set(stubs['nmos']) & set(stubs['pmos']), key=lambda n: (n not in set(TWINS) | set(TWINS.values()), n in TWINS, n)):
        xs = sorted(stubs['nmos'][net] + stubs['pmos'][net])
        want = snap(xs[len(xs) // 2])
        x = next(snap(want + sign * k * 0.05) for k in range(4000) for sign in (1, -1)
                 if all(abs(snap(want + sign * k * 0.05) - t) >= 1.05 for t in taken))
        taken.append(x)
        links[net] = x
    tracks = {}
    for kind in ('nmos', 'pmos'):
        spans = []
        for net, xs in stubs[kind].items():
            xs = xs + ([links[net]] if net in links else [])
            spans.append((min(xs), max(xs), net))
        tracks[kind] = pack(spans, {net: WEIGHT.get(net, 1) * len(xs) for net, xs in stubs[kind].items()}, TWINS)
    width = max(cursor.values()) - SLOT_GAP + 0.45
    return dict(name=name, ports=ports, slots=slots, tracks=tracks, links=links, width=width, heights=heights)


def draw_block(plan, pcells, n_height, p_height, counts):
    """NMOS row over the vss rail, PMOS row under the vdd rail, a channel of tracks over each row.
    Each terminal drops its own metal2 stub to its track, gates from a contact beside the device."""
    block = Drawing(plan['name'])
    M1, M2, M3, M4 = METAL[1], METAL[2], METAL[3], METAL[4]
    n_top = 0.78 + n_height
    n_first = n_top + 0.75
    p_bottom = n_first + (counts[0] - 1) * TRACK + 0.8 + (counts[1] - 1) * TRACK + 0.75
    p_first = p_bottom - 0.75
    H = p_bottom + p_height + 0.78
    W = plan['width']
    track_y = {'nmos': {net: n_first + i * TRACK for net, (i, _, _) in plan['tracks']['nmos'][0].items()},
               'pmos': {net: p_first - i * TRACK for net, (i, _, _) in plan['tracks']['pmos'][0].items()}}

    block.rect(M1, 0, -0.22, W, 0.22)
    block.rect(M1, 0, H - 0.22, W, H + 0.22)
    block.taps(0, 0, W, ntap=False)
    block.taps(H, 0, W, ntap=True)
    block.rect(NWELL, -0.24, p_bottom - 0.31, W + 0.24, H + 0.39)
    block.rect(PSD, 0, p_bottom - 0.3, W, p_bottom + p_height + 0.3)

    for device, x0, box, columns, fingers in plan['slots']:
        name, kind, d, g, s, w, l, ng = device
        cell = pcells[mos_name(kind, w, l, ng)]
        n = kind == 'nmos'
        height = box[3] - box[1]
        bottom = n_top - height if n else p_bottom
        block.place(cell, x0 - box[0], bottom - box[1])
        inner = n_top if n else p_bottom
        toward = 1 if n else -1
        outer_edge = bottom if n else bottom + height
        rail = 0 if n else H
        ys = track_y[kind]

        # gate: fingers strapped on the far side, contacted left of the device
        gy = outer_edge - toward * 0.135
        block.rect(POLY, x0 - 0.30, gy - 0.065, x0 + fingers[-1][1] - box[0], gy + 0.065)
        for left, right in fingers:
            block.rect(POLY, x0 + left - box[0], gy, x0 + right - box[0], outer_edge)
        block.poly_contact(x0 - 0.30, gy)
        block.rect(M1, x0 - 0.46, gy - 0.145, x0 - 0.14, gy + 0.145)
        if g == SUPPLY[kind]:
            block.rect(M1, x0 - 0.38, rail, x0 - 0.22, gy)
        else:
            block.via(1, x0 - 0.30, gy, upright=True)
            block.rect(M2, x0 - 0.40, min(gy, ys[g]), x0 - 0.20, max(gy, ys[g]))
            block.via(2, x0 - 0.30, ys[g], upright=True, upper=False)

        # sources and drains: supply columns to the rail, a signal net's columns strapped on the near
        # side of the row (or, for the source when both are signals, on the far side), one stub a net
        by_net = {}
        for k, column in enumerate(columns):
            by_net.setdefault(s if k % 2 == 0 else d, []).append(x0 + column - box[0])
        signals = [net for net in by_net if net != SUPPLY[kind]]
        for net, xs in by_net.items():
            if net == SUPPLY[kind]:
                for cx in xs:
                    block.rect(M1, cx - 0.08, rail, cx + 0.08, bottom + height / 2)
                continue
            far = len(signals) == 2 and net == s and len(xs) > 1
            near = len(xs) > 1 and not far
            if far:
                strap = outer_edge - toward * 0.26
                for cx in xs:
                    block.rect(M1, cx - 0.08, strap, cx + 0.08, bottom + height / 2)
                block.rect(M1, xs[0] - 0.08, strap - 0.08, xs[-1] + 0.08, strap + 0.08)
            if near:
                strap = inner + toward * 0.335
                for cx in xs:
                    block.rect(M1, cx - 0.08, bottom + height / 2, cx + 0.08, strap)
                block.rect(M1, xs[0] - 0.08, strap - 0.08, xs[-1] + 0.08, strap + 0.08)
                block.via(1, xs[0], strap, upright=False)
                vy = strap
            else:
                vy = inner - toward * 0.15
                block.via(1, xs[0], vy, upright=True)
                block.rect(M1, xs[0] - 0.105, vy - 0.225, xs[0] + 0.105, vy + 0.225)
            block.rect(M2, xs[0] - 0.10, min(vy, ys[net]), xs[0] + 0.10, max(vy, ys[net]))
            block.via(2, xs[0], ys[net], upright=True, upper=False)

    for kind in ('nmos', 'pmos'):
        for net, (i, low, high) in plan['tracks'][kind][0].items():
            y = track_y[kind][net]
            block.rect(M3, low - 0.15, y - 0.105, high + 0.15, y + 0.105)
            if net in plan['ports']:
                block.pin(net, 3, low - 0.15, y - 0.105, high + 0.15, y + 0.105)
    for net, x in plan['links'].items():
        y0, y1 = track_y['nmos'][net], track_y['pmos'][net]
        block.via(3, x, y0, upright=False, upper=True)
        block.via(3, x, y1, upright=False, upper=True)
        block.rect(M4, x - 0.105, y0 - 0.15, x + 0.105, y1 + 0.15)
    block.pin('vss', 1, 0, -0.22, W, 0.22)
    block.pin('vdd', 1, 0, H - 0.22, W, H + 0.22)
    plan.update(height=H, track_y=track_y)
    return block


# stage 3
ROWS = [['wrasa_pd', 'wrasa_trim', 'wrasa_latch'], ['wrasa_flag', 'wrasa_mux']]
BLOCKS = [name for row in ROWS for name in row]
KIT_ROW = 3.78


def stage_words():
    """The words of each instance line of the stage netlist."""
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


def leg_clear(stage, cell, sign, edge, base):
    """The clear NMOS of a leg end in the gap on the axis side of the unit whose output is at edge: drain
    to the unit's output run, gate down to the clr track and source to the vss rail under it."""
    M1, M2 = METAL[1], METAL[2]
    frame = Placed(cell, sign * (edge - 0.45), base + 1.0, flip_x=sign > 0)
    frame.put(stage)
    at = lambda u, y: (sign * (edge - u), base + y)
    box = lambda layer, u0, y0, u1, y1: stage.rect(layer, *at(u0, y0), *at(u1, y1))
    box(M1, 0.52, 1.3, 0.68, 2.29)
    box(M1, 0.0, 2.13, 0.68, 2.29)
    box(M1, 1.03, 0.0, 1.19, 1.3)
    box(POLY, 0.79, 0.47, 0.92, 0.85)
    box(POLY, 0.45, 0.47, 0.92, 0.77)
    box(CONT, 0.52, 0.54, 0.68, 0.70)
    box(M1, 0.45, 0.44, 0.75, 0.80)
    stage.via(1, *at(0.6, 0.62), upright=True)
    box(M2, 0.5, -0.1, 0.7, 0.72)


def kit_pins(cell):
    """Pin rectangles of a kit cell, by label."""
    rects = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (8, 2)]
    pins = {}
    for label in cell.labels:
        x, y = label.origin
        for (x0, y0), (x1, y1) in rects:
            if x0 <= x <= x1 and y0 <= y <= y1:
                pins[label.text] = (x0, y0, x1, y1)
    return pins


class Placed:
    """A cell placed in the stage, with its mirror about x or y."""

    def __init__(self, cell, x, y, flip_x=False, flip_y=False):
        self.cell, self.x, self.y, self.flip_x, self.flip_y = cell, x, y, flip_x, flip_y

    def at(self, lx, ly):
        return (self.x - lx if self.flip_x else self.x + lx, self.y - ly if self.flip_y else self.y + ly)

    def put(self, drawing):
        if self.flip_x and self.flip_y:
            drawing.place(self.cell, self.x, self.y, rotation=math.pi)
        elif self.flip_x:
            drawing.place(self.cell, self.x, self.y, mirror=True, rotation=math.pi)
        else:
            drawing.place(self.cell, self.x, self.y, mirror=self.flip_y)


def draw_stage(unit, blocks, plans, kit, trims, pcells):
    """Kit row of clear drivers at the bottom; the detector, trim, latch and flip-flop load above it;
    the muxes and flags above those; then the units, whose long legs fold back in a second row so that
    every leg ends near the axis."""
    stage = Drawing('wrasa_stage3')
    M1, M2 = METAL[1], METAL[2]
    Ha, Hb = plans['wrasa_pd']['height'], plans['wrasa_mux']['height']
    Hu = UNIT_HEIGHT
    W = UNIT_WIDTH
    G = 0.8
    row_a = KIT_ROW + G
    row_b = row_a + Ha + G
    row_u1 = row_b + Hb + G
    row_u2 = row_u1 + 2 * Hu + G
    width = {name: plans[name]['width'] for name in plans}
    terminals, links, choices = {}, [], {}

    def add(net, kind, *where):
        if kind not in ('track', 'rail'):
            where = (snap(where[0]), snap(where[1])) + tuple(where[2:])
        terminals.setdefault(net, []).append((kind, *where))

    def block_at(name, x, y, flip_x=False, flip_y=False, nets=None):
        placed = Placed(blocks[name], x, y, flip_x, flip_y)
        placed.put(stage)
        plan = plans[name]
        for port, net in zip(plan['ports'], nets):
            if net == '-':
                continue
            options = []
            for kind in ('nmos', 'pmos'):
                if port not in plan['tracks'][kind][0]:
                    continue
                i, low, high = plan['tracks'][kind][0][port]
                left, right = room(plan['tracks'][kind][0], port, plan['width'])
                ly = plan['track_y'][kind][port]
                xa, ya = placed.at(low, ly)
                xb, _ = placed.at(high, ly)
                ra, _ = placed.at(left, ly)
                rb, _ = placed.at(right, ly)
                options.append(('track', min(xa, xb), max(xa, xb), ya, min(ra, rb), max(ra, rb)))
            if options:
                choices.setdefault(net, []).append(options)
        for net, lx in plan['links'].items():
            x, y0 = placed.at(lx, plan['track_y']['nmos'][net])
            _, y1 = placed.at(lx, plan['track_y']['pmos'][net])
            links.append((x, min(y0, y1) - 0.4, max(y0, y1) + 0.4))
        return placed

    gap = 1.2
    # detector on the axis, trim left of it, latch and flip-flop load right
    pd_x = -width['wrasa_pd'] / 2
    block_at('wrasa_pd', pd_x, row_a, nets='a_in b_in cal relb op on long_a short_a long_b short_b tp tn clr clrb vdd vss'.split())
    trim_x = pd_x - gap - width['wrasa_trim']
    block_at('wrasa_trim', trim_x, row_a, nets='tp tn trim_0 trim_1 trim_2 vdd vss'.split())
    latch_x = -pd_x + gap
    block_at('wrasa_latch', latch_x, row_a, nets='op on q qb vdd vss'.split())
    dff_x = latch_x + width['wrasa_latch'] + gap
    dff = Placed(kit['sg13g2_dfrbpq_1'], dff_x, row_a)
    dff.put(stage)
    pins = kit_pins(kit['sg13g2_dfrbpq_1'])
    for pin, net in (('D', 'qb'), ('CLK', 'vss'), ('RESET_B', 'vdd')):
        x0, y0, x1, y1 = pins[pin]
        add(net, 'kit', *dff.at((x0 + x1) / 2, (y0 + y1) / 2), x1 - x0 < y1 - y0)
    stage.rect(M1, dff_x, row_a + 3.56, dff_x + 12.96, row_a + Ha + 0.22)
    row_a_span = (trim_x, dff_x + 12.96)

    # flag on the axis between the muxes, its load above it between the unit rows
    mux_nets = lambda p: f'{p}_ref {p}_long long_{p} short_{p} clrb {p}_out vdd vss'.split()
    flag_x = -width['wrasa_flag'] / 2
    block_at('wrasa_flag', flag_x, row_b, nets='a_ref b_ref short_a short_b clr dclk flag relb vdd vss'.split())
    block_at('wrasa_flag', flag_x, row_u1, nets='a_long b_long vdd vdd clr dclk - - vdd vss'.split())
    mux_x = -flag_x + gap
    block_at('wrasa_mux', -mux_x, row_b, flip_x=True, nets=mux_nets('a'))
    block_at('wrasa_mux', mux_x, row_b, nets=mux_nets('b'))
    row_b_span = (-mux_x - width['wrasa_mux'], mux_x + width['wrasa_mux'])
    add('vdd', 'rail', flag_x + 1.0, -flag_x - 1.0, row_u1 + Hb)

    # local clear drivers on their own supply, under the flip-flop where no block link runs, offset so
    # that no pin sits under a flip-flop pin
    x = dff_x + 0.6
    kit_start = x
    inverters = [(words[5], words[2], words[1]) for words in stage_words() if words[5].startswith('sg13g2_inv')]
    for kind, a, y in inverters:
        cell = kit[kind]
        placed = Placed(cell, x, KIT_ROW, flip_y=True)
        placed.put(stage)
        pins = kit_pins(cell)
        for pin, net in (('A', a), ('Y', y)):
            x0, y0, x1, y1 = pins[pin]
            add(net, 'kit', *placed.at((x0 + x1) / 2, (y0 + y1) / 2), x1 - x0 < y1 - y0)
        x += cell.bounding_box()[1][0] - 0.24
    kit_span = (kit_start, x)

    # units: the rest of the long leg and the short leg next to the muxes, the reference row running out
    # from the flag load above them, so that every leg ends near the axis and near the muxes
    axis_gap = -flag_x + 2.3
    references = [n for n in stage_units('a') if n.startswith('r')]
    longs = [n for n in stage_units('a') if n.startswith('l')]
    upper = references + ['l1']
    lower = ['s'] + longs[:0:-1]
    clear = pcells[mos_name(*leg_clear_device())]
    for path, sign in (('a', -1), ('b', 1)):
        for i, name in enumerate(upper):
            outer = axis_gap + (i + 1) * W
            placed = Placed(unit, sign * outer, row_u2, flip_x=sign > 0, flip_y=True)
            placed.put(stage)
            if i == 0 or name == 'l1':
                add(f'{path}_in' if i == 0 else f'{path}_tap', 'unit', *placed.at(W - 0.67, 2.21))
            if name == 'l1':
                add(f'{path}_l1', 'unit', *placed.at(0.45, 2.21))
                stage.rect(M1, *placed.at(0.305, 2.105), *placed.at(0.92, 2.315))
        for j, name in enumerate(lower):
            inner = axis_gap + LEG_GAP + j * W + (LEG_PITCH - W if j else 0.0)
            placed = Placed(unit, sign * inner, row_u1, flip_x=sign < 0)
            placed.put(stage)
            if name in ('s', 'l2'):
                add(f'{path}_tap' if name == 's' else f'{path}_l1', 'unit', *placed.at(W - 0.67, 2.21))
            if j < 2:
                add(f'{path}_ref' if name == 's' else f'{path}_long', 'unit', *placed.at(0.45, 2.21))
                stage.rect(M1, *placed.at(0.305, 2.105), *placed.at(0.92, 2.315))
                leg_clear(stage, clear, sign, inner, row_u1)

    # unit rails, wells and clear tracks on each side, joined in the gap beside the flag load; the lower
    # vss rails meet at the flag load's rail
    span = axis_gap + max(len(upper) * W, LEG_GAP + LEG_PITCH + (len(lower) - 1) * W)
    clear_local = 1.90 + 0.62 + 1.1
    for side in (-1, 1):
        near, edge = side * axis_gap, side * (-flag_x + 0.5)
        for base, flip in ((row_u1, 1), (row_u2, -1)):
            stage.rect(M1, side * -flag_x if flip > 0 else near, base - 0.22, side * span, base + 0.22)
            stage.rect(M1, near, base + flip * Hu - 0.22, side * span, base + flip * Hu + 0.22)
            stage.rect(M2, edge, base + flip * clear_local - 0.1, side * span, base + flip * clear_local + 0.1)
            stage.rect(M2, edge, base - 0.1, side * span, base + 0.1)
            add('clr', 'unit', side * (axis_gap - (0.9 if flip > 0 else 1.5)), base, 2)
        stage.rect(M2, near - side * 0.4, row_u1 + clear_local, near - side * 0.2, row_u2 - clear_local)
        add('clrb', 'unit', near - side * 0.3, (row_u1 + row_u2) / 2, 2)
        stage.rect(M1, near, row_u1 + Hu, side * span, row_u2 - Hu)
        stage.rect(NWELL, near - side * 0.24, row_u1 + 2.21, side * (span + 0.24), row_u2 - 2.21)
        stage.rect(M1, side * span, row_u1 - 0.22, side * (span + 1.0), row_u1 + 0.22)
        stage.rect(M1, side * span, row_u2 - 0.22, side * (span + 1.0), row_u2 + 0.22)
        stage.rect(M1, side * (span + 0.6), row_u1 - 0.22, side * (span + 1.0), row_u2 + 0.22)
        add('vddl', 'rail', *sorted((near + side * 1.0, side * (span - 1.0))), row_u1 + Hu)

    # rails and well across the gaps of each row; the rows meet rail to rail only at the kit row
    for (x0, x1), y, H in ((row_b_span, row_b, Hb), (row_a_span, row_a, Ha)):
        stage.rect(M1, x0, y - 0.22, x1, y + 0.22)
        stage.rect(M1, x0, y + H - 0.22, x1, y + H + 0.22)
        stage.rect(NWELL, x0 - 0.24, y + H - 2.0, x1 + 0.24, y + H + 0.39)
    stage.rect(M1, kit_span[0], KIT_ROW, kit_span[1], row_a)
    stage.rect(M1, span, row_u1 - 0.22, span + 5.0, row_u1 + 0.22)
    add('vdd', 'rail', row_a_span[0] + 1.0, row_a_span[1] - 1.0, row_a + Ha)
    add('vdd', 'rail', row_b_span[0] + 1.0, row_b_span[1] - 1.0, row_b + Hb)
    add('vss', 'rail', row_a_span[0] + 1.0, row_a_span[1] - 1.0, row_a)
    add('vss', 'rail', row_b_span[0] + 1.0, row_b_span[1] - 1.0, row_b)
    add('vss', 'rail', span + 1.3, span + 4.8, row_u1)

    # each block port joins on the track nearest the other ends of its net
    for net, options_list in choices.items():
        for options in options_list:
            others = [t[3] if t[0] in ('track', 'rail') else t[2] for t in terminals.get(net, [])]
            others += [sum(o[3] for o in opts) / len(opts) for opts in options_list if opts is not options]
            centre = sum(others) / len(others) if others else options[0][3]
            terminals.setdefault(net, []).append(min(options, key=lambda o: abs(o[3] - centre)))
    route(stage, terminals, links, {(f'{path}_long', f'{path}_ref'): trims[path] for path in trims})

    # supply labels
    stage.pin('vss', 1, row_a_span[0], row_a - 0.22, row_a_span[0] + 2, row_a + 0.22)
    stage.pin('vdd', 1, row_a_span[0], row_a + Ha - 0.22, row_a_span[0] + 2, row_a + Ha + 0.22)
    stage.pin('vddl', 1, -span, row_u1 + Hu - 0.22, -span + 2, row_u1 + Hu + 0.22)
    stage.pin('vddc', 1, kit_span[0], -0.22, kit_span[0] + 1, 0.22)
    return stage


def route(stage, terminals, obstacles=(), trims={}):
    """Metal5 along, metal4 across: each net gets one metal5 track, each terminal a metal4 drop to it.
    trims: {(net, other): um}, the line of net drawn out away from the axis by that much where positive,
    that of other where negative."""
    M4, M5 = METAL[4], METAL[5]
    level = lambda t: t[3] if t[0] in ('track', 'rail') else t[2]
    ys = [level(t) for ts in terminals.values() for t in ts]
    low, high = snap(min(ys) - 1.0), max(ys) + 1.0
    candidates = [snap(low + i * LINE) for i in range(int((high - low) / LINE) + 1)]
    used5, used4, lines, drawn = {}, list(obstacles), {}, {}
    trimmed = {net for pair in trims for net in pair}
    order = sorted(terminals, key=lambda n: -len(terminals[n]))
    for net in order:
        reach = [(t[4], t[5]) if t[0] == 'track' else (t[1], t[2]) if t[0] == 'rail' else (t[1], t[1]) for t in terminals[net]]
        centre_y = sum(level(t) for t in terminals[net]) / len(terminals[net])
        x0, x1 = min(r[0] for r in reach) - 0.5, max(r[1] for r in reach) + 0.5
        if net in trimmed:
            x0, x1 = (x0 - TRIM_ROOM, x1) if x0 + x1 < 0 else (x0, x1 + TRIM_ROOM)
        fixed = [t for t in terminals[net] if t[0] not in ('track', 'rail')]
        # the nearest free line to the net's terminals, one pitch from any line alongside it
        for y in sorted(candidates, key=lambda c: abs(c - centre_y)):
            if any(abs(y - level(t)) < 0.6 for t in terminals[net]):
                continue
            if any(abs(y - v) < LINE - 1e-6 and a - 0.6 < x1 and x0 < b + 0.6 for v, spans in used5.items() for a, b in spans):
                continue
            if not all(is_free(used4, t[1], t[2], y) for t in fixed):
                continue
            used5.setdefault(y, []).append((x0, x1))
            lines[net] = y
            for t in fixed:
                free_x(used4, t[1], t[1], t[1], t[2], y)
            break
        else:
            raise RuntimeError(f'no metal5 line for {net}')
    for net in order:
        y5 = lines[net]
        points = []
        for t in terminals[net]:
            if t[0] in ('track', 'rail'):
                lo, hi, y = t[1], t[2], t[3]
                want = sum(p[0] for p in points) / len(points) if points else (lo + hi) / 2
                left, right = (t[4], t[5]) if t[0] == 'track' else (lo + 0.2, hi - 0.2)
                x = free_x(used4, min(max(want, lo + 0.2), hi - 0.2), left, right, y, y5)
                if t[0] == 'track':
                    stage.via(3, x, y, upright=False, upper=True)
                    stage.rect(METAL[3], min(x, lo), y - 0.105, max(x, hi), y + 0.105)
                else:
                    stage.stack(1, 4, x, y, wide=True)
            else:
                x, y = t[1], t[2]
                start = t[3] if t[0] == 'unit' and len(t) > 3 else 1
                stage.stack(start, 4, x, y, upright=t[3] if t[0] == 'kit' else False, wide=t[0] == 'rail')
            stage.rect(M4, x - 0.105, min(y, y5) - 0.15, x + 0.105, max(y, y5) + 0.15)
            stage.via(4, x, y5, upright=True, upper=False)
            points.append((x, y))
        xs = [p[0] for p in points]
        left, right = min(xs) - 0.15, max(max(xs) + 0.15, min(xs) + 0.65)
        stage.rect(M5, left, y5 - 0.105, right, y5 + 0.105)
        drawn[net] = (left, right, y5)
        if net in STAGE_PORTS:
            stage.pin(net, 5, left, y5 - 0.105, right, y5 + 0.105)
    for pair, length in trims.items():
        left, right, y5 = drawn[pair[length < 0]]
        extra = min(abs(length), TRIM_ROOM - 0.5)
        if left + right < 0:
            stage.rect(M5, left - extra, y5 - 0.105, left, y5 + 0.105)
        else:
            stage.rect(M5, right, y5 - 0.105, right + extra, y5 + 0.105)


TRIM_ROOM = 16.0
STAGE_PORTS = 'a_in b_in a_out b_out q qb flag trim_0 trim_1 trim_2 cal clr dclk'.split()


def is_free(used, x, y0, y1, clear=DROP):
    a, b = min(y0, y1) - 0.4, max(y0, y1) + 0.4
    return all(abs(x - u) >= clear or b < v0 or v1 < a for u, v0, v1 in used)


def free_x(used, want, lo, hi, y0, y1):
    """The x nearest to want within lo..hi where a metal4 drop from y0 to y1 clears every other drop,
    by 1.5 um where it can, since long neighbouring drops couple strongly."""
    want = snap(want)
    steps = [want] + [snap(want + sign * k * 0.05) for k in range(1, 2000) for sign in (1, -1)]
    for clear in (1.5, DROP):
        for x in steps:
            if lo - 1e-9 <= x <= hi + 1e-9 and is_free(used, x, y0, y1, clear):
                used.append((x, min(y0, y1) - 0.4, max(y0, y1) + 0.4))
                return x
    raise RuntimeError(f'no free metal4 column near {want:.2f} between {y0:.2f} and {y1:.2f}')


PNG_SCRIPT = '''
import os
import pya
view = pya.LayoutView()
view.load_layout(os.environ['WRASA_GDS'], True)
view.load_layer_props(os.environ['WRASA_LYP'])
view.max_hier()
view.zoom_fit()
view.set_config('background-color', '#ffffff')
width, height = (int(v) for v in os.environ['WRASA_SIZE'].split('x'))
view.save_image(os.environ['WRASA_PNG'], width, height)
'''


def picture(gds, png, size):
    """A PNG of a drawn cell with the kit's layer colours."""
    with tempfile.NamedTemporaryFile('w', suffix='.py', delete=False) as script:
        script.write(PNG_SCRIPT)
    env = dict(os.environ, WRASA_GDS=str(gds), WRASA_PNG=str(png), WRASA_SIZE=size,
               WRASA_LYP=str(KIT / 'libs.tech' / 'klayout' / 'tech' / 'sg13g2.lyp'))
    subprocess.run(['klayout', '-zz', '-r', script.name], env=env, check=True)
    os.unlink(script.name)


# metal5 trim along a leg end, fF per um
TRIM_SLOPE = -0.08

# trim lengths in um found by --trim
LEG_TRIMS = {'a': 11.291, 'b': -6.136}


def leg_skew():
    """Extracted capacitance of each path's short leg end less that of its long leg end, in fF."""
    netlist = ROOT / 'build' / 'extracted' / 'wrasa_stage3.spice'
    try:
        run = subprocess.run(['signoff', 'extract', 'signoff/wrasa_stage3.toml', 'wrasa_stage3'], cwd=ROOT,
                             capture_output=True, text=True)
    except OSError as error:
        sys.exit(f'layout: cannot run signoff extract: {error}')
    if run.returncode or 'FAIL' in run.stdout or not netlist.exists():
        sys.exit('layout: signoff extract failed on wrasa_stage3:\n' + run.stdout[-2000:])
    total = {}
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in 'Cc':
            for net in words[1:3]:
                total[net] = total.get(net, 0) + float(words[3]) * 1e15
    return {path: total[f'{path}_ref'] - total[f'{path}_long'] for path in 'ab'}


def write(drawing, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawing.cell, *drawing.cell.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    devices = set(UNIT_DEVICES.values()) | {leg_clear_device()}
    for name in BLOCKS:
        devices |= {(d[1], d[5], d[6], d[7]) for d in block_order(name, read_devices(name)[1])}
    pcells = make_pcells(devices, OUT / 'pcells.gds')
    unit = draw_unit(pcells)
    write(unit, OUT / 'wrasa_unit.gds')

    plans = {name: plan_block(name, pcells) for name in BLOCKS}
    blocks = {}
    for row in ROWS:
        group = [plans[name] for name in row]
        n_height = max(p['heights']['nmos'] for p in group)
        p_height = max(p['heights']['pmos'] for p in group)
        counts = [max(p['tracks'][kind][1] for p in group) for kind in ('nmos', 'pmos')]
        for name in row:
            blocks[name] = draw_block(plans[name], pcells, n_height, p_height, counts)
    for name, block in blocks.items():
        write(block, OUT / f'{name}.gds')
    kit_library = gdstk.read_gds(str(STDCELLS))
    kit = {cell.name: cell for cell in kit_library.cells}

    # the two leg ends of a path see different neighbours, so the lighter one is drawn out on metal5;
    # --trim searches the lengths by extraction and prints them for LEG_TRIMS
    trims = dict(LEG_TRIMS)
    write(draw_stage(unit.cell, {n: b.cell for n, b in blocks.items()}, plans, kit, trims, pcells), OUT / 'wrasa_stage3.gds')
    if '--trim' in sys.argv:
        tried = []
        for step in range(4):
            skew = leg_skew()
            tried.append((dict(trims), skew))
            print('leg ends, ref less long: ' + ', '.join(f'{path} {skew[path]:+.2f} fF' for path in skew))
            if all(abs(v) < 0.05 for v in skew.values()):
                break
            for path in trims:
                slope = TRIM_SLOPE
                if len(tried) > 1 and tried[-1][0][path] != tried[-2][0][path]:
                    slope = (tried[-1][1][path] - tried[-2][1][path]) / (tried[-1][0][path] - tried[-2][0][path])
                trims[path] = max(-TRIM_ROOM + 0.5, min(TRIM_ROOM - 0.5, trims[path] - skew[path] / slope))
            write(draw_stage(unit.cell, {n: b.cell for n, b in blocks.items()}, plans, kit, trims, pcells), OUT / 'wrasa_stage3.gds')
        print('LEG_TRIMS = {' + ', '.join(f"'{path}': {value:.3f}" for path, value in trims.items()) + '}')

    if '--png' in sys.argv:
        picture(OUT / 'wrasa_unit.gds', ROOT / 'doc' / 'layout_unit.png', '600x700')
        picture(OUT / 'wrasa_stage3.gds', ROOT / 'doc' / 'layout_stage3.png', '1000x560')


if __name__ == '__main__':
    main()

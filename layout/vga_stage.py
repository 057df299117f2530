# VGA stage cell layout
#
# Run by `make layout` (and `make layout_png`):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz \
#       -rd cell=harlev_vga_stage2 [-rd png=doc/vga_stage2_layout.png] -r layout/vga_stage.py
# The core (cell=harlev_vga_stage2_core) has its common-mode loop open, CMO and
# BG as separate ports; the stage is that core with CMO strapped to BG on Metal5.
# This script made doc/vga_stage1_layout.png and doc/vga_stage2_layout.png.

import os
import re
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UNITS = ["0", "1", "A", "2", "3"]

# layers (GDS layer, datatype)
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
M4_TEXT = (50, 25)

# wire width, via size, track and column pitch (um)
WIRE = 0.30
VIA_SIZE = 0.19
PITCH = 0.60
GATE_MARGIN = 0.90      # room left of a MOS for its gate stub
DEVICE_GAP = 0.90
RES_GAP = 0.70
GROUP_GAP = 6.0
KAPPA = 1.85            # the kit model's bend factor for rppd and rhigh
BEND_TOLERANCE = 0.009  # Magic's length against the schematic's, under signoff's 1%
JOG = 0.90              # room beside a straight resistor for its far end's stub
RES_PS = 0.18           # PCell poly space between legs
TAP_H = 0.50
TAP_REACH = 19.0        # tap to farthest device edge: the kit's latch-up rules allow 20 um
ROW_GAP = 1.2           # between a channel and the tap or devices above it
MIN_LENGTH = 0.50       # of a wire with its ends, for the 0.144 um2 metal area

# nets kept GUARD tracks and columns clear of any other: the stage's signal path
QUIET = {"OUTP", "OUTN", "AOUTP", "AOUTN", "INP", "INN", "AINP", "AINN"}
GUARD = 2

# degeneration nets: a source or branch net on a pair's INP side (P) or INN side (N), of a
# main unit or of the auxiliary unit
SIDE_NET = re.compile(r"S([0-9A])([PN])|D([0-9A])[0-9]([AB])")
SIDE_GAP = 2            # tracks and columns kept between nets of opposite sides

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def si(text):
    """Return a SPICE number in metres (or plain units)."""
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text)
    return float(match.group(1)) * SI.get(match.group(2), 1.0)


def side(net):
    """Return the chain and side of a degeneration net (main or auxiliary, P or N), or None."""
    match = SIDE_NET.fullmatch(net)
    if not match:
        return None
    chain = "A" if "A" in (match.group(1), match.group(3)) else "M"
    if match.group(2):
        return chain + match.group(2)
    return chain + ("P" if match.group(4) == "A" else "N")


def opposed(net, other):
    """True when NET and OTHER are degeneration nets of opposite sides or of different chains."""
    a, b = side(net), side(other)
    return a is not None and b is not None and a != b


# ---- schematic

def read_subckts(cell):
    """Read the subcircuits of CELL's file (CELL or CELL_core)."""
    base = cell[:-len("_core")] if cell.endswith("_core") else cell
    lines = []
    for raw in open(os.path.join(ROOT, "cells", base + ".spice")):
        raw = raw.split("$")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw and not raw.startswith("*"):
            lines.append(raw)

    subckts, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            subckts[current] = {"ports": words[2:], "lines": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            subckts[current]["lines"].append(words)
    return subckts


def read_wrapper(cell):
    """Return the stage's ports and the nets its core call gives the core's ports."""
    subckts = read_subckts(cell)
    core = cell + "_core"
    calls = [w for w in subckts[cell]["lines"] if w[-1] == core]
    if len(calls) != 1 or len(subckts[cell]["lines"]) != 1:
        raise SystemExit(f"{cell}: the stage must be one call of {core}")
    return subckts[cell]["ports"], dict(zip(subckts[core]["ports"], calls[0][1:-1]))


def read_schematic(core):
    """Read the devices of the core with its own port names."""
    subckts = read_subckts(core)
    if core not in subckts:
        raise SystemExit(f"{core}: no such subcircuit")
    core_lines = subckts[core]["lines"]

    devices = {}
    for words in core_lines:
        if not words[0].upper().startswith("X"):
            raise SystemExit(f"{core}: {words[0]} is not a kit device")
        params = dict(w.split("=", 1) for w in words if "=" in w)
        nodes = [w for w in words[1:] if "=" not in w]
        model = nodes.pop()
        devices[words[0].upper()] = {
            "name": words[0].upper(), "model": model, "params": params,
            "nets": nodes}
    return subckts[core]["ports"], devices


# ---- drawing primitives

def grid(value):
    """Snap to the 5 nm drawing grid."""
    return round(value / 0.005) * 0.005


def stretch(a, b):
    """Lengthen a short wire about its middle to the minimum metal area."""
    lo, hi = min(a, b), max(a, b)
    short = MIN_LENGTH - WIRE - (hi - lo)
    if short > 0:
        lo, hi = lo - short / 2, hi + short / 2
    return lo, hi


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layers = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x1, y1, x2, y2):
        x1, y1, x2, y2 = (grid(v) for v in (x1, y1, x2, y2))
        self.cell.shapes(self.layer(spec)).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pad(self, level, x, y, long=0.0):
        """Draw a WIRE-square pad on metal LEVEL, LONG more in x."""
        h = WIRE / 2
        self.box(METAL[level], x - h - long / 2, y - h, x + h + long / 2, y + h)

    def via(self, lower, x, y, long=0.0):
        """Draw a via from metal LOWER to the metal above, with both pads."""
        h = VIA_SIZE / 2
        self.box(VIA[lower], x - h, y - h, x + h, y + h)
        self.pad(lower, x, y, long)
        self.pad(lower + 1, x, y, long)

    def vwire(self, level, x, y1, y2):
        lo, hi = stretch(y1, y2)
        h = WIRE / 2
        self.box(METAL[level], x - h, lo - h, x + h, hi + h)

    def hwire(self, level, y, x1, x2):
        lo, hi = stretch(x1, x2)
        h = WIRE / 2
        self.box(METAL[level], lo - h, y - h, hi + h, y + h)

    def place(self, pcell, x, y, mirror=False):
        trans = pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, pya.DVector(x, y))
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))


class Kit:
    """Make each PCell variant once, one at a time."""

    def __init__(self, layout):
        self.layout = layout
        self.cache = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"PCell {name} {params}: library SG13_dev not loaded")
            self.cache[key] = cell
        return self.cache[key]

    def shapes(self, cell, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return []
        boxes = {(b.left, b.bottom, b.right, b.top)
                 for b in (s.dbbox() for s in cell.each_shape(index) if s.is_box() or s.is_polygon())}
        return [pya.DBox(*b) for b in sorted(boxes)]


# ---- devices: each returns its width and draws at (x, y) through a callback

class Mos:
    """A kit MOS with a poly bar over its fingers and one M1 pad a strip, ready for stubs.

    A device whose fingers are wide against its gate pitch is turned by 90 degrees, so that
    its row stays short; its stubs then cross the other strips on M2.
    """

    def __init__(self, kit, kind, nets, w, l, ng, name, turn=None):
        self.kind, self.name = kind, name
        self.drain, self.gate, self.source = nets[:3]
        finger = si(w) / ng * 1e6
        # Refuse a finger under 0.3 um off the 10 nm grid: the PCell draws it without contacts
        if finger < 0.3 - 1e-9 and abs(finger * 100 - round(finger * 100)) > 1e-6:
            raise SystemExit(f"{name}: finger of {finger:.4f} um, under 0.3 um and off 10 nm")
        self.pcell = kit.pcell(kind, w=w, l=l, ng=str(ng))
        self.finger = round(finger, 4)
        strips = [b for b in kit.shapes(self.pcell, METAL[1]) if b.height() > 0.8 * finger - 1e-6]
        self.strips = sorted({round(b.center().x, 4) for b in strips})
        polys = kit.shapes(self.pcell, GATPOLY)
        activ_right = max(b.right for b in kit.shapes(self.pcell, ACTIV))
        if len(self.strips) != ng + 1:
            raise SystemExit(f"{name}: {len(self.strips)} S/D strips for ng={ng}")

        self.bar = self.finger + 0.34
        self.left = -0.55
        self.right = max(b.right for b in polys)
        self.local = self.pcell.dbbox() + pya.DBox(self.left - 0.15, -0.18, self.right, self.bar + 0.16)
        room = self.finger - 0.75 - ng * PITCH >= 0.15
        if self.drain in QUIET:
            # keep output stubs off the device: turned, they would run over every finger
            turn = False
        if turn is None:
            turn = room and self.finger + 1.0 < 0.7 * (GATE_MARGIN + activ_right)
        if turn and not room:
            raise SystemExit(f"{name}: fingers too short to turn")
        self.turn = turn
        self.rotation = pya.DTrans.R90 if turn else pya.DTrans.R0
        outline = self.rotation * self.local
        self.width = outline.width()
        self.height = outline.height()

    def draw(self, canvas, x, y):
        """Place with the bottom left of its outline at (x, y); return the terminals."""
        outline = self.rotation * self.local
        trans = pya.DTrans(self.rotation, pya.DVector(x - outline.left, y - outline.bottom))
        canvas.cell.insert(pya.DCellInstArray(self.pcell.cell_index(), trans))

        def box(spec, x1, y1, x2, y2):
            b = trans * pya.DBox(x1, y1, x2, y2)
            canvas.box(spec, b.left, b.bottom, b.right, b.top)

        def point(px, py):
            p = trans * pya.DPoint(px, py)
            return p.x, p.y

        terminals = []
        for index, sx in enumerate(self.strips):
            net = self.source if index % 2 == 0 else self.drain
            py = self.finger - 0.75 - index * PITCH if self.turn else self.finger - WIRE / 2
            box(METAL[1], sx - WIRE / 2, py - WIRE / 2, sx + WIRE / 2, py + WIRE / 2)
            terminals.append((net, *point(sx, py)))

        # poly bar over the finger ends, its contacts and M1
        bar, left, right = self.bar, self.left, self.right
        box(GATPOLY, left - 0.15, bar - 0.16, right, bar + 0.16)
        box(METAL[1], left - 0.15, bar - 0.10, right, bar + 0.10)
        cx = left - 0.08
        while cx + 0.16 <= right - 0.07 + 1e-9:
            box(CONT, cx, bar - 0.08, cx + 0.16, bar + 0.08)
            cx += 0.40
        box(METAL[1], left - WIRE / 2, bar - WIRE / 2, left + WIRE / 2, bar + WIRE / 2)
        terminals.append((self.gate, *point(left, bar)))
        return terminals


class Resistor:
    """A kit rppd or rhigh, bent into an even number of legs with both ends on top, or straight."""

    def __init__(self, kit, kind, nets, w, l, name):
        self.kind, self.name = kind, name
        self.nets = nets[:2]
        width = si(w) * 1e6
        length = si(l) * 1e6

        # Size the legs so that the kit model's bent length, (b+1) l + (2 weff/kappa + ps) b,
        # equals the schematic's l. Magic counts 2 w + ps a bend instead, so keep b low
        # enough that its length stays within BEND_TOLERANCE of the schematic's for LVS.
        weff = width + (0.006 if kind == "rppd" else -0.04)
        model_bend = 2 * weff / KAPPA + RES_PS
        magic_bend = 2 * width + RES_PS
        most = int(BEND_TOLERANCE * length / (magic_bend - model_bend))
        bends = most if most % 2 else most - 1
        bends = max(bends, 0)
        leg = (length - bends * model_bend) / (bends + 1)
        leg = round(leg / 0.005) * 0.005
        self.bends = bends
        self.pcell = kit.pcell(kind, w=w, l=f"{leg:.3f}u", b=str(bends), ps=f"{RES_PS}u")
        bbox = self.pcell.dbbox()
        self.bbox = bbox
        pins = sorted(kit.shapes(self.pcell, (8, 2)), key=lambda p: (p.center().y, p.center().x))
        if len(pins) != 2:
            raise SystemExit(f"{name}: {len(pins)} pins")
        self.pins = [(p.center().x, p.center().y) for p in pins]
        self.width = bbox.width() + (JOG if bends == 0 else 0.0)
        self.height = bbox.height()

    def draw(self, canvas, x, y):
        # mirror so that the contacts face the channel above
        ox = x - self.bbox.left
        oy = y + self.bbox.top
        canvas.place(self.pcell, ox, oy, mirror=True)
        ends = [(ox + px, oy - py) for px, py in self.pins]
        if self.bends == 0:
            # take the far end out sideways on M1, for a stub of its own beside the body
            (bx, by), top = max(ends, key=lambda e: e[1]), min(ends, key=lambda e: e[1])
            jx = ox + self.bbox.right + JOG - 0.45
            canvas.box(METAL[1], bx - 0.15, top[1] - 0.15, jx + 0.15, top[1] + 0.15)
            ends = [(bx, by), (jx, top[1])]
        return [(net, ex, ey) for net, (ex, ey) in zip(self.nets, ends)]


# ---- the cell

def build(cell):
    ports, devices = read_schematic(cell)
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    canvas = Canvas(layout, top)
    kit = Kit(layout)
    used = set()

    def device(name):
        spec = devices[name]
        if name in used:
            raise SystemExit(f"{cell}: {name} placed twice")
        used.add(name)
        p = spec["params"]
        if spec["model"] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            kind = "nmos" if spec["model"].endswith("nmos") else "pmos"
            return Mos(kit, kind, spec["nets"], p["w"], p["l"], int(p.get("ng", "1")), name)
        if spec["model"] in ("rppd", "rhigh"):
            return Resistor(kit, spec["model"], spec["nets"], p["w"], p["l"], name)
        raise SystemExit(f"{cell}: {name} is a {spec['model']}")

    def dummy_mos(name, rail):
        """One finger of NAME, every terminal on RAIL."""
        p = devices[name]["params"]
        kind = "nmos" if devices[name]["model"].endswith("nmos") else "pmos"
        ng = int(p.get("ng", "1"))
        finger = si(p["w"]) / ng * 1e6
        turn = Mos(kit, kind, [rail] * 3, p["w"], p["l"], ng, name).turn
        return Mos(kit, kind, [rail] * 3, f"{finger:.3f}u", p["l"], 1, "dummy", turn)

    def dummy_res(name):
        """A copy of NAME with both ends on VSS."""
        p = devices[name]["params"]
        return Resistor(kit, devices[name]["model"], ["VSS", "VSS"], p["w"], p["l"], "dummy")

    def pairs(prefix):
        """Halves of each unit, M M A M M, mirrored about the auxiliary unit."""
        order = []
        for index, unit in enumerate(UNITS):
            sides = "PN" if index <= 2 else "NP"
            order += [f"{prefix}{unit}{side}" for side in sides]
        return order

    def singles(prefix, suffix=""):
        return [f"{prefix}{unit}{suffix}" for unit in UNITS]

    def branches(prefix, suffixes):
        order = []
        for index, unit in enumerate(UNITS):
            names = [f"{prefix}{unit}{s}" for s in suffixes]
            order += names if index <= 2 else names[::-1]
        return order

    def group(names, dummy):
        """A row group with a dummy at each end."""
        return [dummy] + [device(n) for n in names] + [dummy]

    def facing(items):
        """Swap drain and source of a MOS whose first strip would face the other side's net."""
        last = None
        for item in items:
            if not isinstance(item, Mos) or item.turn:
                last = None
                continue
            if last is not None and opposed(last, item.source):
                item.drain, item.source = item.source, item.drain
            last = item.source if len(item.strips) % 2 else item.drain
        return items

    matched = set()
    for prefix in ("XM", "XMB", "XRL", "XRC", "XMS"):
        matched.update(pairs(prefix))
    matched.update(singles("XMF") + singles("XRF"))
    matched.update(branches("XMD", "01234"))
    matched.update(branches("XRD", [f"{k}{s}" for k in range(5) for s in "AB"]))
    misc = [n for n in devices if n not in matched]
    misc_n = [n for n in misc if devices[n]["model"] == "sg13_lv_nmos"]
    misc_p = [n for n in misc if devices[n]["model"] == "sg13_lv_pmos"]
    misc_r = [n for n in misc if devices[n]["model"] in ("rppd", "rhigh")]

    # rows, bottom to top: (kind, groups); a group is a list of drawable devices
    rows = [
        ("n", [group(singles("XMF"), dummy_mos("XMF0", "VSS"))]),
        ("n", [group(pairs("XMS"), dummy_mos("XMS0P", "VSS"))]),
        ("n", [facing(group(branches("XMD", "01234"), dummy_mos("XMD00", "VSS")))]),
        ("r", [group(branches("XRD", [f"{k}{s}" for k in range(5) for s in "AB"]), dummy_res("XRD00A"))]),
        ("r", [group(singles("XRF"), dummy_res("XRF0")),
               [device(n) for n in misc_r]]),
        ("n", [group(pairs("XM"), dummy_mos("XM0P", "VSS")),
               [device(n) for n in misc_n]]),
        ("p", [group(pairs("XMB"), dummy_mos("XMB0P", "VDDA")),
               [device(n) for n in misc_p]]),
        ("r", [group(pairs("XRL"), dummy_res("XRL0P")),
               group(pairs("XRC"), dummy_res("XRC0P"))]),
    ]
    missing = set(devices) - used
    if missing:
        raise SystemExit(f"{cell}: not placed: {sorted(missing)}")
    print(f"{cell}: {len(devices)} devices in {len(rows)} rows", flush=True)

    # place x: every row centred on x = 0
    placed = []
    for kind, groups in rows:
        items, x = [], 0.0
        for number, grp in enumerate(groups):
            if number:
                x += GROUP_GAP
            for index, item in enumerate(grp):
                if index:
                    x += RES_GAP if isinstance(item, Resistor) else DEVICE_GAP
                items.append((x, item))
                x += item.width
        shift = round(-x / 2, 2)
        placed.append((kind, [(px + shift, item) for px, item in items], x))
    half = max(width for _, _, width in placed) / 2
    left_edge = round(-half - 3.0, 1)

    # find terminals' x by a dry run on a scratch cell
    scratch = Canvas(layout, layout.create_cell("scratch"))
    row_terms = []
    for kind, items, _ in placed:
        terms = []
        for px, item in items:
            terms += [(net, tx, ty) for net, tx, ty in item.draw(scratch, px, 0.0)]
        row_terms.append(terms)
    layout.delete_cell(scratch.cell.cell_index())

    # trunks: one M4 column a net that spans channels, or that is a port
    nets_rows = {}
    for row, terms in enumerate(row_terms):
        for net, tx, _ in terms:
            nets_rows.setdefault(net, set()).add(row)
    columns = {}
    taken = {}
    rails = {"VSS": left_edge, "VDDA": left_edge + 2 * PITCH}
    for net, column in rails.items():
        columns[net] = column
        taken[round(column / PITCH)] = net
    def order(net):
        return (net not in QUIET, -len(nets_rows[net]), net)

    for net in sorted(nets_rows, key=order):
        if net in columns or (len(nets_rows[net]) < 2 and net not in ports):
            continue
        guard = GUARD if net in QUIET else 0
        xs = sorted(tx for terms in row_terms for n, tx, _ in terms if n == net)
        want = round(xs[len(xs) // 2] / PITCH)
        step = 0
        while True:
            for slot in (want + step, want - step):
                free = all(s not in taken for s in range(slot - guard, slot + guard + 1))
                near = [s for k in range(1, SIDE_GAP + 1) for s in (slot - k, slot + k)]
                apart = not any(opposed(net, taken.get(s, "")) for s in near)
                if free and apart and abs(slot * PITCH) < half + 2.0:
                    break
            else:
                step += 1
                continue
            break
        taken.update((s, net) for s in range(slot - guard, slot + guard + 1))
        columns[net] = slot * PITCH

    # tracks: per channel, one horizontal M3 segment a net, packed by interval
    channels = []
    for row, terms in enumerate(row_terms):
        spans = {}
        for net, tx, _ in terms:
            lo, hi = spans.get(net, (tx, tx))
            spans[net] = (min(lo, tx), max(hi, tx))
        for net in spans:
            if net in columns:
                lo, hi = spans[net]
                spans[net] = (min(lo, columns[net]), max(hi, columns[net]))
        tracks = []
        occupants = []
        assign = {}

        def apart(net, t, lo, hi):
            """True when track T holds no opposed net beside [LO, HI]."""
            if t < 0 or t >= len(occupants):
                return True
            return not any(opposed(net, other) and a < hi + PITCH and b > lo - PITCH
                           for other, a, b in occupants[t])

        # Keep a source or branch net off the tracks beside one of the other side, which
        # bridges the degeneration and lifts the gain at 2 MHz above the DC gain that the
        # auxiliary unit regulates, and beside one of the other chain, which puts the
        # main signal on the auxiliary output (doc/failure_vga_envelope_slope.rst).
        for net, (lo, hi) in sorted(spans.items(), key=lambda kv: kv[1]):
            guard = GUARD if net in QUIET else 0
            need = 2 * guard + 1
            for first in range(len(tracks) + 1):
                window = range(first, first + need)
                near = [t for k in range(SIDE_GAP) for t in (first - 1 - k, first + need + k)]
                if (all(t >= len(tracks) or lo > tracks[t] + PITCH for t in window)
                        and all(apart(net, t, lo, hi) for t in near)):
                    break
            while len(tracks) < first + need:
                tracks.append(-1e9)
                occupants.append([])
            for t in window:
                tracks[t] = hi
            occupants[first + guard].append((net, lo, hi))
            assign[net] = first + guard
        channels.append((spans, assign, len(tracks)))

    # place y: tap strip, devices, channel, for each row
    y = 0.0
    row_y, track_y, taps = [], [], []
    for (kind, items, _), (spans, assign, count) in zip(placed, channels):
        if kind in "np":
            taps.append((kind, y + (1.0 if kind == "p" else 0.0), items))
            y += TAP_H + (2.0 if kind == "p" else ROW_GAP)
        row_y.append(y)
        height = max(item.height for _, item in items)
        y += height + ROW_GAP
        # Add a ptap strip above NMOS that stand out of reach of the strip under them
        if kind in "np" and height + ROW_GAP > TAP_REACH:
            if kind == "p" or height + 2 * ROW_GAP > 2 * TAP_REACH:
                raise SystemExit(f"{cell}: row of {height:.1f} um out of its taps' reach")
            taps.append((kind, y, items))
            y += TAP_H + ROW_GAP
        track_y.append({net: y + number * PITCH for net, number in assign.items()})
        y += count * PITCH + ROW_GAP
    top_y = y

    # draw devices, stubs and tracks
    for row, ((kind, items, width), (spans, assign, count)) in enumerate(zip(placed, channels)):
        for px, item in items:
            for net, tx, ty in item.draw(canvas, px, row_y[row]):
                canvas.via(1, tx, ty)
                canvas.vwire(2, tx, ty, track_y[row][net])
                canvas.via(2, tx, track_y[row][net])
        for net, (lo, hi) in spans.items():
            canvas.hwire(3, track_y[row][net], lo, hi)
            if net in columns:
                canvas.via(3, columns[net], track_y[row][net])
        if kind == "p":
            x1 = min(px for px, _ in items) - 1.0
            x2 = max(px + item.width for px, item in items) + 1.0
            canvas.box(NWELL, x1, row_y[row] - 3.2, x2, row_y[row] + max(i.height for _, i in items) + 0.2)

    # taps: ptap in the substrate, ntap in the bleed well, each joined to its rail at the left
    for kind, ty, items in taps:
        x1 = min(px for px, _ in items)
        x2 = max(px + item.width for px, item in items)
        canvas.box(ACTIV, x1, ty, x2, ty + TAP_H)
        if kind == "n":
            canvas.box(PSD, x1 - 0.2, ty - 0.2, x2 + 0.2, ty + TAP_H + 0.2)
        cx = x1 + 0.1
        while cx + 0.16 < x2 - 0.1:
            canvas.box(CONT, cx, ty + 0.17, cx + 0.16, ty + 0.33)
            cx += 0.50
        rail = "VSS" if kind == "n" else "VDDA"
        canvas.hwire(1, ty + TAP_H / 2, columns[rail], x2 - 0.15)
        canvas.via(1, columns[rail], ty + TAP_H / 2, long=0.2)
        canvas.via(2, columns[rail], ty + TAP_H / 2, long=0.2)
        canvas.via(3, columns[rail], ty + TAP_H / 2, long=0.2)
        track_y.append({rail: ty + TAP_H / 2})

    # trunks, ports to the top edge with a label
    pins = {}
    for net, column in columns.items():
        ys = [t[net] for t in track_y if net in t]
        lo, hi = min(ys), max(ys)
        canvas.vwire(4, column, lo, hi)
        if net in ports:
            canvas.cell.shapes(canvas.layer(M4_TEXT)).insert(pya.DText(net, column, hi))
            pins[net] = (column, hi)

    unlabelled = [p for p in ports if p not in columns]
    if unlabelled:
        raise SystemExit(f"{cell}: ports without a trunk: {unlabelled}")

    bbox = top.dbbox()
    print(f"{cell}: {bbox.width():.1f} x {bbox.height():.1f} um, {len(columns)} trunks, "
          f"{sum(c for _, _, c in channels)} tracks", flush=True)
    return layout, top, pins


def close_loop(layout, core, cell, pins):
    """Draw the stage: its core, with core ports that share a net strapped on Metal5."""
    ports, nets = read_wrapper(cell)
    top = layout.create_cell(cell)
    top.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans()))
    canvas = Canvas(layout, top)
    members = {}
    for port, net in nets.items():
        members.setdefault(net, []).append(port)
    y = core.dbbox().top + 1.0
    for net, joined in members.items():
        if len(joined) < 2:
            continue
        xs = []
        for port in joined:
            x, hi = pins[port]
            canvas.vwire(4, x, hi, y)
            canvas.via(4, x, y)
            xs.append(x)
        canvas.hwire(5, y, min(xs), max(xs))
        print(f"{cell}: {' and '.join(joined)} strapped as {net}", flush=True)
    for net in ports:
        x, hi = pins[members[net][0]]
        top.shapes(canvas.layer(M4_TEXT)).insert(pya.DText(net, x, hi))
    return top


def write_png(layout_path, png):
    view = pya.LayoutView()
    view.load_layout(layout_path, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1000, 800)
    print(f"wrote {png}", flush=True)


def main():
    cell = globals().get("cell") or os.environ.get("CELL")
    if not cell:
        raise SystemExit("usage: klayout -zz -r layout/vga_stage.py -rd cell=NAME [-rd png=FILE]")
    if cell.endswith("_core"):
        layout, top, pins = build(cell)
    else:
        layout, core, pins = build(cell + "_core")
        top = close_loop(layout, core, cell, pins)
    out = os.path.join(ROOT, "build", "gds", cell + ".gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_timestamp = False
    layout.write(out, options)
    print(f"wrote {out}", flush=True)
    png = globals().get("png")
    if png:
        write_png(out, os.path.join(ROOT, png))


# Report a failure and exit non-zero: KLayout swallows SystemExit and returns 0
try:
    main()
except BaseException as error:
    import traceback
    if not isinstance(error, SystemExit):
        traceback.print_exc()
    print(f"vga_stage: {error}", file=sys.stderr, flush=True)
    sys.stdout.flush()
    os._exit(1)

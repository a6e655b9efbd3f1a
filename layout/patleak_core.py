import argparse
import os
import re
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ROOT = Path(__file__).resolve().parent.parent

# PARAMETERS
BALLAST_UM = None          # ballast MIM side; None reads it from spice/patleak_array.spice
UNIT_MIM_UM = 1.15         # 1.14 um square is below rule MIM.f
ARRAY_SIDE = 16            # units per row and column, inside the dummy ring
UNIT_PITCH = 2.0
DRAIN_PAD = (1.315, 0.75)   # unit drain's via stack
PAIR_PATTERN = "ABBA"      # common-centroid input pair, one letter a segment
LOAD_PATTERN = "ABAB"      # interdigitated mirror load
TRACK_PITCH = 1.0
TRACK_GAP = 0.9            # least gap between two nets' spans on one track
COLUMN_PITCH = 1.5
PAD = 0.3                 # via pads
WIRE = 0.2                 # stubs and tracks of the comparator, narrow to keep its nodes light
BOTTOM_EDGE = -4.0         # pins of the bottom edge start here
RAILS = {"VDD", "VSS"}

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "MIM": (36, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]


# NETLISTS
def read_devices(path):
    """MOSFET lines of a subcircuit file: name, nets, model, w, l and ng in um."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    devices = []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or len(fields) < 6:
            continue
        if not fields[5].startswith("sg13_lv_"):
            continue
        params = dict(f.split("=", 1) for f in fields[6:] if "=" in f)
        devices.append({
            "name": fields[0].upper(),
            "d": fields[1], "g": fields[2], "s": fields[3], "b": fields[4],
            "kind": "pmos" if fields[5].endswith("pmos") else "nmos",
            "w": to_um(params["w"]), "l": to_um(params["l"]), "ng": int(params.get("ng", 1)),
        })
    return devices


def read_ports(path, name):
    """Port list of a subcircuit, and the nets each instance of it is wired to."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    raise SystemExit(f"no subcircuit {name} in {path}")


def instance_nets(path, name, ports):
    """Port to net map of the first instance of subcircuit name in a netlist file."""
    for line in Path(path).read_text().splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0].upper().startswith("X") and fields[-1] == name:
            return dict(zip(ports, fields[1:-1]))
    raise SystemExit(f"no instance of {name} in {path}")


def to_um(value):
    value = value.lower().rstrip("m")
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    if value[-1] in scale:
        return float(value[:-1]) * scale[value[-1]]
    return float(value) * 1e6


def ballast_side():
    for line in (ROOT / "spice/patleak_array.spice").read_text().splitlines():
        if line.upper().startswith("XB ") and "cap_cmim" in line:
            params = dict(f.split("=", 1) for f in line.split() if "=" in f)
            return to_um(params["w"])
    raise SystemExit("no ballast cap_cmim in spice/patleak_array.spice")


def copies_of(devices, unit):
    """Devices written as off copies of the replica's access device, drawn among its units."""
    return [d for d in devices if d["kind"] == unit["kind"] and d["g"] in RAILS
            and d["s"] == d["g"] and abs(d["w"] / d["ng"] - unit["w"]) < 1e-6
            and abs(d["l"] - unit["l"]) < 1e-6]


# DRAWING HELPERS
class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layers = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layers[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def via(self, x, y, bottom, top):
        """Stack of 0.19 um vias from metal index bottom to top (1 = Metal1), 0.3 um pads."""
        for level in range(bottom, top):
            self.square(VIAS[level - 1], x, y, 0.19)
            self.square(METALS[level - 1], x, y, PAD)
            self.square(METALS[level], x, y, PAD)

    def pad(self, x, y, bottom, top):
        """Via stack whose Metal2 to Metal4 pads meet the 0.144 um2 minimum area."""
        self.via(x, y, bottom, top)
        for level in range(max(bottom, 2), min(top, 4) + 1):
            if level != bottom and level != top:
                self.box(METALS[level - 1], x - 0.15, y - 0.24, x + 0.15, y + 0.24)

    def label(self, layer, text, x1, y1, x2, y2):
        number, _ = LAYERS[layer]
        self.cell.shapes(self.layout.layer(number, 2)).insert(db.DBox(x1, y1, x2, y2))
        self.cell.shapes(self.layout.layer(number, 25)).insert(
            db.DText(text, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def place(self, child, x, y, mirror=False):
        trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))


class Kit:
    """One PCell variant per parameter set, created once."""

    def __init__(self, layout):
        self.layout = layout
        self.cache = {}

    def cell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cache[key]


def boxes(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    return [s.dbbox() for s in cell.each_shape(index) if s.is_box()] if index is not None else []


# UNIT CELL
def draw_unit(layout, kit, name, drain_metal):
    """Access nfet with gate and source on the VSS rail, drain up to drain_metal (None: VSS)."""
    cell = layout.create_cell(name)
    pen = Canvas(layout, cell)
    pitch = UNIT_PITCH
    nfet = kit.cell("nmos", w="0.15u", l="0.13u", ng=1)
    pen.place(nfet, 0.3, 0.6)

    # substrate tie and rail
    pen.box("Activ", 0, 0, pitch, 0.3)
    pen.box("pSD", 0, -0.03, pitch, 0.33)
    pen.box("Metal1", 0, 0, pitch, 0.3)
    for x in (0.45, 1.55):
        pen.square("Cont", x, 0.15, 0.16)

    # gate and source to VSS
    pen.box("GatPoly", 0.67, 0.9, 0.8, 1.31)
    pen.box("GatPoly", 0.585, 1.01, 0.885, 1.31)
    pen.box("Cont", 0.655, 1.08, 0.815, 1.24)
    pen.box("Metal1", 0.37, 1.03, 0.815, 1.29)
    pen.box("Metal1", 0.37, 0, 0.53, 1.29)

    if drain_metal is None:
        pen.box("Metal1", 0.94, 0, 1.1, 0.88)
    else:
        pen.box("Metal1", 0.94, 0.62, 1.2, 0.88)
        pen.pad(DRAIN_PAD[0], DRAIN_PAD[1], 1, drain_metal)
        pen.box("Metal1", 1.125, 0.56, 1.505, 0.94)
    return cell


def draw_array(layout, kit, top, mim, copies):
    """Replica units over copy rows, all in one ring of dummies.

    The comparator's copies of the access device are the replica's own unit cell with its
    drain stopped on Metal2, in the rows under the replica, so they leak as its units do.
    Returns the block's box, the SN plane's box and the copies' drain pads, one list a row.
    """
    unit = draw_unit(layout, kit, "unit", 5)
    copy = draw_unit(layout, kit, "copy_unit", 2)
    dummy = draw_unit(layout, kit, "dummy_unit", None)
    pen = Canvas(layout, top)
    copy_rows = -(-copies // ARRAY_SIDE)
    rows = ARRAY_SIDE + copy_rows + 2
    columns = ARRAY_SIDE + 2
    pads = [[] for _ in range(copy_rows)]
    for row in range(rows):
        for column in range(columns):
            x, y = column * UNIT_PITCH, row * UNIT_PITCH
            slot = (row - 1) * ARRAY_SIDE + column - 1
            if row in (0, rows - 1) or column in (0, columns - 1):
                pen.place(dummy, x, y)
            elif row <= copy_rows:
                pen.place(copy if slot < copies else dummy, x, y)
                if slot < copies:
                    pads[row - 1].append((x + DRAIN_PAD[0], y + DRAIN_PAD[1]))
            else:
                pen.place(unit, x, y)
                offset = (UNIT_PITCH - UNIT_MIM_UM) / 2
                pen.place(mim, x + offset, y + offset)

    # VSS strap joining the rails
    width, height = columns * UNIT_PITCH, rows * UNIT_PITCH
    for row in range(rows):
        pen.box("Metal1", -0.8, row * UNIT_PITCH, 0, row * UNIT_PITCH + 0.3)
        pen.box("pSD", -0.03, row * UNIT_PITCH - 0.03, width + 0.03, row * UNIT_PITCH + 0.33)
    pen.box("Metal1", -0.8, 0, -0.4, (rows - 1) * UNIT_PITCH + 0.3)
    plane = db.DBox(0, (copy_rows + 1) * UNIT_PITCH, width, height)
    return db.DBox(0, 0, width, height), plane, pads


# COMPARATOR
class Segment:
    """One single-finger device with its gate contact and via pads, drawn once per size.

    A gate much longer than it is wide stands upright, so the long-channel devices stay
    narrow and the comparator's inner nets stay short and light.
    """

    def __init__(self, layout, kit, kind, w, l, facing_down, railed):
        upright = l > 2 * w
        key = f"{kind}_w{w:g}_l{l:g}_{'down' if facing_down else 'up'}{'_railed' if railed else ''}"
        key = key.replace(".", "p")
        self.cell = layout.create_cell(key)
        pen = Canvas(layout, self.cell)
        device = kit.cell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=1)
        turn = db.DTrans(db.DTrans.R90 if upright else db.DTrans.R0)

        def shapes(layer):
            return [b.transformed(turn) for b in boxes(layout, device, layer)]

        active = db.DBox()
        for b in shapes("Activ"):
            active += b
        poly = shapes("GatPoly")[0]
        strips = shapes("Metal1")
        top_metal = 4 if facing_down else 2
        self.terminals = {}
        extra = []   # (layer, box) drawn after the origin shift

        if upright:
            # source strip at the bottom, drain strip at the top, gate contact on the right
            source = min(strips, key=lambda b: b.bottom)
            drain = max(strips, key=lambda b: b.top)
            drain_x = active.right - 0.15
            source_x = min(active.left + 0.15, drain_x - 0.6)
            self.terminals["d"] = (drain_x, drain.center().y)
            self.terminals["s"] = (source_x, source.center().y)
            if source_x - 0.15 < source.left:
                extra.append(("Metal1", db.DBox(source_x - 0.15, source.bottom,
                                                source.right, source.top)))
            gate_x = active.right + 0.45
            gate_y = poly.center().y
            extra.append(("GatPoly", db.DBox(poly.right - 0.05, gate_y - 0.15, gate_x + 0.15,
                                             gate_y + 0.15)))
            self.terminals["g"] = (gate_x, gate_y)
        else:
            # source and drain pads at the strips' top ends, gate contact above the channel
            # on a long gate, else on a poly arm past the source, away from the drain's
            # stub, so the gate-drain wiring adds little Miller capacitance
            strips.sort(key=lambda b: b.left)
            source, drain = strips[0], strips[-1]
            for name, strip in (("s", source), ("d", drain)):
                self.terminals[name] = (strip.center().x, strip.top - 0.15)
            top = active.top
            gate_y = top + 0.22
            if l >= 0.8:
                gate_x = poly.center().x
                extra.append(("GatPoly", db.DBox(poly.left, poly.top - 0.05, poly.right,
                                                 top + 0.37)))
            else:
                gate_x = source.center().x - 0.55
                extra.append(("GatPoly", db.DBox(poly.left, poly.top - 0.05, poly.right,
                                                 top + 0.23)))
                extra.append(("GatPoly", db.DBox(gate_x - 0.15, top + 0.07, poly.right,
                                                 top + 0.23)))
                extra.append(("GatPoly", db.DBox(gate_x - 0.15, top + 0.07, gate_x + 0.15,
                                                 top + 0.37)))
            self.terminals["g"] = (gate_x, gate_y)

        # shift so the segment starts at x = 0
        left = min([active.left] + [x - 0.15 for x, _ in self.terminals.values()])
        shift = db.DTrans(db.DVector(-left, 0))
        self.cell.insert(db.DCellInstArray(device.cell_index(), shift * turn))
        for layer, box in extra:
            pen.box(layer, box.left - left, box.bottom, box.right - left, box.top)
        self.terminals = {k: (x - left, y) for k, (x, y) in self.terminals.items()}
        gx, gy = self.terminals["g"]
        pen.square("Cont", gx, gy, 0.16)
        for name, (x, y) in self.terminals.items():
            pen.square("Metal1", x, y, 0.3)
            if not (railed and name == "s"):
                pen.pad(x, y, 1, top_metal)

        self.active = active.moved(db.DVector(-left, 0))
        self.width = max([self.active.right] + [x + 0.15 for x, _ in self.terminals.values()])
        self.reach = max(y for _, y in self.terminals.values()) + 0.24
        self.floor = min(self.active.bottom, min(y for _, y in self.terminals.values()) - 0.24)


def split(device, pattern=None):
    """Segments of a device: its fingers, or its share of a matched group."""
    count = pattern.count(device["letter"]) if pattern else device["ng"]
    width = round(device["w"] / count, 3)
    # the kit's PCells draw a broken device for a finger under 0.3 um off the 10 nm grid
    if width < 0.15 or (width < 0.3 and abs(width * 100 - round(width * 100)) > 1e-6):
        raise SystemExit(f"{device['name']}: segment width {width} um cannot be drawn")
    return [dict(device, w=width) for _ in range(count)]


def comparator_rows(devices, ports):
    """The pair and the other NMOS below the channel, the load and the other PMOS above it.

    The pair is the two NMOS of one size whose gates are two different ports and whose
    sources meet. The load is the PMOS mirror whose drains are the pair's.
    """
    nmos = [d for d in devices if d["kind"] == "nmos" and d["g"] in ports]
    pair = []
    for first in nmos:
        for second in nmos:
            if (ports.index(first["g"]) < ports.index(second["g"]) and first["s"] == second["s"]
                    and (first["w"], first["l"], first["ng"])
                    == (second["w"], second["l"], second["ng"])):
                pair = [first, second]
    pair_drains = {d["d"] for d in pair}
    load = []
    for gate in sorted(pair_drains):
        mirror = [d for d in devices if d["kind"] == "pmos" and d["g"] == gate
                  and d["s"] == "VDD" and d["d"] in pair_drains]
        if len(pair) == 2 and {d["d"] for d in mirror} == pair_drains and len(mirror) == 2:
            load = sorted(mirror, key=lambda d: d["d"] != pair[0]["d"])
    if len(pair) != 2 or len(load) != 2:
        raise SystemExit("comparator: no input pair or mirror load found")

    def group(members, pattern):
        for member, letter in zip(members, "AB"):
            member["letter"] = letter
        pools = {m["letter"]: split(m, pattern) for m in members}
        return [pools[letter].pop() for letter in pattern]

    matched = {d["name"] for d in pair + load}
    others = [d for d in devices if d["name"] not in matched]
    bottom = group(pair, PAIR_PATTERN)
    bottom += [s for d in others if d["kind"] == "nmos" for s in split(d)]
    top = group(load, LOAD_PATTERN)
    top += [s for d in others if d["kind"] == "pmos" for s in split(d)]
    return bottom, top


def pack_tracks(spans, bands):
    """Track index of every net. Each band gets its own tracks, lowest band first, and nets
    of a band share a track where their spans stay apart."""
    index = {}
    base = 0
    for band in bands:
        ends = []   # right end of each track used so far in this band
        for net in band:
            left, right = min(spans[net]), max(spans[net])
            for track, end in enumerate(ends):
                if left - end >= TRACK_GAP:
                    ends[track] = right
                    break
            else:
                track = len(ends)
                ends.append(right)
            index[net] = base + track
        base += len(ends)
    return index


def draw_comparator(layout, kit, top_cell, devices, ports, origin, left_nets, right_nets):
    """Two rows of devices around a channel of Metal3 tracks.

    Bottom-row terminals come up on Metal2 and top-row terminals down on Metal4, so their
    stubs may share an x. Nets in left_nets and right_nets get outside columns at either end.
    """
    pen = Canvas(layout, top_cell)
    ox, oy = origin
    bottom, top = comparator_rows(devices, ports)
    segments = {}

    def segment(device, down):
        railed = device["s"] == ("VDD" if down else "VSS")
        key = (device["kind"], device["w"], device["l"], down, railed)
        if key not in segments:
            segments[key] = Segment(layout, kit, device["kind"], device["w"], device["l"], down,
                                    railed)
        return segments[key]

    def line_up(row, down):
        placed, x = [], first_x
        for device in row:
            seg = segment(device, down)
            placed.append((device, seg, x))
            x += seg.width + 0.9
        return placed, x - 0.9

    columns = {net: ox + 0.6 + i * COLUMN_PITCH for i, net in enumerate(left_nets)}
    first_x = ox + 0.6 + len(left_nets) * COLUMN_PITCH + 0.6
    lower, bottom_end = line_up(bottom, False)
    upper, top_end = line_up(top, True)
    right = max(bottom_end, top_end) + 1.2
    columns.update({net: right + i * COLUMN_PITCH for i, net in enumerate(right_nets)})

    # tracks, from bottom-only nets up to top-only ones, so stubs stay short
    spans = {net: [x] for net, x in columns.items() if net not in RAILS}
    reach = {}   # terminals of each net in the bottom and the top row
    for row, placed in enumerate((lower, upper)):
        for device, seg, x in placed:
            for terminal, (tx, _) in seg.terminals.items():
                if device[terminal] not in RAILS:
                    spans.setdefault(device[terminal], []).append(x + tx)
                    reach.setdefault(device[terminal], [0, 0])[row] += 1
    bands = [[], [], [], []]
    for net in sorted(spans, key=lambda net: (reach.get(net, [0, 0])[1], net)):
        low, high = reach.get(net, [0, 0])
        bands[0 if not high else 3 if not low else 1 if low > high else 2].append(net)
    track_index = pack_tracks(spans, bands)
    tracks = max(track_index.values()) + 1

    # bottom row, NMOS, every segment's terminals level with the tallest one's
    channel = oy + 1.5 + max(seg.reach - seg.floor for _, seg, _ in lower)
    track_y = {net: channel + 0.3 + i * TRACK_PITCH for net, i in track_index.items()}
    channel_top = channel + 0.3 + (tracks - 1) * TRACK_PITCH + 0.5
    stubs = []   # (net, x, y_terminal, row)
    for device, seg, x in lower:
        base = channel - 0.5 - seg.reach
        pen.place(seg.cell, x, base)
        for terminal, (tx, ty) in seg.terminals.items():
            stubs.append((device[terminal], x + tx, base + ty, "bottom"))

    # substrate tie under the row and up both its ends, because the long-channel devices
    # reach more than 20 um (LU.b) above the bottom one
    ptap_y = oy + 0.1
    pen.box("Activ", first_x - 0.7, ptap_y, bottom_end + 0.7, ptap_y + 0.3)
    pen.box("pSD", first_x - 0.73, ptap_y - 0.03, bottom_end + 0.73, ptap_y + 0.33)
    pen.box("Metal1", ox, ptap_y, bottom_end + 0.7, ptap_y + 0.3)
    for cx in frange(first_x - 0.4, bottom_end - 0.2, 2.0):
        pen.square("Cont", cx, ptap_y + 0.15, 0.16)
    for tie_x in (first_x - 0.55, bottom_end + 0.55):
        pen.box("Activ", tie_x - 0.15, ptap_y, tie_x + 0.15, channel - 0.5)
        pen.box("pSD", tie_x - 0.18, ptap_y, tie_x + 0.18, channel - 0.47)
        pen.box("Metal1", tie_x - 0.15, ptap_y, tie_x + 0.15, channel - 0.5)
        for cy in frange(ptap_y + 1.15, channel - 0.8, 2.0):
            pen.square("Cont", tie_x, cy, 0.16)

    # top row, PMOS in one well, flipped so its terminals face the channel
    ceiling = channel_top
    for device, seg, x in upper:
        upper_y = channel_top + seg.reach
        pen.place(seg.cell, x, upper_y, mirror=True)
        for terminal, (tx, ty) in seg.terminals.items():
            stubs.append((device[terminal], x + tx, upper_y - ty, "top"))
        ceiling = max(ceiling, upper_y - seg.floor)

    ntap_y = ceiling + 0.6
    pen.box("Activ", first_x - 0.2, ntap_y, top_end, ntap_y + 0.3)
    pen.box("Metal1", first_x - 0.2, ntap_y, max(columns.values()) + 0.15, ntap_y + 0.3)
    for cx in frange(first_x, top_end - 0.2, 2.0):
        pen.square("Cont", cx, ntap_y + 0.15, 0.16)
    pen.box("NWell", first_x - 1.0, channel_top - 0.3, top_end + 0.6, ntap_y + 0.7)

    # rails: VSS and VDD columns to the taps, sources on a rail straight to its tap on Metal1
    rails = {"VSS": ("bottom", ptap_y + 0.3), "VDD": ("top", ntap_y)}
    for net, (_, y) in rails.items():
        if net in columns:
            pen.via(columns[net], y - 0.15 if net == "VSS" else y + 0.15, 1, 2)
    for net, sx, sy, row in stubs:
        if net in RAILS and rails[net][0] == row:
            pen.box("Metal1", sx - 0.15, sy, sx + 0.15, rails[net][1])
            continue
        ty = track_y[net]
        if row == "bottom":
            pen.box("Metal2", sx - WIRE / 2, sy, sx + WIRE / 2, ty)
            pen.via(sx, ty, 2, 3)
        else:
            pen.box("Metal4", sx - WIRE / 2, ty, sx + WIRE / 2, sy)
            pen.via(sx, ty, 3, 4)
    for net, xs in spans.items():
        xs.sort()
        y = track_y[net]
        pen.box("Metal3", xs[0] - PAD / 2, y - WIRE / 2, xs[-1] + PAD / 2, y + WIRE / 2)
        for x1, x2 in zip(xs, xs[1:]):
            if x2 - x1 < PAD + 0.21:   # no notch between close via pads
                pen.box("Metal3", x1, y - PAD / 2, x2, y + PAD / 2)
    return {"track_y": track_y, "columns": columns, "top": ntap_y + 0.7,
            "right": max(columns.values()) + 0.6, "ptap_y": ptap_y}


def frange(start, stop, step):
    values = []
    while start <= stop + 1e-9:
        values.append(round(start, 3))
        start += step
    return values


# CORE
def main():
    parser = argparse.ArgumentParser(
        description="Draw patleak_core with the kit's PCells (run with $PYTHON_EXE).")
    parser.add_argument("--ballast", type=float, default=BALLAST_UM,
                        help="ballast MIM side in um (default: the array netlist's)")
    parser.add_argument("--out", default=str(ROOT / "build/layout/patleak_core.gds"))
    parser.add_argument("--comparator", default=str(ROOT / "spice/patleak_comp.spice"))
    parser.add_argument("--png", help="also write a plot of the layout to this file")
    args = parser.parse_args()
    ballast = args.ballast or ballast_side()

    layout = db.Layout()
    layout.dbu = 0.001
    kit = Kit(layout)
    top = layout.create_cell("patleak_core")
    pen = Canvas(layout, top)

    comp = read_devices(args.comparator)
    ports = read_ports(args.comparator, "patleak_comp")
    nets = instance_nets(ROOT / "spice/patleak_core.spice", "patleak_comp", ports)
    switch = [d for d in read_devices(ROOT / "spice/patleak_core.spice")
              if d["kind"] == "pmos" and "SN" in (d["d"], d["s"])][0]
    access = read_devices(ROOT / "spice/patleak_unit.spice")[0]
    copies = copies_of(comp, access)
    if len({d["d"] for d in copies}) > 1:
        raise SystemExit("comparator: copies of the access device on more than one drain")
    copy_net = copies[0]["d"] if copies else None
    copy_count = sum(d["ng"] for d in copies)
    comp = [d for d in comp if d not in copies]

    # comparator at the bottom left, outside connections in columns at its ends
    outputs = [p for p in ports if p not in RAILS
               and any(d["kind"] == "pmos" and d["d"] == p for d in comp)]
    inputs = sorted((p for p in ports if p not in RAILS and p not in outputs),
                    key=lambda p: nets[p] != "SN")
    left = ["VSS"] + ([copy_net] if copy_net else []) + inputs
    placed = draw_comparator(layout, kit, top, comp, ports, (0.0, 0.0), left, outputs + ["VDD"])
    track_y, columns = placed["track_y"], placed["columns"]

    # replica above it, switch to its right, ballast beside both on the same Metal5 plane
    unit_mim = kit.cell("cmim", w=f"{UNIT_MIM_UM:g}u", l=f"{UNIT_MIM_UM:g}u")
    array_x, array_y = 2.0, placed["top"] + 6.0
    array_cell = layout.create_cell("replica")
    array_box, plane, copy_pads = draw_array(layout, kit, array_cell, unit_mim, copy_count)
    pen.place(array_cell, array_x, array_y)
    shift = db.DVector(array_x, array_y)
    array_box, plane = array_box.moved(shift), plane.moved(shift)
    ballast_y = array_box.top - ballast
    link_y = max(plane.bottom, ballast_y)
    switch_x = max(array_box.right, placed["right"]) + 2.0
    switch_right = draw_switch(layout, kit, top, switch, switch_x, placed["top"] + 1.5,
                               link_y, BOTTOM_EDGE)

    ballast_mim = kit.cell("cmim", w=f"{ballast:g}u", l=f"{ballast:g}u")
    ballast_x = switch_right + 2.0
    pen.place(ballast_mim, ballast_x, ballast_y)
    pen.box("Metal5", plane.left, plane.bottom, plane.right, plane.top)
    pen.box("Metal5", plane.right, link_y, ballast_x, link_y + 2.0)

    # PLATE: the unit top plates joined on TopMetal1
    margin = (UNIT_PITCH - UNIT_MIM_UM) / 2
    pen.box("TopMetal1", array_box.left + UNIT_PITCH + margin - 0.3,
            plane.bottom + margin - 0.3, array_box.right - UNIT_PITCH - margin + 0.3,
            array_box.top - UNIT_PITCH - margin + 0.3)

    # ballast top plate down to a VSS island under the plane, then to the VSS bus
    island_y = ballast_y - 0.6 - 0.6 - 2.0
    pen.box("TopMetal1", ballast_x - 0.3, island_y, ballast_x + ballast + 0.3,
            ballast_y + ballast)
    pen.box("Metal5", ballast_x - 0.3, island_y, ballast_x + ballast + 0.3, island_y + 2.0)
    for vx in frange(ballast_x + 0.5, ballast_x + ballast - 0.5, 0.84):
        pen.square("TopVia1", vx, island_y + 1.0, 0.42)
    drop_x = ballast_x + 0.5
    pen.pad(drop_x, island_y + 0.3, 3, 5)
    bus_y = BOTTOM_EDGE + 1.2
    pen.box("Metal3", drop_x - PAD / 2, bus_y, drop_x + PAD / 2, island_y + 0.3)
    pen.box("Metal3", columns["VSS"] - PAD / 2, bus_y - PAD / 2, drop_x + PAD / 2,
            bus_y + PAD / 2)
    pen.via(columns["VSS"], bus_y, 2, 3)

    # array VSS strap down to the comparator's substrate tie
    strap_x = array_x - 0.6
    pen.via(strap_x, array_y + 0.15, 1, 2)
    pen.box("Metal2", strap_x - PAD / 2, placed["ptap_y"], strap_x + PAD / 2, array_y + 0.3)
    pen.via(strap_x, placed["ptap_y"] + 0.15, 1, 2)

    # outside connections: SN up to the plane, the copies' drain up to their Metal2 straps,
    # the rest down to pins at the bottom edge
    for net, x in columns.items():
        if net in RAILS:
            pen.box("Metal2", x - PAD / 2, BOTTOM_EDGE, x + PAD / 2,
                    placed["ptap_y"] + 0.3 if net == "VSS" else placed["top"] - 0.4)
            pen.label("Metal2", net, x - PAD / 2, BOTTOM_EDGE, x + PAD / 2, BOTTOM_EDGE + 0.6)
            continue
        y = track_y[net]
        if net == copy_net:
            pen.via(x, y, 3, 4)
            strap_ys = [array_y + row[0][1] for row in copy_pads]
            pen.box("Metal4", x - PAD / 2, y, x + PAD / 2, max(strap_ys))
            for row, strap_y in zip(copy_pads, strap_ys):
                pen.pad(x, strap_y, 2, 4)
                pen.box("Metal2", x, strap_y - WIRE / 2, array_x + row[-1][0], strap_y + WIRE / 2)
            continue
        if nets.get(net) == "SN":
            pen.via(x, y, 3, 4)
            pen.box("Metal4", x - PAD / 2, y, x + PAD / 2, plane.bottom + 1.0)
            pen.via(x, plane.bottom + 0.85, 4, 5)
            continue
        pen.via(x, y, 2, 3)
        pen.box("Metal2", x - PAD / 2, BOTTOM_EDGE, x + PAD / 2, y)
        port = nets.get(net, net)
        pen.label("Metal2", port, x - PAD / 2, BOTTOM_EDGE, x + PAD / 2, BOTTOM_EDGE + 0.6)
    pen.label("Metal5", "SN", plane.left + 1, plane.top - 3, plane.left + 3, plane.top - 1)

    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)
    if args.png:
        plot(args.out, args.png)
    box = top.dbbox()
    print(f"patleak_core {box.width():.1f} x {box.height():.1f} um, "
          f"{box.area():.0f} um2, ballast {ballast:g} um -> {args.out}")


def plot(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(str(KIT.parent / "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 800)


def draw_switch(layout, kit, top, device, x0, y0, plane_y, bottom_edge):
    """PMOS precharge switch in its own well on VPRE; returns its right edge."""
    pen = Canvas(layout, top)
    fet = kit.cell("pmos", w=f"{device['w']:g}u", l=f"{device['l']:g}u", ng=1)
    tap_x = x0 + 0.4
    x0 = tap_x + 1.6
    pen.place(fet, x0, y0)
    strips = sorted(boxes(layout, fet, "Metal1"), key=lambda b: b.left)
    poly = boxes(layout, fet, "GatPoly")[0]
    active = db.DBox()
    for b in boxes(layout, fet, "Activ"):
        active += b

    # drain to SN, source and well to VPRE, gate to PRE_B
    drain_x = x0 + strips[-1].center().x
    source_x = x0 + strips[0].center().x
    top_y = y0 + strips[-1].top - 0.15
    pen.square("Metal1", drain_x, top_y, 0.3)
    pen.pad(drain_x, top_y, 1, 4)
    pen.box("Metal4", drain_x - PAD / 2, top_y, drain_x + PAD / 2, plane_y + 1.0)
    pen.via(drain_x, plane_y + 0.85, 4, 5)

    gate_x = x0 + poly.center().x
    gate_y = y0 + poly.bottom - 0.22
    pen.box("GatPoly", x0 + poly.left, gate_y - 0.15, x0 + poly.right, y0 + poly.bottom + 0.05)
    pen.box("GatPoly", gate_x - 0.15, gate_y - 0.15, gate_x + 0.15, gate_y + 0.15)
    pen.square("Cont", gate_x, gate_y, 0.16)
    pen.square("Metal1", gate_x, gate_y, 0.3)

    # a narrow switch still gets a tap tall enough for contacts
    tap_top = y0 + max(active.height(), 1.0)
    pen.box("Activ", tap_x, y0, tap_x + 0.6, tap_top)
    pen.box("Metal1", tap_x, y0, tap_x + 0.6, tap_top)
    for cy in frange(y0 + 0.3, tap_top - 0.3, 0.5):
        pen.square("Cont", tap_x + 0.3, cy, 0.16)
    pen.box("Metal1", tap_x, y0, source_x + 0.08, y0 + 0.3)
    right = x0 + active.right + 0.4
    pen.box("NWell", tap_x - 0.4, gate_y - 0.6, right, max(tap_top, y0 + active.height()) + 0.6)

    for net, x, y in (("PRE_B", gate_x, gate_y), ("VPRE", tap_x + 0.3, y0 + 0.15)):
        pen.via(x, y, 1, 2)
        pen.box("Metal2", x - PAD / 2, bottom_edge, x + PAD / 2, y)
        pen.label("Metal2", net, x - PAD / 2, bottom_edge, x + PAD / 2, bottom_edge + 0.6)
    return right


if __name__ == "__main__":
    main()

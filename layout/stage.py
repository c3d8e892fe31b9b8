import os
import shutil
import subprocess
import sys

import klayout.db as db

# sizes, taken from ip/lim_cell.spice and ip/fwr.spice
PAIR_W = 360.0
PAIR_L = 0.5
PAIR_UNITS = 8
PAIR_FINGERS = 2
PAIR_ROWS = 2
TAIL_W = 60.0
TAIL_L = 2.0
TAIL_FINGERS = 6
LOAD_L = 32.0
LOAD_SEGMENTS = 2
TAP_CAP_W = 5.0
TAP_CAP_L = 5.0
TAP_CAP_FINGERS = 4
RECT_W = 6.0
RECT_L = 0.5
RECT_TAIL_W = 2.0
RECT_TAIL_L = 8.0

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/stage.gds"
UNITS = os.path.join(os.path.dirname(OUT), "units")
MAGICRC = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc")

GRID = 0.005
TRACK_W = 0.5
TRACK_PITCH = 1.2
COLUMN_W = 0.5
COLUMN_PITCH = 1.1

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "polyres": (66, 13),
    "met3.label": (70, 5),
}

PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "iout", "nbl", "nbd"]
# spine order keeps the inputs away from the outputs
NETS = ["inp", "inn", "vss", "nbl", "tail", "outp", "outn", "vdd", "nbd", "iout", "sa", "sb"]
LOCAL = ["ra", "rb"]


def snap(value):
    return round(value / GRID) * GRID


layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("stage")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(name, size, pitch, start, stop, fixed, vertical):
    """a row of square cuts centred in [start, stop] across the fixed centre"""
    count = max(1, int((stop - start - size) / pitch) + 1)
    # snap the first cut only, so that rounding never narrows one gap below the pitch
    first = snap((start + stop) / 2 - (count - 1) * pitch / 2)
    for i in range(count):
        centre = snap(first + i * pitch)
        if vertical:
            box(name, fixed - size / 2, centre - size / 2, fixed + size / 2, centre + size / 2)
        else:
            box(name, centre - size / 2, fixed - size / 2, centre + size / 2, fixed + size / 2)


# magic units
def make_units():
    # magic's load reads an old .mag of the same name and draws over it, so start empty
    shutil.rmtree(UNITS, ignore_errors=True)
    os.makedirs(UNITS)
    segment_l = snap(LOAD_L / LOAD_SEGMENTS)
    units = {
        "loads": ("sky130_fd_pr__res_high_po_5p73", {"l": segment_l, "nx": 2 * LOAD_SEGMENTS + 2, "guard": 0}),
    }
    script = []
    for name, (device, values) in units.items():
        script += [f"load {name} -silent", "box 0 0 0 0", f"set p [sky130::{device}_defaults]"]
        script += [f"dict set p {key} {value}" for key, value in values.items()]
        script += [f"sky130::{device}_draw $p", f"save {name}", f"gds write {name}.gds"]
    script.append("quit -noprompt")
    with open(os.path.join(UNITS, "units.tcl"), "w") as handle:
        handle.write("\n".join(script) + "\n")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "units.tcl"],
                         cwd=UNITS, capture_output=True, text=True)
    if run.returncode:
        raise SystemExit(run.stdout + run.stderr)
    cells = {}
    for name in units:
        source = db.Layout()
        source.read(os.path.join(UNITS, name + ".gds"))
        cell = layout.create_cell(name)
        for index in source.layer_indexes():
            info = source.get_info(index)
            if (info.layer, info.datatype) in LAYERS.values():
                target = layout.layer(info.layer, info.datatype)
                for shape in source.cell(name).shapes(index).each():
                    cell.shapes(target).insert(shape.dbox)
        cells[name] = cell
    return cells


def shapes_of(cell, name):
    return [shape.dbox for shape in cell.shapes(layer[name]).each()]


# pins: (net, x, y, side, metal); side +1 leaves upwards, -1 downwards
pins = []


def mos_row(x0, y0, w, l, columns, gates):
    """nfet fingers on one diffusion; columns and gates name the nets in order"""
    pitch = l + 0.29
    first = x0 + 0.145
    ytop = y0 + w
    box("diff", x0, y0, first + (len(columns) - 1) * pitch + 0.145, ytop)
    box("nsdm", x0 - 0.125, y0 - 0.125, first + (len(columns) - 1) * pitch + 0.27, ytop + 0.125)
    for k, net in enumerate(columns):
        x = snap(first + k * pitch)
        cuts("licon", 0.17, 0.34, y0 + 0.12, ytop - 0.12, x, True)
        box("li", x - 0.085, y0 - 0.02, x + 0.085, ytop + 0.02)
        cuts("mcon", 0.17, 0.36, y0 + 0.12, ytop - 0.12, x, True)
        box("met1", x - 0.115, y0, x + 0.115, ytop)
        pins.append((net, x, ytop, +1, "met1"))
    yc = y0 - 0.275
    for k, net in enumerate(gates):
        left = snap(first + k * pitch + 0.145)
        right = left + l
        box("poly", left, y0 - 0.44, right, ytop + 0.13)
        cuts("licon", 0.17, 0.34, left + 0.1, right - 0.1, yc, False)
        box("li", left, yc - 0.085, right, yc + 0.085)
        cuts("mcon", 0.17, 0.36, left + 0.1, right - 0.1, yc, False)
        box("met1", left + 0.02, yc - 0.115, right - 0.02, yc + 0.115)
        pins.append((net, (left + right) / 2, yc - 0.115, -1, "met1"))
    box("npc", first + 0.045, yc - 0.185, first + (len(columns) - 1) * pitch - 0.045, yc + 0.185)


def via1(x, y):
    box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(x, y):
    box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via3(x, y):
    box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box("met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


column_x = {net: snap(1.0 + i * COLUMN_PITCH) for i, net in enumerate(NETS)}
column_span = {}


def order(up_pins, down_nets):
    """tracks reached from below first, so that no stub crosses another net's stub"""
    up = {pin[0] for pin in up_pins}
    down = set(down_nets)
    nets = NETS + LOCAL
    return ([net for net in nets if net in up and net not in down] + [net for net in nets if net in up and net in down]
            + [net for net in nets if net in down and net not in up])


def above(y, nets):
    return snap(y + 1.6 + len(nets) * TRACK_PITCH)


def channel(y0, nets, rows):
    """met2 tracks from y0 upwards, one a net; pins in rows reach them"""
    track_y = {net: snap(y0 + 0.5 + i * TRACK_PITCH) for i, net in enumerate(nets)}
    spans = []
    for net, x, y, side, metal in rows:
        yt = track_y[net]
        spans.append((net, x, min(y, yt) - 0.25, max(y, yt) + 0.25, metal))
    for i, (net, x, low, high, metal) in enumerate(spans):
        for other, x2, low2, high2, metal2 in spans[i + 1:]:
            if metal == metal2 and abs(x - x2) < (0.6 if metal == "met1" else 0.9) and low < high2 and low2 < high:
                if net != other:
                    raise SystemExit(f"stubs of {net} and {other} cross at x = {x:.2f}")
                yt = track_y[net]
                box(metal, min(x, x2) - 0.16, yt - 0.16, max(x, x2) + 0.16, yt + 0.16)
    for net, y in track_y.items():
        xs = [pin[1] for pin in rows if pin[0] == net]
        if net in LOCAL:
            box("met2", min(xs) - 0.25, y - TRACK_W / 2, max(xs) + 0.25, y + TRACK_W / 2)
            continue
        box("met2", column_x[net] - 0.25, y - TRACK_W / 2, max(xs) + 0.25, y + TRACK_W / 2)
        via2(column_x[net], y)
        low, high = column_span.get(net, (y, y))
        column_span[net] = (min(low, y), max(high, y))
    landed = []
    for net, x, y, side, metal in rows:
        yt = track_y[net]
        if metal == "met1":
            box("met1", x - 0.15, y, x + 0.15, yt - side * 0.16)
            # stubs of one net that meet share the bar above and one via, because two vias would merge
            if not any(net == other and abs(x - x2) < 0.6 for other, x2 in landed):
                via1(x, yt)
                landed.append((net, x))
        else:
            box("met3", x - 0.25, y, x + 0.25, yt)
            via2(x, yt)


def take(side):
    chosen = [pin for pin in pins if pin[3] == side]
    for pin in chosen:
        pins.remove(pin)
    return chosen


def stack_row(y, below, w, l, columns, gates):
    """a transistor row above the channel at y; returns the channel above it and its pins"""
    nets = order(below, gates)
    y_row = above(y, nets)
    mos_row(x0, y_row, w, l, columns, gates)
    tap_rows.append(y_row - 1.0)
    if w > 12:
        # wide fingers reach past 15 um from the tap below (LU.2), so they get one above too
        tap_rows.append(y_row + w + 0.5)
    channel(y, nets, below + take(-1))
    return y_row + w + 0.3, take(+1)


tap_rows = []
units = make_units()
x0 = snap(column_x[NETS[-1]] + 2.0)
y = 3.0

# cell tail
columns = ["vss", "vss"] + ["tail", "vss"] * (TAIL_FINGERS // 2) + ["vss"]
gates = ["vss"] + ["nbl"] * TAIL_FINGERS + ["vss"]
y, below = stack_row(y, [], snap(TAIL_W / TAIL_FINGERS), TAIL_L, columns, gates)

# rectifier tails, seven units each, in two crossed rows, because one row would be 140 um wide
# the upper row starts on sa, or an sb column under the pair row's end dummy would cross its gate stub
for sequence in ("BAABBAA", "ABBAABB"):
    nets = [{"A": "sa", "B": "sb"}[unit] for unit in sequence]
    columns = [nets[0], nets[0]] + ["vss" if k % 2 == 0 else nets[k] for k in range(len(nets))] + ["vss"]
    gates = [nets[0]] + ["nbd"] * len(nets) + ["vss"]
    y, below = stack_row(y, below, RECT_TAIL_W, RECT_TAIL_L, columns, gates)

# rectifier pairs, big units around the two small ones
units_order = ["Ab", "Bb", "Bb", "Ab", "As", "Bs", "Bb", "Ab", "Ab", "Bb"]
columns = ["sa", "sa", "vdd", "sb", "vdd", "sa", "iout", "sb", "vdd", "sa", "vdd", "sb", "sb"]
gate_of = {"Ab": "outp", "Bs": "outp", "Bb": "outn", "As": "outn"}
gates = ["sa"] + [gate_of[unit] for unit in units_order] + ["sb"]
y, below = stack_row(y, below, RECT_W, RECT_L, columns, gates)

# input pair, rows of ABBA units crossed in y
finger_w = snap(PAIR_W / (PAIR_UNITS * PAIR_FINGERS))
drain = {"A": "outn", "B": "outp"}
gate = {"A": "inp", "B": "inn"}
for row in range(PAIR_ROWS):
    columns = ["tail"]
    gates = ["tail"]
    for unit in ("ABBA", "BAAB")[row % 2] * (PAIR_UNITS // (2 * PAIR_ROWS)):
        columns += ["tail", drain[unit]] * (PAIR_FINGERS // 2)
        gates += [gate[unit]] * PAIR_FINGERS
    columns += ["tail", "tail"]
    gates += ["tail"]
    y, below = stack_row(y, below, finger_w, PAIR_L, columns, gates)

# tap loads, gate fingers in crossed order under the loads
# the row starts on outn, or its first outp gate stub would cross an outn drain stub of the pair below
tap = {"A": "outp", "B": "outn"}
sequence = "".join(("BAAB", "ABBA")[k % 2] for k in range(TAP_CAP_FINGERS // 2))
gates = [tap[unit] for unit in sequence]
columns = ["vss"] * (len(gates) + 1)
y, below = stack_row(y, below, TAP_CAP_W, TAP_CAP_L, columns, gates)

# loads, ABBA segments between dummies
loads = units["loads"]
pads = sorted(shapes_of(loads, "met1"), key=lambda pad: (pad.center().x, pad.center().y))
if LOAD_SEGMENTS == 2:
    ends = [("vss", "vss"), ("outp", "ra"), ("outn", "rb"), ("vdd", "rb"), ("vdd", "ra"), ("vss", "vss")]
else:
    ends = [("vss", "vss"), ("outp", "vdd"), ("outn", "vdd"), ("vss", "vss")]
nets = order(below, [low for low, high in ends])
y_base = above(y, nets)
y_res = snap(y_base - pads[0].bottom)
x_res = snap(x0 + 1.0 - pads[0].left)
top.insert(db.DCellInstArray(loads.cell_index(), db.DTrans(x_res, y_res)))
for k, (low, high) in enumerate(ends):
    bottom, upper = pads[2 * k], pads[2 * k + 1]
    pins.append((low, x_res + bottom.center().x, y_res + bottom.bottom, -1, "met1"))
    pins.append((high, x_res + upper.center().x, y_res + upper.top, +1, "met1"))

channel(y, nets, below + take(-1))
y = y_res + pads[-1].top + 0.3
rows = take(+1)
channel(y, order(rows, []), rows)

# spine columns and port labels
for net in column_span:
    low, high = column_span[net]
    x = column_x[net]
    box("met3", x - COLUMN_W / 2, low - 0.25, x + COLUMN_W / 2, high + 0.25)
    if net in PORTS:
        top.shapes(layer["met3.label"]).insert(db.DText(net, db.DTrans(x, (low + high) / 2)))

# guard ring on vss
bbox = top.dbbox()
ring = bbox.enlarged(3.0, 3.0)
inner = ring.enlarged(-0.6, -0.6)
for x1, y1, x2, y2 in [(ring.left, ring.bottom, ring.right, inner.bottom), (ring.left, inner.top, ring.right, ring.top),
                       (ring.left, ring.bottom, inner.left, ring.top), (inner.right, ring.bottom, ring.right, ring.top)]:
    box("tap", x1, y1, x2, y2)
    box("li", x1, y1, x2, y2)
    box("met1", x1, y1, x2, y2)
box("psdm", ring.left - 0.125, ring.bottom - 0.125, ring.right + 0.125, ring.bottom + 0.725)
box("psdm", ring.left - 0.125, ring.top - 0.725, ring.right + 0.125, ring.top + 0.125)
box("psdm", ring.left - 0.125, ring.bottom - 0.125, ring.left + 0.725, ring.top + 0.125)
box("psdm", ring.right - 0.725, ring.bottom - 0.125, ring.right + 0.125, ring.top + 0.125)
for y1 in (ring.bottom + 0.3, ring.top - 0.3):
    cuts("licon", 0.17, 0.34, ring.left + 0.3, ring.right - 0.3, y1, False)
    cuts("mcon", 0.17, 0.36, ring.left + 0.3, ring.right - 0.3, y1, False)
for x1 in (ring.left + 0.3, ring.right - 0.3):
    cuts("licon", 0.17, 0.34, ring.bottom + 0.7, ring.top - 0.7, x1, True)
    cuts("mcon", 0.17, 0.36, ring.bottom + 0.7, ring.top - 0.7, x1, True)
for yc in tap_rows:
    box("tap", inner.left, yc - 0.2, inner.right, yc + 0.2)
    box("li", inner.left, yc - 0.2, inner.right, yc + 0.2)
    box("psdm", inner.left, yc - 0.325, inner.right, yc + 0.325)
    cuts("licon", 0.17, 0.34, inner.left + 0.3, inner.right - 0.3, yc, False)

x = column_x["vss"]
low, high = column_span["vss"]
box("met3", x - COLUMN_W / 2, ring.bottom + 0.3, x + COLUMN_W / 2, low)
box("met2", x - 0.25, ring.bottom + 0.05, x + 0.25, ring.bottom + 0.55)
via1(x, ring.bottom + 0.3)
via2(x, ring.bottom + 0.3)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"{OUT}: {ring.width():.2f} x {ring.height():.2f} um")

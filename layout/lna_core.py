import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from draw import Canvas, fail  # noqa: E402

# DEVICE SIZES
# Every size here is the one in circuits/lna_core.sp, instance by instance.
NPN = {"xq1": 4, "xq1c": 4, "xq2": 6, "xq2c": 6, "xq3": 12, "xq3c": 12}
RPPD = {
    "xrb1": ("4u", "1u"), "xrc1": ("2u", "2.27u"), "xrd1": ("2u", "18.96u"),
    "xrb2": ("4u", "1u"), "xrc2": ("2u", "2.27u"), "xrd2": ("2u", "18.96u"), "xrf2": ("2u", "1.35u"),
    "xrb3": ("8u", "1u"), "xrc3": ("2u", "2.27u"), "xrd3": ("2u", "18.96u"),
}
RSIL = {"xs1": ("2u", "1u"), "xs2": ("2u", "1u"), "xs3": ("2u", "1u")}
CMIM = {
    "xcin": 18.3, "xk12": 16.3, "xk23": 16.3, "xko": 18.3, "xcf2": 18.6,
    "xcb1": 25, "xcc1": 20, "xd1": 26,
    "xcb2": 25, "xcc2": 20, "xd2": 26,
    "xcb3": 25, "xcc3": 20, "xd3": 26,
}

NPN_PITCH = 1.85                     # emitter pitch of npn13G2
PLATE_EDGE = 0.6                     # Metal5 plate beyond the MIM on every side
TRACK_PITCH = 1.6
TRACK_WIDTH = 0.6
TRACK_OFFSET = 3.0
DROP_WIDTH = 0.4
COLUMN_SPACE = 1.2
BASE_DROP = 2.3                      # base taps sit on a Metal1 stub below the cell's emitter Metal2

CASCODE_NETS = ("m1", "m2", "m3")    # joined inside each stage, not on a track

canvas = Canvas("lna_core")
columns = []


def tap(net, x, y, metal):
    for used in columns:
        if abs(used - x) < COLUMN_SPACE:
            fail(f"lna_core: drop of {net} at x = {x:.2f} is too close to another drop at {used:.2f}")
    columns.append(x)


def npn_width(nx):
    return 6.7 + (nx - 1) * NPN_PITCH + 0.9


# PLACEMENT
# Three stage slices from left to right. In each slice the cascode pair and its
# resistors sit above the track channel and the base, cascode and supply
# decoupling below it. The series capacitors sit above the devices.
SLICE = [0.0, 80.0, 160.0]
STAGE_NETS = [
    {"lower": "xq1", "upper": "xq1c", "b": "b1", "e": "e1", "m": "m1", "cas": "cas1", "c": "c1",
     "vb": "vb1", "vfb": "vfb1", "vl": "vl1", "rb": "xrb1", "rc": "xrc1", "rd": "xrd1", "rs": "xs1",
     "rf": None, "f": None, "cb": "xcb1", "cc": "xcc1", "d": "xd1"},
    {"lower": "xq2", "upper": "xq2c", "b": "b2", "e": "e2", "m": "m2", "cas": "cas2", "c": "c2",
     "vb": "vb23", "vfb": "vfb2", "vl": "vl2", "rb": "xrb2", "rc": "xrc2", "rd": "xrd2", "rs": "xs2",
     "rf": "xrf2", "f": "f2", "cb": "xcb2", "cc": "xcc2", "d": "xd2"},
    {"lower": "xq3", "upper": "xq3c", "b": "b3", "e": "e3", "m": "m3", "cas": "cas3", "c": "c3",
     "vb": "vb23", "vfb": "vfb3", "vl": "vl3", "rb": "xrb3", "rc": "xrc3", "rd": "xrd3", "rs": "xs3",
     "rf": None, "f": None, "cb": "xcb3", "cc": "xcc3", "d": "xd3"},
]
SERIES = [("xcin", "b1", "in"), ("xk12", "c1", "b2"), ("xk23", "c2", "b3"), ("xko", "c3", "out"),
          ("xcf2", "b2", "f2")]

# Rows are set once the number of tracks is known, so every placement below is
# a function of the channel top (y of the lower devices' origin less 6 um).
placements = []    # (kind, name, x, row, dy)


def at(kind, name, x, row, dy=0.0):
    placements.append((kind, name, x, row, dy))


for slice_x, nets in zip(SLICE, STAGE_NETS):
    device_x = slice_x + 4.0
    nx = NPN[nets["lower"]]
    at("npn", nets["lower"], device_x, "lower")
    at("npn", nets["upper"], device_x, "upper")
    at("ptap", nets["lower"] + "_tap", device_x - 3.0, "lower", -5.5)

    resistor_x = device_x + npn_width(nx) - 1.0
    for name in (nets["rb"], nets["rc"], nets["rd"], nets["rs"], nets["rf"]):
        if name is None:
            continue
        at("res", name, resistor_x, "lower")
        width = float((RPPD.get(name) or RSIL.get(name))[0].rstrip("u"))
        resistor_x += width + 2.5

    cap_x = slice_x
    for name in (nets["cb"], nets["cc"], nets["d"]):
        at("cap", name, cap_x, "low")
        cap_x += CMIM[name] + 2 * PLATE_EDGE + 1.6

SERIES_X = {"xcin": 0.0, "xk12": 64.0, "xcf2": 82.5, "xk23": 140.0, "xko": 210.0}
for name, x in SERIES_X.items():
    at("cap", name, x, "high")


# TERMINALS
# Each terminal is tapped at its own x column and dropped on Metal3 to its track.
def resistor_size(name):
    width, length = RPPD.get(name) or RSIL.get(name)
    return float(width.rstrip("u")), float(length.rstrip("u"))


ESCAPE = {}        # cap name -> x offsets of its top-plate and bottom-plate escapes


def terminals(rows, caps=True):
    """(net, x, y, metal) of every terminal, for the row heights given."""
    found = []
    for kind, name, x, row, dy in placements:
        if kind == "cap" and not caps:
            continue
        y = rows[row] + dy
        if kind == "npn":
            nets = next(n for n in STAGE_NETS if name in (n["lower"], n["upper"]))
            if name == nets["lower"]:
                found += [(nets["b"], x - 0.6, y - BASE_DROP, "Metal1"), (nets["e"], x + 0.9, y, "Metal2"),
                          (nets["m"], x + 2.4, y + 1.24, "Metal1")]
            else:
                found += [(nets["m"], x + 2.4, y, "Metal2"), (nets["cas"], x + 3.8, y - BASE_DROP, "Metal1"),
                          (nets["c"], x + 5.2, y + 1.24, "Metal1")]
        elif kind == "ptap":
            found.append(("gnd", x + 0.39, y + 0.39, "Metal1"))
        elif kind == "res":
            width, length = resistor_size(name)
            nets = next(n for n in STAGE_NETS if name in (n["rb"], n["rc"], n["rd"], n["rs"], n["rf"]))
            ends = {nets["rb"]: (nets["vb"], nets["vfb"]), nets["rc"]: ("vcas", nets["cas"]),
                    nets["rd"]: (nets["vl"], nets["c"]), nets["rs"]: ("vcc", nets["vl"]),
                    nets["rf"]: (nets["c"], nets["f"])}[name]
            found += [(ends[0], x + 0.35, y - 0.28, "Resistor"), (ends[1], x + width - 0.35, y + length + 0.28, "Resistor")]
        elif kind == "cap":
            side = CMIM[name]
            top_dx, bottom_dx = ESCAPE[name]
            if row == "low":
                net = next(n for n in STAGE_NETS if name in (n["cb"], n["cc"], n["d"]))
                top = {net["cb"]: net["vfb"], net["cc"]: net["cas"], net["d"]: net["vl"]}[name]
                found.append((top, x + top_dx, y + side + 2.9, "TopMetal1"))
                found.append(("gnd", x + bottom_dx, y + side + 2.0, "Metal5"))
            else:
                plus, minus = next((p, m) for n, p, m in SERIES if n == name)
                found.append((plus, x + top_dx, y - 2.9, "TopMetal1"))
                found.append((minus, x + bottom_dx, y - 2.0, "Metal5"))
    return found


# PLATE ESCAPE COLUMNS
# Each plate escape slides along its capacitor edge to the first x that no
# device drop uses.
taken = [x for _, x, _, _ in terminals({"low": 0.0, "lower": 0.0, "upper": 0.0, "high": 0.0}, caps=False)]


def free_column(candidates):
    for x in candidates:
        if all(abs(x - used) >= COLUMN_SPACE for used in taken):
            taken.append(x)
            return x
    fail(f"lna_core: no free column for a plate escape among {candidates[0]:.1f} to {candidates[-1]:.1f}")


for kind, name, x, row, dy in placements:
    if kind == "cap":
        side = CMIM[name]
        steps = [0.25 * i for i in range(int(4 * (side - 3.0)))]
        top = free_column([x + 1.5 + step for step in steps]) - x
        bottom = free_column([x + side - 1.5 - step for step in steps if side - 1.5 - step > top + 3.0]) - x
        ESCAPE[name] = (top, bottom)


# TRACKS
# Nets whose drops span disjoint x ranges share a track.
def span(net, found):
    xs = [x for n, x, _, _ in found if n == net]
    return min(xs) - 1.0, max(max(xs) + 1.0, min(xs) + 12.0)


probe = terminals({"low": 0.0, "lower": 0.0, "upper": 0.0, "high": 0.0})
routed = {n for n, _, _, _ in probe if n not in CASCODE_NETS}
track_of = {}
track_end = []
for n in sorted(routed, key=lambda n: span(n, probe)[0]):
    left, right = span(n, probe)
    for index, end in enumerate(track_end):
        if left > end + 2.0:
            track_of[n] = index
            track_end[index] = right
            break
    else:
        track_of[n] = len(track_end)
        track_end.append(right)

channel_bottom = 0.0
channel_top = channel_bottom + TRACK_OFFSET + TRACK_PITCH * len(track_end)
rows = {
    "low": channel_bottom - 4.5 - max(CMIM[n] for n in CMIM if n.startswith(("xcb", "xcc", "xd"))),
    "lower": channel_top + 6.0,
    "upper": channel_top + 6.0 + 8.6,
    "high": channel_top + 6.0 + 8.6 + 11.0,
}
track_y = {n: channel_bottom + TRACK_OFFSET + TRACK_PITCH * i for n, i in track_of.items()}
found = terminals(rows)

# DEVICES
for kind, name, x, row, dy in placements:
    y = rows[row] + dy
    if kind == "npn":
        canvas.place("npn13G2", {"Nx": NPN[name]}, x, y)
    elif kind == "ptap":
        canvas.place("ptap1", {}, x, y)
    elif kind == "res":
        width, length = RPPD.get(name) or RSIL.get(name)
        canvas.place("rppd" if name in RPPD else "rsil", {"w": width, "l": length, "b": 0}, x, y)
    elif kind == "cap":
        side = f"{CMIM[name]}u"
        canvas.place("cmim", {"w": side, "l": side}, x, y)

# BASE STUBS
for kind, name, x, row, dy in placements:
    if kind == "npn":
        y = rows[row] + dy
        stub_x = x - 0.6 if name.endswith(("1", "2", "3")) else x + 3.8
        canvas.rect("Metal1", stub_x - 0.3, y - BASE_DROP - 0.3, stub_x + 0.3, y - 1.1)

# PLATE ESCAPES
# A top plate leaves its MIM on a TopMetal1 strap and steps down beyond the
# Metal5 plate; a bottom plate leaves on a Metal5 strap.
for kind, name, x, row, dy in placements:
    if kind != "cap":
        continue
    y = rows[row] + dy
    side = CMIM[name]
    top, bottom = ESCAPE[name]
    if row == "low":
        canvas.rect("TopMetal1", x + top - 1.0, y + side - 2.0, x + top + 1.0, y + side + 3.9)
        canvas.rect("Metal5", x + bottom - 0.5, y + side - 1.0, x + bottom + 0.5, y + side + 2.5)
    else:
        canvas.rect("TopMetal1", x + top - 1.0, y - 3.9, x + top + 1.0, y + 2.0)
        canvas.rect("Metal5", x + bottom - 0.5, y - 2.5, x + bottom + 0.5, y + 1.0)

# DROPS
for net, x, y, metal in found:
    if net in CASCODE_NETS:
        continue
    tap(net, x, y, metal)
    target = track_y[net]
    if metal == "TopMetal1":
        canvas.via("Metal3", "TopMetal1", x, y)
    elif metal == "Metal5":
        canvas.via("Metal3", "Metal5", x, y)
    elif metal == "Resistor":
        canvas.via("Metal1", "Metal3", x, y)
    elif metal in ("Metal1", "Metal2"):
        canvas.via(metal, "Metal3", x, y, 2, 1 if metal == "Metal1" else 2)
    canvas.vwire("Metal3", x, min(y, target) - 0.15, max(y, target) + 0.15, DROP_WIDTH)
    canvas.via("Metal3", "Metal4", x, target)

# CASCODE JOINS
# The lower collector and the upper emitter share one short Metal3 column.
for nets in STAGE_NETS:
    points = [(x, y, metal) for n, x, y, metal in found if n == nets["m"]]
    (x1, y1, m1), (x2, y2, m2) = points
    tap(nets["m"], x1, y1, m1)
    canvas.via(m1, "Metal3", x1, y1, 2, 1)
    canvas.via(m2, "Metal3", x2, y2, 2, 2)
    canvas.vwire("Metal3", x1, y1 - 0.15, y2 + 0.15, DROP_WIDTH)

for net in track_of:
    left, right = span(net, found)
    canvas.hwire("Metal4", left + 0.6, right - 0.6, track_y[net], TRACK_WIDTH)

# PINS
# Every port is a TopMetal2 pin on its own track, clear of the other pins.
PORTS = ["vcc", "gnd", "in", "b1", "vfb1", "e1", "c1", "vl1", "b2", "vfb2", "e2", "c2", "vl2",
         "b3", "vfb3", "e3", "c3", "vl3", "out", "vb1", "vb23", "vcas"]
pins = []
for net in PORTS:
    left, right = span(net, found)
    x = left + 1.6
    while x < right - 1.0:
        clear = all(abs(x - px) > 4.5 or abs(track_y[net] - py) > 4.5 for px, py in pins)
        if clear:
            break
        x += 0.5
    else:
        fail(f"lna_core: no room for the pin of {net}")
    y = track_y[net]
    pins.append((x, y))
    canvas.via("Metal4", "TopMetal2", x, y)
    canvas.port("TopMetal2", net, x - 1.25, y - 1.25, x + 1.25, y + 1.25)

canvas.write(output)  # noqa: F821

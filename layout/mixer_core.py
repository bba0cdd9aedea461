import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from draw import Canvas, METALS  # noqa: E402

canvas = Canvas("mixer_core")

# GRID
PITCH = 8.0            # quad slot pitch
LOWER_Y = -44.0        # lower pair row
LOWER_PITCH = 10.0
GND_Y = (-66.0, -62.1)  # ground strap on TopMetal2
VCC_Y = (60.9, 64.9)    # supply strap on TopMetal2


def stack(bottom, top, x1, y1, x2, y2):
    return canvas.via_array(bottom, top, x1, y1, x2, y2)


def hbar(metal, x1, x2, y, width):
    canvas.hwire(metal, min(x1, x2) - width / 2, max(x1, x2) + width / 2, y, width)


def vbar(metal, x, y1, y2, width):
    canvas.vwire(metal, x, min(y1, y2) - width / 2, max(y1, y2) + width / 2, width)


def pin(name, x1, y1, x2, y2):
    canvas.port("TopMetal2", name, x1, y1, x2, y2)


def pin_boxes(instance, metal="Metal1"):
    return sorted(canvas.pins(instance)[metal], key=lambda box: box.center().y)


def capacitor(x, y, side):
    """A square cap_cmim with its MIM's lower left at (x, y); returns the top and bottom plate boxes."""
    instance = canvas.place("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x, y)
    plates = []
    for metal in ("TopMetal1", "Metal5"):
        index = canvas.layout.find_layer(METALS[metal], 0)
        box = instance.cell.bbox_per_layer(index).transformed(instance.trans)
        plates.append(box.to_dtype(canvas.layout.dbu))
    return plates


# QUAD
# Two rows of twelve switches face each other across the buses they share
# (ta and tb) and the lop and lon lines, so that these nodes stay short. Each row
# ends in a dummy, and the layout is common centroid in x and y.
# Every column holds one pair's two switches (q3 over q4, or q5 over q6), so
# that the two rows' resistors in a column return to the same node.
ROW_A = ["3", "5", "6", "4", "4", "6", "5", "3", "3", "5", "6", "4"]
ROW_B = ["4", "6", "5", "3", "3", "5", "6", "4", "4", "6", "5", "3"]
SWITCH = {"3": ("outp", "lop", "ta"), "4": ("outn", "lon", "ta"),
          "5": ("outp", "lon", "tb"), "6": ("outn", "lop", "tb")}
ROW_B_Y = -26.0
BUS_Y = {"ta": -9.0, "tb": -17.0}
OUT_Y = {"outp": (6.0, ROW_B_Y - 6.0), "outn": (9.8, ROW_B_Y - 9.8)}
QUAD_RESISTOR = {"w": "1.9u", "l": "0.7u", "b": 0}

# Every column holds one base of each LO net, and each net keeps a TopMetal1
# lane of its own in every column: lop left of the emitter wiring, lon over
# the emitter resistor. A base rises beside its contact through a via array
# into its lane, and the lane runs on to the net's TopMetal2 line. Offsets
# are from the column's x and, in y, from row A (row B is mirrored).
LANE = {"lop": (-2.0, 0.1), "lon": (1.74, 3.84)}        # TopMetal1, 1.64 apart
BASE_STACK_X = {"lop": (-2.0, 0.1), "lon": (1.74, 3.84)}
BASE_STACK_Y = {"lop": (-1.26, -3.5), "lon": (0.1, -2.6)}

slot_x = [PITCH * index for index in range(len(ROW_A) + 2)]
first_x, last_x = slot_x[0], slot_x[-1]
middle_x = (first_x + last_x) / 2
DROP = {"ta": (slot_x[7] + 2.2, slot_x[7] + 4.6), "tb": (slot_x[6] + 2.2, slot_x[6] + 4.6)}
legs = []   # (net, column, lane x1, lane x2, stack y1, stack y2)


def dummy(x, y, flip):
    """c, b and e tied to the substrate by a tap of its own, so that LVS drops the device."""
    canvas.place("npn13G2", {"Nx": 1}, x, y, 0, flip < 0)
    canvas.rect("Metal1", x - 0.925, y - 1.26, x - 0.645, y + 1.26)
    canvas.rect("Metal1", x - 0.7, y - 0.3, x - 0.3, y + 0.3)
    tap = canvas.place("ptap1", {}, x - 0.39, y - 6.0 if flip > 0 else y + 5.2)
    spot = pin_boxes(tap)[0].center()
    vbar("Metal1", x, y - flip * 1.14, spot.y, 0.3)
    canvas.rect("Metal1", min(x, spot.x) - 0.15, spot.y - 0.25, max(x, spot.x) + 0.15, spot.y + 0.25)


def switch(column, x, y, kind, flip):
    """One Nx = 1 switch with its emitter resistor; row B (flip = -1) is mirrored in y."""
    collector, base, _ = SWITCH[kind]
    canvas.place("npn13G2", {"Nx": 1}, x, y, 0, flip < 0)

    # collector along its whole strip, then Metal2 out to its TopMetal1 bus;
    # the Metal2 starts clear of the emitter strip
    bus = OUT_Y[collector][0 if flip > 0 else 1]
    canvas.rect("Metal1", x - 0.925, y + flip * 1.02, x + 0.925, y + flip * 2.6)
    stack("Metal1", "Metal2", x - 0.925, y + flip * 1.5, x + 0.925, y + flip * 2.6)
    canvas.rect("Metal2", x - 0.925, y + flip * 1.46, x + 0.925, bus + flip * 0.82)
    stack("Metal2", "TopMetal1", x - 0.925, bus - 0.82, x + 0.925, bus + 0.82)

    # base into its lane. The lop array meets the contact along its edge and
    # the lon array through Metal1 from its end, so that no Via1 cut lands on
    # the contact itself. The tb drop passes row B through the lon lane of the
    # column left of it, so the lon base there stacks in the lop lane instead,
    # which is free in row B of that column.
    side = base
    if flip < 0 and x + LANE["lon"][0] < DROP["tb"][1] and DROP["tb"][0] < x + LANE["lon"][1]:
        side = "lop"
    x1, x2 = (x + offset for offset in BASE_STACK_X[side])
    y1, y2 = (y + flip * offset for offset in BASE_STACK_Y[side])
    canvas.rect("Metal1", x1, y1, x2, y2)
    stack("Metal1", "Metal5", x1, y1, x2, y2)
    lane = [x + offset for offset in LANE[side]]
    stack("Metal5", "TopMetal1", lane[0], y1, lane[1], y2)
    if side == "lon":
        canvas.rect("Metal1", x + 0.975, y - flip * 1.02, x1, y - flip * 2.5)
    legs.append((base, column, lane[0], lane[1], y1, y2))

    # emitter to the near head of its resistor, which lies beside the device;
    # the Metal2 keeps to the right of the lop lane
    resistor = canvas.place("rppd", QUAD_RESISTOR, x + 1.75, y - flip * 5.6, 0, flip < 0)
    low, high = pin_boxes(resistor)
    near = high if flip > 0 else low
    canvas.rect("Metal2", x + 0.35, y - flip * 0.785, x + 0.925, near.center().y)
    canvas.rect("Metal2", x + 0.35, near.center().y - flip * 0.15, x + 3.63, y - flip * 3.6)
    stack("Metal1", "Metal2", near.left, near.bottom, near.right, near.top)


for row, y, flip in ((ROW_A, 0.0, 1), (ROW_B, ROW_B_Y, -1)):
    dummy(slot_x[0], y, flip)
    dummy(slot_x[-1], y, flip)
    for index, kind in enumerate(row, start=1):
        switch(index, slot_x[index], y, kind, flip)

# EMITTER RESISTOR RETURNS
# Each far head drops on a 1 um Metal1 strap to its own bus; every second
# strap crosses the other bus, and ta and tb carry the RF in antiphase, so
# the straps are no wider than one switch's current needs.
FAR_HEAD = {1: -5.73, -1: ROW_B_Y + 5.73}
for index, kind in enumerate(ROW_A, start=1):
    x = slot_x[index]
    bus = BUS_Y[SWITCH[kind][2]]
    for head in FAR_HEAD.values():
        canvas.rect("Metal1", x + 2.2, head, x + 3.2, bus)
    stack("Metal1", "Metal2", x + 2.2, bus - 0.65, x + 3.2, bus + 0.65)

# QUAD BUSES
# The two switches of a column draw their pair's current whatever the LO
# state, so ta and tb carry three columns' current either side of their drop.
for name in ("ta", "tb"):
    canvas.rect("Metal2", slot_x[1] + 2.2, BUS_Y[name] - 0.65, slot_x[-2] + 3.2, BUS_Y[name] + 0.65)

# LO LINES
# Each LO net has four TopMetal2 lines, one for every three columns, and each
# line leaves the pin in a band of its own, left and right in turn, so that
# the lines stay separate pieces up to the pin. lop takes the bands above the
# bus band and lon their mirror images below. The outer left line ends at
# column 1 and drops there to a strap of its own, 1 um under the net's lowest
# band, that runs on to the termination resistor. The bands are dealt to the
# groups so that lop and lon lanes run side by side as little as they can.
LO_BANDS = [(2.0, -1.25), (-1.25, -4.5), (-4.5, -7.75), (-7.75, -11.0)]   # lop, top to bottom, under the outp drop
GROUP_BAND = [1, 3, 0, 2]       # columns 1-3, 4-6, 7-9, 10-12; the least run of lop beside lon
LO_PIN_X = (middle_x - 2.0, middle_x + 2.0)


def lo_band(name, index):
    top, bottom = LO_BANDS[index]
    return (top, bottom) if name == "lop" else (ROW_B_Y - bottom, ROW_B_Y - top)


LO_TERM_Y = {name: lo_band(name, 3)[1] - 1.0 for name in ("lop", "lon")}     # xr13 and xr14 straps
LO_TERM_X = (-13.5, -11.5)
reach = {}
for name, column, x1, x2, y1, y2 in legs:
    group = (column - 1) // 3
    top, bottom = lo_band(name, GROUP_BAND[group])
    canvas.rect("TopMetal1", x1, min(y1, y2, bottom), x2, max(y1, y2, top))
    stack("TopMetal1", "TopMetal2", x1, bottom, x2, top)
    reach.setdefault((name, group), []).extend([x1, x2])
for (name, group), xs in reach.items():
    top, bottom = lo_band(name, GROUP_BAND[group])
    if group < 2:
        canvas.rect("TopMetal2", min(xs), bottom, LO_PIN_X[0], top)
        if group == 0:
            y = LO_TERM_Y[name]
            canvas.rect("TopMetal2", LO_TERM_X[0], y - 1.0, min(xs) + 2.0, y + 1.0)
            canvas.rect("TopMetal2", min(xs), min(y - 1.0, bottom), min(xs) + 2.0, max(y + 1.0, top))
    else:
        canvas.rect("TopMetal2", LO_PIN_X[1], bottom, max(xs), top)
for name in ("lop", "lon"):
    edges = [y for index in range(4) for y in lo_band(name, index)]
    pin(name, LO_PIN_X[0], min(edges), LO_PIN_X[1], max(edges))

# OUTPUT BUSES
# TopMetal1 above row A and below row B, joined at one end each (outp right,
# outn left), so each output is a tree.
JOIN = {"outp": last_x + 4.0, "outn": first_x - 4.0}
for name in ("outp", "outn"):
    for row, bus in zip((ROW_A, ROW_B), OUT_Y[name]):
        xs = [slot_x[index] for index, kind in enumerate(row, start=1) if SWITCH[kind][0] == name]
        canvas.rect("TopMetal1", min(xs + [JOIN[name]]) - 1.05, bus - 1.05, max(xs + [JOIN[name]]) + 1.05, bus + 1.05)
    canvas.rect("TopMetal1", JOIN[name] - 1.05, OUT_Y[name][1] - 1.05, JOIN[name] + 1.05, OUT_Y[name][0] + 1.05)

# The TopVia2 under each pin sits on the inner corner of its tree, over the
# row A bus and the join alike, because the route generator counts the piece
# that holds the pin in full for every device on the net.
stack("TopMetal1", "TopMetal2", JOIN["outp"] - 2.0, OUT_Y["outp"][0] - 0.95, JOIN["outp"] - 0.1, OUT_Y["outp"][0] + 0.95)
pin("outp", JOIN["outp"] - 2.05, OUT_Y["outp"][0] - 1.0, JOIN["outp"] - 0.05, OUT_Y["outp"][0] + 1.0)
stack("TopMetal1", "TopMetal2", JOIN["outn"] - 0.95, OUT_Y["outn"][0] - 2.0, JOIN["outn"] + 0.95, OUT_Y["outn"][0] - 0.1)
pin("outn", JOIN["outn"] - 1.0, OUT_Y["outn"][0] - 2.05, JOIN["outn"] + 1.0, OUT_Y["outn"][0] - 0.05)

# LOADS
# ABBA with a dummy at each end: xr7a, xr8a, xr8b, xr7b. The halves of
# one load join under the row (m7, m8). Each head takes two Via1 rows across
# its whole width, and Metal2 carries the current on to the stack.
# The pitch leaves 1.64 um between the TopMetal1 landings of neighbouring
# stacks, which overhang the heads by 0.15 um.
LOAD = {"w": "5.2u", "l": "38.5u", "b": 0}
LOAD_W = 5.2
LOAD_PITCH = 7.2
LOAD_Y = 17.5
load_x = [middle_x + LOAD_PITCH * (k - 2.5) - LOAD_W / 2 for k in range(6)]
roles = ["dummy", "7a", "8a", "8b", "7b", "dummy"]
for ox, role in zip(load_x, roles):
    resistor = canvas.place("rsil", LOAD, ox, LOAD_Y)
    low, high = pin_boxes(resistor)
    left, right = low.left, low.right
    for y1, y2 in ((high.bottom, high.top + 0.45), (low.bottom - 0.45, low.top)):
        canvas.rect("Metal1", left, y1, right, y2)
        stack("Metal1", "Metal2", left, y1, right, y2)
    if role in ("dummy", "7a", "8a"):
        canvas.rect("Metal2", left, high.bottom, right, high.top + 3.9)
        stack("Metal2", "TopMetal2", left, high.bottom, right, high.top + 3.9)
        canvas.rect("TopMetal2", left, high.bottom, right, VCC_Y[0] + 0.5)
    if role == "dummy":
        # both ends on vcc, so LVS drops it
        canvas.rect("Metal2", left, low.bottom - 0.45, right, high.top)
        continue
    if role in ("8b", "7b"):
        canvas.rect("Metal2", left, high.bottom, right, high.top + 3.9)
        stack("Metal2", "TopMetal1", left, high.bottom, right, high.top + 3.9)
    # the outputs come down over the body on 2.1 um of TopMetal1, not the
    # head's width, to keep their capacitance down
    centre = ox + LOAD_W / 2
    if role == "8b":
        canvas.rect("TopMetal1", centre - 1.05, OUT_Y["outn"][0], centre + 1.05, high.top + 3.9)
    if role == "7b":
        # outp hops over the outn bus on TopMetal2
        hop = OUT_Y["outn"][0] + 4.7
        canvas.rect("TopMetal1", centre - 1.05, hop - 1.95, centre + 1.05, high.top + 3.9)
        canvas.rect("TopMetal1", centre - 1.95, hop - 1.95, centre + 1.95, hop + 1.95)
        stack("TopMetal1", "TopMetal2", centre - 1.95, hop - 1.95, centre + 1.95, hop + 1.95)
        canvas.rect("TopMetal2", centre - 1.95, OUT_Y["outp"][0] - 1.95, centre + 1.95, hop + 1.95)
        stack("TopMetal1", "TopMetal2", centre - 1.95, OUT_Y["outp"][0] - 1.05, centre + 1.95, OUT_Y["outp"][0] + 1.05)

# m8 joins the two middle halves on a Metal2 plate under their heads, and m7
# the outer two on a bar below it.
M8_LOW, M7 = LOAD_Y - 3.0, (LOAD_Y - 6.0, LOAD_Y - 3.3)
canvas.rect("Metal2", load_x[2] + 0.02, M8_LOW, load_x[3] + LOAD_W - 0.02, LOAD_Y - 0.1)
canvas.rect("Metal2", load_x[1] + 0.02, M7[0], load_x[4] + LOAD_W - 0.02, M7[1])
for k in (1, 4):
    canvas.rect("Metal2", load_x[k] + 0.02, M7[0], load_x[k] + LOAD_W - 0.02, LOAD_Y - 0.1)

# LO REJECTION CAPACITORS
# Top plates on vcc through TopVia2 under the strap; the bottom plates come
# out below on a Metal5 tab and drop straight onto their output bus, outn on
# TopMetal1 and outp on TopMetal2 over the outn bus. Both sit low beside the
# load row, so that xc7 passes under the decoupling capacitor.
# The TopMetal1 landing of a tab stack overhangs its box by 0.27 um, and
# TAB_Y keeps it the 1.64 um TopMetal1 space off the outn bus.
CAP_Y = 17.5
TAB_Y = (12.9, 15.3)
for left, name in ((load_x[0] - 11.0, "outn"), (load_x[5] + LOAD_W + 2.5, "outp")):
    top, bottom = capacitor(left, CAP_Y, 8.2)
    canvas.rect("TopMetal2", left, CAP_Y + 1.0, left + 8.2, VCC_Y[1])
    stack("TopMetal1", "TopMetal2", left + 0.6, CAP_Y + 1.0, left + 7.6, CAP_Y + 7.2)
    tab = left + 4.1
    canvas.rect("Metal5", tab - 1.3, TAB_Y[0], tab + 1.3, bottom.bottom + 0.5)
    if name == "outn":
        stack("Metal5", "TopMetal1", tab - 1.3, TAB_Y[0], tab + 1.3, TAB_Y[1])
        canvas.rect("TopMetal1", tab - 1.3, OUT_Y["outn"][0], tab + 1.3, TAB_Y[1])
    else:
        stack("Metal5", "TopMetal2", tab - 1.3, TAB_Y[0], tab + 1.3, TAB_Y[1])
        canvas.rect("TopMetal2", tab - 1.3, OUT_Y["outp"][0] - 0.95, tab + 1.3, TAB_Y[1])
        stack("TopMetal1", "TopMetal2", tab - 1.3, OUT_Y["outp"][0] - 0.95, tab + 1.3, OUT_Y["outp"][0] + 0.95)

# SUPPLY
canvas.rect("TopMetal2", load_x[0] - 11.0, VCC_Y[0], 120.0, VCC_Y[1])
pin("vcc", middle_x - 2.0, VCC_Y[0], middle_x + 2.0, VCC_Y[1])
DECAP = (82.0, 27.8)
top, bottom = capacitor(DECAP[0], DECAP[1], 36.5)
canvas.rect("TopMetal2", DECAP[0] + 1.0, DECAP[1] + 28.0, DECAP[0] + 35.5, VCC_Y[1])
stack("TopMetal1", "TopMetal2", DECAP[0] + 1.0, DECAP[1] + 29.0, DECAP[0] + 35.5, DECAP[1] + 35.5)

# GROUND
# A TopMetal2 strap along the bottom, and a spine up the right side to the
# decoupling capacitor.
SPINE = (121.0, 125.0)
canvas.rect("TopMetal2", -34.0, GND_Y[0], SPINE[1] + 4.0, GND_Y[1])
pin("gnd", middle_x - 2.0, GND_Y[0], middle_x + 2.0, GND_Y[1])
canvas.rect("TopMetal2", SPINE[0], GND_Y[0], SPINE[1], DECAP[1] + 8.0)
canvas.rect("Metal5", bottom.right - 0.5, DECAP[1] + 2.0, SPINE[1], DECAP[1] + 8.0)
stack("Metal5", "TopMetal2", SPINE[0], DECAP[1] + 2.0, SPINE[1], DECAP[1] + 8.0)
for x in (20.0, 90.0):
    tap = canvas.place("ptap1", {}, x, GND_Y[0] + 1.0)
    spot = pin_boxes(tap)[0].center()
    canvas.rect("Metal1", spot.x - 1.0, GND_Y[0] + 0.2, spot.x + 1.0, GND_Y[1] - 0.2)
    stack("Metal1", "TopMetal2", spot.x - 1.0, GND_Y[0] + 0.2, spot.x + 1.0, GND_Y[1] - 0.2)


# LOWER PAIR
# ABBA: xq1a, xq2a, xq2b, xq1b, each Nx = 2 over its own 44 ohm rsil.
# The collectors rise on Metal2 to the ta and tb bars, which the bus drops
# from the quad meet; each emitter strip runs down as a Metal2 plate onto its
# rsil, whose far head goes up a via array to the ground strap.
TA_BAR, TB_BAR = (-38.7, -37.4), (-41.0, -39.7)
centres = [middle_x + LOWER_PITCH * (k - 1.5) for k in range(4)]
sides = ("1", "2", "2", "1")
canvas.rect("Metal2", centres[0] - 1.85, TA_BAR[0], centres[3] + 1.85, TA_BAR[1])
canvas.rect("Metal2", centres[1] - 1.85, TB_BAR[0], centres[2] + 1.85, TB_BAR[1])
for name, bar in (("ta", TA_BAR), ("tb", TB_BAR)):
    x1, x2 = DROP[name]
    canvas.rect("Metal3", x1, bar[0], x2, BUS_Y[name] + 0.65)
    stack("Metal2", "Metal3", x1, BUS_Y[name] - 0.65, x2, BUS_Y[name] + 0.65)
    stack("Metal2", "Metal3", x1, bar[0], x2, bar[1])

DEGENERATION = {"w": "2.8u", "l": "16.46u", "b": 0}
for centre, side in zip(centres, sides):
    canvas.place("npn13G2", {"Nx": 2}, centre - 0.925, LOWER_Y)
    strip = (centre - 1.85, centre + 1.85)
    collector = LOWER_Y + 1.02
    canvas.rect("Metal1", strip[0], collector, strip[1], collector + 1.6)
    stack("Metal1", "Metal2", strip[0], collector + 0.48, strip[1], collector + 1.6)
    bar = TA_BAR if side == "1" else TB_BAR
    canvas.rect("Metal2", strip[0], collector + 0.44, strip[1], bar[1])

    # the far head lies inside the ground strap, and its stack fills the strap
    resistor = canvas.place("rsil", DEGENERATION, centre - 1.4, LOWER_Y - 21.0)
    far, near = pin_boxes(resistor)
    canvas.rect("Metal1", near.left, near.bottom, near.right, near.top + 0.45)
    stack("Metal1", "Metal2", near.left, near.bottom, near.right, near.top + 0.45)
    canvas.rect("Metal2", strip[0], near.bottom, strip[1], LOWER_Y + 0.77)
    canvas.rect("Metal1", far.left, far.bottom - 0.45, far.right, far.top)
    stack("Metal1", "Metal2", far.left, far.bottom - 0.45, far.right, far.top)
    canvas.rect("Metal2", centre - 1.95, GND_Y[0], centre + 1.95, GND_Y[1])
    stack("Metal2", "TopMetal2", centre - 1.95, GND_Y[0], centre + 1.95, GND_Y[1])

# RF BALUN NETWORK
# rfp and rfn pins sit one above the other between xq2a and xq2b. Each of
# their devices (the two bases, xr11 or xr12, and xc12) hangs on a TopMetal2
# row of its own that leaves the pin left or right in a band of its own, so
# that no row is shared by two devices up to the pin.
RF_PIN_X = (middle_x - 2.0, middle_x + 2.0)
RF_ROW = {"q1b": (-39.1, -41.6), "q1a": (-41.6, -44.1), "xr11": (-44.1, -46.6), "xc12p": (-46.6, -48.6),
          "q2a": (-50.6, -53.1), "q2b": (-53.1, -55.6), "xc12n": (-55.6, -57.6), "xr12": (-57.6, -60.1)}

# Each TopVia2 array reaches into a band that is free on its side of the pin,
# except xq1b's, which has the xr11 row below it and the outn bus above
RF_VIA = {"q1b": (-39.1, -41.6), "q1a": (-40.2, -44.1), "xr11": (-44.1, -48.0),
          "q2a": (-50.6, -54.5), "q2b": (-51.7, -55.6), "xr12": (-56.2, -60.1)}

# Each base leaves the end of its contact on Metal1 into a Metal1 to Metal5
# array in the gap beside its device, the xq1 arrays above the xq2 ones in the
# same gaps. An xq1 array rises on TopVia1 and TopVia2 within its row. An xq2
# array rises on TopVia1 just below the xq1 array's TopMetal1, and TopMetal1
# carries it down to its row.
GAP = (centres[0] + 2.1, centres[1] - 2.1)      # between xq1a and xq2a
BASE = {
    "q1a": (centres[0], 1, (GAP[0], -41.25, GAP[0] + 3.9, -44.82)),
    "q2a": (centres[1], -1, (GAP[1] - 3.9, -45.5, GAP[1], -49.0)),
    "q2b": (centres[2], 1, (2 * middle_x - GAP[1], -45.5, 2 * middle_x - GAP[1] + 3.9, -49.0)),
    "q1b": (centres[3], -1, (2 * middle_x - GAP[0] - 3.9, -38.92, 2 * middle_x - GAP[0], -44.82)),
}
for name, (centre, toward, (x1, y1, x2, y2)) in BASE.items():
    end = centre + toward * 1.9
    top, bottom = RF_ROW[name]
    canvas.rect("Metal1", x1, y1, x2, y2)
    stack("Metal1", "Metal5", x1, y1, x2, y2)
    via_top, via_bottom = RF_VIA[name]
    if name.startswith("q1"):
        canvas.rect("Metal1", end, LOWER_Y - 1.26, end + toward * 1.1, y2)
        gap = GAP if x1 < middle_x else (2 * middle_x - GAP[1], 2 * middle_x - GAP[0])
        canvas.rect("Metal5", gap[0], via_top, gap[1], via_bottom)
        stack("Metal5", "TopMetal2", gap[0], via_top, gap[1], via_bottom)
    else:
        canvas.rect("Metal1", end, y1, end + toward * 1.96, LOWER_Y - 1.02)
        stack("Metal5", "TopMetal1", x1, y1 - 0.8, x2, y2)
        canvas.rect("TopMetal1", x1, via_bottom, x2, y1 - 0.6)
        stack("TopMetal1", "TopMetal2", x1, via_top, x2, via_bottom)
        canvas.rect("TopMetal2", x1, via_bottom, x2, via_top)
    row_x = (x1, RF_PIN_X[0]) if x1 < middle_x else (RF_PIN_X[1], x2)
    canvas.rect("TopMetal2", row_x[0], bottom, row_x[1], top)

# xc12 sits under the pins and has a row of each pin to itself, with no arm:
# the rfp TopVia2 lands on its top plate, and rfn takes the bottom plate down
# a Metal5 tab
top, bottom = capacitor(RF_PIN_X[0] + 0.1, -49.9, 2.4)
stack("TopMetal1", "TopMetal2", top.left, RF_ROW["xc12p"][1], top.right, RF_ROW["xc12p"][0])
canvas.rect("Metal5", RF_PIN_X[0], RF_ROW["xc12n"][1], RF_PIN_X[1], bottom.bottom + 0.5)
stack("Metal5", "TopMetal2", RF_PIN_X[0], RF_ROW["xc12n"][1], RF_PIN_X[1], RF_ROW["xc12n"][0])
pin("rfp", RF_PIN_X[0], RF_ROW["xc12p"][1], RF_PIN_X[1], RF_ROW["q1b"][0])
pin("rfn", RF_PIN_X[0], RF_ROW["xr12"][1], RF_PIN_X[1], RF_ROW["q2a"][0])

# xr11 and xr12 lie on their sides right of xq1b, rfp and rfn heads on the
# left, and their rfct heads meet in one array with xr9's
TERMINATION = {"w": "0.5u", "l": "14.6u", "b": 0}
TERM_X = centres[3] + 7.8
RFCT_BOX = (TERM_X + 15.5, RF_ROW["xr12"][1], TERM_X + 19.5, RF_ROW["xr11"][0])
for name in ("xr11", "xr12"):
    top, bottom = RF_ROW[name]
    resistor = canvas.place("rsil", TERMINATION, TERM_X, (top + bottom) / 2 + 0.25, 270)
    near, far = sorted(canvas.pins(resistor)["Metal1"], key=lambda box: box.left)
    x1 = TERM_X - 4.8
    via_top, via_bottom = RF_VIA[name]
    canvas.rect("Metal1", x1, via_bottom, TERM_X - 0.9, via_top)
    canvas.rect("Metal1", TERM_X - 0.9, near.bottom, near.right, near.top)
    stack("Metal1", "TopMetal2", x1, via_bottom, TERM_X - 0.9, via_top)
    canvas.rect("TopMetal2", x1, via_bottom, TERM_X - 0.9, via_top)
    canvas.rect("TopMetal2", RF_PIN_X[1], bottom, TERM_X - 0.9, top)
    canvas.rect("Metal1", far.left, far.bottom, RFCT_BOX[0], far.top)

canvas.rect("Metal1", *RFCT_BOX)
stack("Metal1", "TopMetal2", *RFCT_BOX)
resistor = canvas.place("rppd", {"w": "4u", "l": "1.3u", "b": 0}, RFCT_BOX[0], RFCT_BOX[3] + 1.3)
rfct, vbm = pin_boxes(resistor)
canvas.rect("Metal1", RFCT_BOX[0], RFCT_BOX[3], RFCT_BOX[2], rfct.top)
canvas.rect("Metal1", RFCT_BOX[0], vbm.bottom, RFCT_BOX[2], -37.0)
stack("Metal1", "TopMetal2", RFCT_BOX[0], -39.5, RFCT_BOX[2], -37.0)
pin("vbm", RFCT_BOX[0], -39.5, RFCT_BOX[2], -37.0)

top, bottom = capacitor(RFCT_BOX[2] + 1.7, GND_Y[1] - 2.3, 26.0)
stack("TopMetal1", "TopMetal2", top.left, RFCT_BOX[1], top.left + 4.0, RFCT_BOX[3])
pin("rfct", RFCT_BOX[0], RFCT_BOX[1], top.left + 4.0, RFCT_BOX[3])
canvas.rect("Metal5", bottom.right - 0.5, GND_Y[0], SPINE[1] + 4.0, GND_Y[1])
stack("Metal5", "TopMetal2", bottom.right + 1.5, GND_Y[0], SPINE[1] + 4.0, GND_Y[1])

top, bottom = capacitor(SPINE[0] - 9.0, -30.0, 2.4)
stack("TopMetal1", "TopMetal2", top.left, top.bottom, top.right, top.top)
pin("rf", top.left, top.bottom, top.right, top.top)
canvas.rect("Metal5", bottom.left, bottom.bottom, SPINE[1], bottom.top)
stack("Metal5", "TopMetal2", SPINE[0], bottom.bottom - 0.5, SPINE[1], bottom.top + 0.5)


# LO NETWORK
# xr13 and xr14 lie on their sides at the left ends of their straps, so that
# each head has room for its own stack; their loct heads, xr10 and the loct
# capacitor's top plate hang off a TopMetal1 spine.
LOCT_X = (-19.55, -17.45)
for name in ("lop", "lon"):
    y = LO_TERM_Y[name]
    resistor = canvas.place("rppd", {"w": "4u", "l": "2.6u", "b": 0}, -14.4, y - 2.0, 90)
    loct, bus = sorted(canvas.pins(resistor)["Metal1"], key=lambda box: box.left)
    canvas.rect("Metal1", bus.left, y - 1.0, LO_TERM_X[1], y + 1.0)
    stack("Metal1", "TopMetal2", LO_TERM_X[0], y - 1.0, LO_TERM_X[1], y + 1.0)
    canvas.rect("Metal1", LOCT_X[0] + 0.05, y - 1.0, loct.right, y + 1.0)
    stack("Metal1", "TopMetal1", LOCT_X[0] + 0.05, y - 1.0, LOCT_X[1] - 0.05, y + 1.0)

resistor = canvas.place("rppd", {"w": "4u", "l": "1.3u", "b": 0}, -21.0, -27.0, 90)
vblo, loct = sorted(canvas.pins(resistor)["Metal1"], key=lambda box: box.left)
canvas.rect("Metal1", loct.left, -27.0, LOCT_X[1] - 0.05, -25.0)
stack("Metal1", "TopMetal1", LOCT_X[0] + 0.05, -27.0, LOCT_X[1] - 0.05, -25.0)
canvas.rect("Metal1", -26.0, -27.0, vblo.right, -25.0)
stack("Metal1", "TopMetal2", -26.0, -27.0, -24.0, -25.0)
pin("vblo", -26.0, -27.0, -24.0, -25.0)

top, bottom = capacitor(-34.0, GND_Y[1] + 7.5, 26.0)
canvas.rect("TopMetal1", LOCT_X[0], top.top - 1.0, LOCT_X[1], LO_TERM_Y["lop"] + 1.05)
stack("TopMetal1", "TopMetal2", LOCT_X[0] + 0.1, -14.5, LOCT_X[1] - 0.1, -12.5)
pin("loct", LOCT_X[0] + 0.05, -14.5, LOCT_X[1] - 0.05, -12.5)
canvas.rect("Metal5", bottom.left, GND_Y[0], bottom.left + 4.0, bottom.bottom + 0.5)
stack("Metal5", "TopMetal2", bottom.left, GND_Y[0], bottom.left + 4.0, GND_Y[1])

top, bottom = capacitor(-4.0, GND_Y[1] + 3.0, 3.7)
stack("TopMetal1", "TopMetal2", top.left, top.bottom, top.right, top.top)
pin("lo", top.left, top.bottom, top.right, top.top)
canvas.rect("Metal5", bottom.left, GND_Y[0], bottom.right, bottom.bottom + 0.5)
stack("Metal5", "TopMetal2", bottom.left, GND_Y[0], bottom.right, GND_Y[1])

canvas.write(output)  # noqa: F821

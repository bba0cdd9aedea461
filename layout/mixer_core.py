import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from draw import Canvas  # noqa: E402

canvas = Canvas("mixer_core")

# GRID
PITCH = 8.0            # quad slot pitch
LOWER_Y = -50.0        # lower pair row


def stack(bottom, top, x, y, columns=2, rows=2):
    canvas.via(bottom, top, x, y, columns, rows)


def hbar(metal, x1, x2, y, width):
    canvas.hwire(metal, min(x1, x2) - width / 2, max(x1, x2) + width / 2, y, width)


def vbar(metal, x, y1, y2, width):
    canvas.vwire(metal, x, min(y1, y2) - width / 2, max(y1, y2) + width / 2, width)


def port(metal, name, x, y, half=2.0):
    canvas.port(metal, name, x - half, y - half, x + half, y + half)


def top_pin(name, x, y, from_metal="Metal3"):
    """A TopMetal2 pin over a stack from the net's routing metal."""
    stack(from_metal, "TopMetal2", x, y)
    port("TopMetal2", name, x, y)


def pin_boxes(instance, metal):
    return sorted(canvas.pins(instance)[metal], key=lambda box: box.center().y)


# CAPACITORS
# The top plate (TopMetal1) is the first terminal. Each terminal leaves the
# plate through a tab and ends in a stack down to Metal3, 2.2 um outside the
# bottom plate so that the stack's Metal5 pad clears it.

def capacitor(x, y, side):
    """A square cap_cmim of SIDE um with its MIM's lower left at (x, y); returns its box."""
    canvas.place("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x, y)
    return (x, y, x + side, y + side)


def plate_terminal(box, plate, edge, along, tab=1.8):
    """Tab from PLATE ('top' or 'bottom') out of EDGE ('n', 's', 'e', 'w') at ALONG; returns the Metal3 point."""
    x1, y1, x2, y2 = box
    reach = 2.2 + 0.6
    if edge == "n":
        px, py, tx1, ty1, tx2, ty2 = along, y2 + reach, along - tab / 2, y2 - 1.0, along + tab / 2, y2 + reach + 0.8
    elif edge == "s":
        px, py, tx1, ty1, tx2, ty2 = along, y1 - reach, along - tab / 2, y1 - reach - 0.8, along + tab / 2, y1 + 1.0
    elif edge == "e":
        px, py, tx1, ty1, tx2, ty2 = x2 + reach, along, x2 - 1.0, along - tab / 2, x2 + reach + 0.8, along + tab / 2
    else:
        px, py, tx1, ty1, tx2, ty2 = x1 - reach, along, x1 - reach - 0.8, along - tab / 2, x1 + 1.0, along + tab / 2
    if plate == "top":
        canvas.rect("TopMetal1", tx1, ty1, tx2, ty2)
        stack("Metal3", "TopMetal1", px, py)
    else:
        canvas.rect("Metal5", tx1, ty1, tx2, ty2)
        stack("Metal3", "Metal5", px, py)
    return px, py


# QUAD
# Two rows of twelve switches face each other across the buses they share
# (ta, tb, lop, lon), so that these high-frequency nodes stay short. Each row
# ends in a dummy, and the layout is common centroid in x and y.
# Every column holds one pair's two switches (q3 over q4, or q5 over q6), so
# that the two rows' resistors in a column return to the same node.
ROW_A = ["3", "5", "6", "4", "4", "6", "5", "3", "3", "5", "6", "4"]
ROW_B = ["4", "6", "5", "3", "3", "5", "6", "4", "4", "6", "5", "3"]
SWITCH = {"3": ("outp", "lop", "ta"), "4": ("outn", "lon", "ta"),
          "5": ("outp", "lon", "tb"), "6": ("outn", "lop", "tb")}
ROW_B_Y = -26.0
BUS_Y = {"outp": 8.0, "outn": 10.5, "ta": -9.0, "lop": -11.5, "lon": -14.5, "tb": -17.0}
OUT_B_Y = {"outp": ROW_B_Y - 8.0, "outn": ROW_B_Y - 10.5}

slot_x = [PITCH * index for index in range(len(ROW_A) + 2)]
first_x, last_x = slot_x[0], slot_x[-1]
middle_x = (first_x + last_x) / 2


def dummy(x, y, flip):
    """c, b and e tied to the substrate by a tap of its own, so that LVS drops the device."""
    canvas.place("npn13G2", {"Nx": 1}, x, y, 0, flip < 0)
    canvas.rect("Metal1", x - 0.925, y - 1.26, x - 0.645, y + 1.26)
    canvas.rect("Metal1", x - 0.7, y - 0.3, x - 0.3, y + 0.3)
    tap = canvas.place("ptap1", {}, x - 0.39, y - 6.0 if flip > 0 else y + 5.2)
    spot = pin_boxes(tap, "Metal1")[0].center()
    vbar("Metal1", x, y - flip * 1.14, spot.y, 0.3)
    canvas.rect("Metal1", min(x, spot.x) - 0.15, spot.y - 0.25, max(x, spot.x) + 0.15, spot.y + 0.25)


def switch(x, y, kind, flip):
    """One Nx = 1 switch with its emitter resistor; row B (flip = -1) is mirrored in y."""
    collector, base, common = SWITCH[kind]
    canvas.place("npn13G2", {"Nx": 1}, x, y, 0, flip < 0)

    # collector out, away from the shared buses
    out_y = BUS_Y[collector] if flip > 0 else OUT_B_Y[collector]
    vbar("Metal1", x, y + flip * 1.13, y + flip * 5.0, 0.3)
    stack("Metal1", "Metal3", x, y + flip * 5.0, 1, 2)
    vbar("Metal3", x, y + flip * 5.0, out_y, 0.4)
    stack("Metal3", "Metal4", x, out_y)

    # base to its LO bus; row B's riser is set aside from row A's
    riser = x if flip > 0 else x - 0.85
    vbar("Metal1", riser, y - flip * 1.14, y - flip * 5.0, 0.3)
    stack("Metal1", "Metal3", riser, y - flip * 5.0, 1, 2)
    vbar("Metal3", riser, y - flip * 5.0, BUS_Y[base], 0.4)
    stack("Metal3", "Metal4", riser, BUS_Y[base])

    # emitter to its resistor, which returns to the common node
    track = x + 2.5
    hbar("Metal2", x, track, y, 0.6)
    stack("Metal2", "Metal3", track, y)
    resistor = canvas.place("rppd", {"w": "1.9u", "l": "0.55u", "b": 0}, x + 1.75, y - flip * 5.6, 0, flip < 0)
    low, high = pin_boxes(resistor, "Metal1")
    near, far = (high, low) if flip > 0 else (low, high)
    stack("Metal1", "Metal3", track, near.center().y, 2, 1)
    vbar("Metal3", track, y, near.center().y, 0.4)
    stub = x + 2.1 if flip > 0 else x + 2.9
    vbar("Metal1", stub, far.center().y, BUS_Y[common], 0.3)
    stack("Metal1", "Metal2", stub, BUS_Y[common], 1, 2)


for row, y, flip in ((ROW_A, 0.0, 1), (ROW_B, ROW_B_Y, -1)):
    dummy(slot_x[0], y, flip)
    dummy(slot_x[-1], y, flip)
    for index, kind in enumerate(row, start=1):
        switch(slot_x[index], y, kind, flip)

# QUAD BUSES
# The two rows' output buses join at the ends, outp on the right and outn on the left.
BUS_LEFT = {"lop": -17.0, "lon": -27.0}
for name in ("lop", "lon"):
    hbar("Metal4", BUS_LEFT[name], last_x, BUS_Y[name], 0.5)
for name in ("ta", "tb"):
    hbar("Metal2", slot_x[1], slot_x[-2] + 2.9, BUS_Y[name], 0.4)
for name, join in (("outp", last_x + 3.0), ("outn", first_x - 3.0)):
    hbar("Metal4", min(first_x, join), max(last_x, join), BUS_Y[name], 0.5)
    hbar("Metal4", min(first_x, join), max(last_x, join), OUT_B_Y[name], 0.5)
    vbar("Metal3", join, BUS_Y[name], OUT_B_Y[name], 0.4)
    stack("Metal3", "Metal4", join, BUS_Y[name])
    stack("Metal3", "Metal4", join, OUT_B_Y[name])

# GROUND SPINES
LEFT_SPINE, RIGHT_SPINE, GROUND_LOW = -64.0, 164.0, LOWER_Y - 28.0
vbar("Metal4", LEFT_SPINE, GROUND_LOW, 2.0, 1.0)
vbar("Metal4", RIGHT_SPINE, GROUND_LOW, 20.0, 1.0)
hbar("Metal2", LEFT_SPINE, RIGHT_SPINE, GROUND_LOW, 0.8)
for x, y in ((LEFT_SPINE, GROUND_LOW), (RIGHT_SPINE, GROUND_LOW)):
    stack("Metal2", "Metal4", x, y)
for x in (LEFT_SPINE + 6.0, 40.0, 82.0, RIGHT_SPINE - 6.0):
    tap = canvas.place("ptap1", {}, x - 0.39, GROUND_LOW - 3.5)
    spot = pin_boxes(tap, "Metal1")[0].center()
    stack("Metal1", "Metal2", spot.x, spot.y, 1, 2)
    vbar("Metal2", spot.x, spot.y, GROUND_LOW, 0.4)
canvas.label("Metal2", "gnd", 40.0, GROUND_LOW)
top_pin("gnd", RIGHT_SPINE, 12.0, "Metal4")

# LOADS
# ABBA with a dummy at each end: xr7a, xr8a, xr8b, xr7b. The halves of
# one load join under the row (m7, m8).
LOAD_Y, VCC_Y, M7_Y, M8_Y = 16.0, 40.5, 12.5, 13.8
load_x = [middle_x + 6.0 * (k - 2.5) - 1.5 for k in range(6)]
roles = ["dummy", "7a", "8a", "8b", "7b", "dummy"]
hbar("Metal2", 12.0, 102.0, VCC_Y, 0.8)
hbar("Metal2", load_x[1] + 1.5, load_x[4] + 1.5, M7_Y, 0.5)
hbar("Metal2", load_x[2] + 1.5, load_x[3] + 1.5, M8_Y, 0.5)
for ox, role in zip(load_x, roles):
    resistor = canvas.place("rsil", {"w": "3u", "l": "21.8u", "b": 0}, ox, LOAD_Y)
    low, high = pin_boxes(resistor, "Metal1")
    lo_y, hi_y = low.center().y, high.center().y
    if role == "dummy":
        # both ends on vcc, so LVS drops it
        vbar("Metal1", ox + 2.2, hi_y, VCC_Y, 0.3)
        stack("Metal1", "Metal2", ox + 2.2, VCC_Y, 1, 2)
        stack("Metal1", "Metal3", ox + 0.8, lo_y, 1, 1)
        vbar("Metal3", ox + 0.8, lo_y, VCC_Y, 0.4)
        stack("Metal2", "Metal3", ox + 0.8, VCC_Y)
        continue
    if role in ("7a", "8a"):
        vbar("Metal1", ox + 1.5, hi_y, VCC_Y, 0.3)
        stack("Metal1", "Metal2", ox + 1.5, VCC_Y, 1, 2)
    else:
        drop = ox + 1.0 if role == "8b" else ox + 1.5
        bus = "outn" if role == "8b" else "outp"
        stack("Metal1", "Metal3", drop, hi_y, 2, 1)
        vbar("Metal3", drop, hi_y, BUS_Y[bus], 0.4)
        stack("Metal3", "Metal4", drop, BUS_Y[bus])
    join = M7_Y if role.startswith("7") else M8_Y
    vbar("Metal1", ox + 1.5, lo_y, join, 0.3)
    stack("Metal1", "Metal2", ox + 1.5, join, 1, 2)

# LO REJECTION AND SUPPLY CAPACITORS
for left, bus in ((77.0, "outp"), (15.5, "outn")):
    box = capacitor(left, LOAD_Y, 8.2)
    along = left + 5.0
    px, py = plate_terminal(box, "top", "n", along)
    vbar("Metal3", px, py, VCC_Y, 0.4)
    stack("Metal2", "Metal3", px, VCC_Y)
    px, py = plate_terminal(box, "bottom", "s", along)
    vbar("Metal3", px, py, BUS_Y[bus], 0.4)
    stack("Metal3", "Metal4", px, BUS_Y[bus])

box = capacitor(104.0, LOAD_Y, 36.5)
px, py = plate_terminal(box, "top", "w", VCC_Y + 4.0)
vbar("Metal3", px, py, VCC_Y, 0.4)
stack("Metal2", "Metal3", px, VCC_Y)
px, py = plate_terminal(box, "bottom", "e", LOAD_Y + 4.0)
hbar("Metal3", px, RIGHT_SPINE, py, 0.4)
stack("Metal3", "Metal4", RIGHT_SPINE, py)
top_pin("vcc", 92.0, VCC_Y, "Metal2")
top_pin("outp", last_x - 1.0, BUS_Y["outp"], "Metal4")
top_pin("outn", first_x + 1.0, BUS_Y["outn"], "Metal4")

# LO NETWORK
LOCT_Y = -22.0
hbar("Metal2", -40.0, -7.0, LOCT_Y, 0.8)
for origin, bus in ((-9.0, "lop"), (-22.0, "lon")):
    resistor = canvas.place("rppd", {"w": "4u", "l": "1.6u", "b": 0}, origin, -18.0)
    low, high = pin_boxes(resistor, "Metal1")
    riser = origin + 2.0 if bus == "lop" else -20.1
    stack("Metal1", "Metal3", riser, high.center().y, 2, 1)
    vbar("Metal3", riser, high.center().y, BUS_Y[bus], 0.4)
    stack("Metal3", "Metal4", riser, BUS_Y[bus])
    vbar("Metal1", origin + 2.0, low.center().y, LOCT_Y, 0.3)
    stack("Metal1", "Metal2", origin + 2.0, LOCT_Y, 2, 1)


resistor = canvas.place("rppd", {"w": "4u", "l": "1.3u", "b": 0}, -15.0, -32.0)
low, high = pin_boxes(resistor, "Metal1")
vbar("Metal1", -13.0, high.center().y, LOCT_Y, 0.3)
stack("Metal1", "Metal2", -13.0, LOCT_Y, 2, 1)
stack("Metal1", "Metal3", -13.0, low.center().y, 2, 1)
vbar("Metal3", -13.0, low.center().y, -38.0, 0.4)
top_pin("vblo", -13.0, -38.0)

box = capacitor(-60.0, -50.0, 26.0)
px, py = plate_terminal(box, "top", "n", -40.0)
vbar("Metal2", px, LOCT_Y, py, 0.8)
stack("Metal2", "Metal3", px, py)
px, py = plate_terminal(box, "bottom", "s", -47.0)
hbar("Metal3", px, LEFT_SPINE, py, 0.4)
stack("Metal3", "Metal4", LEFT_SPINE, py)
top_pin("loct", -30.0, LOCT_Y, "Metal2")

box = capacitor(-58.0, 0.0, 3.7)
px, py = plate_terminal(box, "top", "n", -56.15)
top_pin("lo", px, py, "TopMetal1")
px, py = plate_terminal(box, "bottom", "w", 1.85)
hbar("Metal3", px, LEFT_SPINE, py, 0.4)
stack("Metal3", "Metal4", LEFT_SPINE, py)
top_pin("lop", -12.0, BUS_Y["lop"], "Metal4")
top_pin("lon", -24.0, BUS_Y["lon"], "Metal4")


# LOWER PAIR
# ABBA: xq1a, xq2a, xq2b, xq1b, each Nx = 2 over its own 44 ohm rsil.
TA_LOW, TB_LOW, RFP_Y, RFN_Y = LOWER_Y + 12.0, LOWER_Y + 7.0, LOWER_Y - 4.0, LOWER_Y - 7.0
# ta and tb come down far apart, so that they couple little
for x, bus, low in ((slot_x[5] + 4.5, "ta", TA_LOW), (slot_x[8] + 4.5, "tb", TB_LOW)):
    stack("Metal2", "Metal3", x, BUS_Y[bus])
    vbar("Metal3", x, BUS_Y[bus], low, 0.4)
    stack("Metal2", "Metal3", x, low)
lower_x = [middle_x + 12.0 * (k - 1.5) - 0.925 for k in range(4)]
hbar("Metal2", lower_x[0] + 0.925, lower_x[3] + 0.925, TA_LOW, 0.4)
hbar("Metal2", lower_x[1] + 0.925, slot_x[8] + 4.5, TB_LOW, 0.4)
hbar("Metal3", 26.0, 94.0, RFP_Y, 0.4)
hbar("Metal3", 18.0, 117.0, RFN_Y, 0.4)
for x0, side in zip(lower_x, ("1", "2", "2", "1")):
    device = canvas.place("npn13G2", {"Nx": 2}, x0, LOWER_Y)
    centre = x0 + 0.925
    base_box, collector_box = pin_boxes(device, "Metal1")
    collector_y, base_y = collector_box.center().y, base_box.center().y
    low = TA_LOW if side == "1" else TB_LOW
    vbar("Metal1", centre, collector_y, low, 0.3)
    stack("Metal1", "Metal2", centre, low, 1, 2)
    bus_y = RFP_Y if side == "1" else RFN_Y
    vbar("Metal1", x0 - 0.6, base_y, bus_y, 0.3)
    stack("Metal1", "Metal3", x0 - 0.6, bus_y, 1, 2)
    resistor = canvas.place("rsil", {"w": "2u", "l": "11.5u", "b": 0}, x0 - 0.075, LOWER_Y - 25.0)
    bottom, top = pin_boxes(resistor, "Metal1")
    vbar("Metal2", centre, LOWER_Y, top.center().y, 0.6)
    stack("Metal1", "Metal2", centre, top.center().y, 2, 1)
    vbar("Metal1", centre, bottom.center().y, GROUND_LOW, 0.3)
    stack("Metal1", "Metal2", centre, GROUND_LOW, 1, 2)
top_pin("rfp", 29.0, RFP_Y)
top_pin("rfn", 22.0, RFN_Y)

# RF BALUN NETWORK
RFCT_Y = LOWER_Y - 21.0
box = capacitor(92.0, LOWER_Y, 5.2)
px, py = plate_terminal(box, "top", "s", 93.5)
vbar("Metal3", px, py, RFP_Y, 0.4)
px, py = plate_terminal(box, "bottom", "s", 96.0)
vbar("Metal3", px, py, RFN_Y, 0.4)

hbar("Metal2", 79.0, 108.0, RFCT_Y, 0.8)
for origin, bus in ((78.0, "rfp"), (84.0, "rfn")):
    resistor = canvas.place("rsil", {"w": "0.5u", "l": "7.3u", "b": 0}, origin, LOWER_Y - 18.0)
    low, high = pin_boxes(resistor, "Metal1")
    x = high.center().x
    if bus == "rfp":
        stack("Metal1", "Metal4", x, high.center().y, 2, 1)
        vbar("Metal4", x, high.center().y, RFP_Y, 0.6)
        stack("Metal3", "Metal4", x, RFP_Y)
    else:
        stack("Metal1", "Metal3", x, high.center().y, 2, 1)
        vbar("Metal3", x, high.center().y, RFN_Y, 0.4)
    vbar("Metal1", x, low.center().y, RFCT_Y, 0.3)
    stack("Metal1", "Metal2", x, RFCT_Y, 2, 1)

resistor = canvas.place("rppd", {"w": "4u", "l": "1.3u", "b": 0}, 90.0, LOWER_Y - 18.0)
low, high = pin_boxes(resistor, "Metal1")
vbar("Metal1", 92.0, low.center().y, RFCT_Y, 0.3)
stack("Metal1", "Metal2", 92.0, RFCT_Y, 2, 1)
stack("Metal1", "Metal3", 92.0, high.center().y, 2, 1)
hbar("Metal3", 92.0, 102.0, high.center().y, 0.4)
vbar("Metal3", 102.0, high.center().y, LOWER_Y - 12.0, 0.4)
top_pin("vbm", 102.0, LOWER_Y - 12.0)
top_pin("rfct", 97.0, RFCT_Y, "Metal2")

box = capacitor(104.0, LOWER_Y - 50.0, 26.0)
px, py = plate_terminal(box, "top", "n", 108.0)
stack("Metal2", "Metal3", px, py)
px, py = plate_terminal(box, "bottom", "w", LOWER_Y - 40.0)
vbar("Metal3", px, py, GROUND_LOW, 0.4)
stack("Metal2", "Metal3", px, GROUND_LOW)

box = capacitor(137.0, LOWER_Y - 12.0, 2.4)
px, py = plate_terminal(box, "top", "n", 138.2)
top_pin("rf", px, py, "TopMetal1")
px, py = plate_terminal(box, "bottom", "s", 138.2)
vbar("Metal3", px, py, GROUND_LOW, 0.4)
stack("Metal2", "Metal3", px, GROUND_LOW)

canvas.write(output)  # noqa: F821

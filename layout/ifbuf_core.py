import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from draw import Canvas  # noqa: E402

canvas = Canvas("ifbuf_core")

# Devices sit in one row with their origins on y = 0, the capacitors in a row
# above, and every net runs on its own Metal3 track in the channel between.
# Pins reach their track on Metal1 from above the devices and on Metal4 from
# below them, and capacitor plates come down on Metal5 or TopMetal1, so a
# vertical only ever lands on its own track.

# CHANNEL
NETS = ["outp", "vcc", "outn", "gnd", "bp", "bb", "bn", "sp", "vbif", "sn", "inp", "inn"]
PORTS = ["vcc", "gnd", "inp", "inn", "outp", "outn", "vbif"]
CHANNEL_Y = 11.0
PITCH = 1.6
track = {net: CHANNEL_Y + PITCH * index for index, net in enumerate(NETS)}
width = {net: 1.0 if net in ("vcc", "gnd", "outp", "outn") else 0.6 for net in NETS}
reach = {net: [] for net in NETS}


def up_metal1(net, x, y):
    """Metal1 from a pin at (x, y) up to the net's track."""
    canvas.vwire("Metal1", x, y, track[net], 0.3)
    canvas.via("Metal1", "Metal3", x, track[net], 1, 2)
    reach[net].append(x)


def up_metal4(net, x, y, bottom="Metal1"):
    """A stack from the pin at (x, y) to Metal4, then Metal4 up to the track."""
    canvas.via(bottom, "Metal4", x, y, 1, 1)
    overlap = 0.15 if track[net] > y else -0.15
    canvas.vwire("Metal4", x, y - overlap, track[net], 0.4)
    canvas.via("Metal3", "Metal4", x, track[net], 1, 2)
    reach[net].append(x)


def npn(x, nx, collector, base, emitter, collector_taps, base_taps, emitter_taps):
    canvas.place("npn13G2", {"Nx": nx}, x, 0)
    for dx in collector_taps:
        up_metal1(collector, x + dx, 1.2)
    for dx in base_taps:
        canvas.vwire("Metal1", x + dx, -1.1, -2.4, 0.3)
        up_metal4(base, x + dx, -2.25)
    for dx in emitter_taps:
        up_metal4(emitter, x + dx, 0.0, bottom="Metal2")


def resistor(kind, x, w, length, top, bottom):
    instance = canvas.place(kind, {"w": f"{w}u", "l": f"{length}u", "b": 0}, x, 0)
    low, high = sorted(canvas.pins(instance)["Metal1"], key=lambda box: box.bottom)
    centre = x + w / 2
    up_metal1(top, centre, high.center().y)
    up_metal4(bottom, centre if w < 3 else centre + 1.0, low.center().y)


def capacitor(x, y, side, plus, minus):
    """cmim with its bottom edge at y; the plates come down to their tracks."""
    canvas.place("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)
    plus_x, minus_x = x + side / 2 - 2.5, x + side / 2 + 2.5
    canvas.vwire("TopMetal1", plus_x, track[plus], y + 1.5, 2.0)
    canvas.via("Metal3", "TopMetal1", plus_x, track[plus], 1, 1)
    reach[plus].append(plus_x)
    canvas.vwire("Metal5", minus_x, track[minus], y + 0.5, 1.0)
    canvas.via("Metal3", "Metal5", minus_x, track[minus], 1, 2)
    reach[minus].append(minus_x)


# FOLLOWERS
npn(0.0, 8, "vcc", "bp", "outp", [1.0, 6.5, 12.0], [3.0], [4.5, 9.0])
npn(21.0, 8, "vcc", "bn", "outn", [1.0, 6.5, 12.0], [3.0], [4.5, 9.0])

# SINKS
npn(42.0, 5, "outp", "sp", "gnd", [1.0, 6.0], [3.0], [4.5])
npn(57.0, 5, "outn", "sn", "gnd", [1.0, 6.0], [3.0], [4.5])

# BASE BIAS AND SINK FEEDS
resistor("rppd", 71.0, 2, 2.3, "vcc", "bb")
resistor("rppd", 74.5, 1, 7.7, "bb", "bp")
resistor("rppd", 77.0, 1, 7.7, "bb", "bn")
resistor("rppd", 80.0, 4, 1.3, "vbif", "sp")
resistor("rppd", 86.0, 4, 1.3, "vbif", "sn")

# The 8.6 kohm divider leg is 66 um long, so it lies on its side under the row.
divider = canvas.place("rppd", {"w": "2u", "l": "66u", "b": 0}, 64.0, -8.0, rotation=90)
left, right = sorted(canvas.pins(divider)["Metal1"], key=lambda box: box.left)
up_metal4("bb", left.center().x, left.center().y)
up_metal4("gnd", right.center().x, right.center().y)

# SUBSTRATE
for x in (-6.0, 92.0):
    canvas.place("ptap1", {}, x - 0.39, -0.39)
    up_metal1("gnd", x, 0.0)

# CAPACITORS
CAP_Y = track[NETS[-1]] + 4.0
capacitor(98.0, CAP_Y, 58, "bp", "inp")
capacitor(160.0, CAP_Y, 58, "bn", "inn")
capacitor(222.0, CAP_Y, 20, "bb", "gnd")
capacitor(246.0, CAP_Y, 20, "sp", "gnd")
capacitor(270.0, CAP_Y, 20, "sn", "gnd")
capacitor(294.0, CAP_Y, 40, "vcc", "gnd")

# TRACKS AND PORTS
left_edge = -9.0
for net in NETS:
    start = left_edge if net in PORTS else min(reach[net]) - 1.0
    canvas.hwire("Metal3", start, max(reach[net]) + 1.0, track[net], width[net])
    if net in PORTS:
        half = width[net] / 2
        canvas.port("Metal3", net, left_edge, track[net] - half, left_edge + 1.5, track[net] + half)

canvas.write(output)  # noqa: F821

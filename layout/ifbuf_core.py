import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from draw import Canvas, Channel  # noqa: E402

canvas = Canvas("ifbuf_core")

# Devices sit in one row with their origins on y = 0, the capacitors in a row
# above, and every net runs on its own Metal3 track in the channel between.

# CHANNEL
NETS = ["outp", "vcc", "outn", "gnd", "bp", "bb", "bn", "sp", "vbif", "sn", "inp", "inn"]
PORTS = ["vcc", "gnd", "inp", "inn", "outp", "outn", "vbif"]
channel = Channel(canvas, NETS, PORTS, 11.0, wide=("vcc", "gnd", "outp", "outn"))
up_metal1, up_metal4 = channel.up_metal1, channel.up_metal4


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
CAP_Y = channel.top + 4.0
channel.capacitor(98.0, CAP_Y, 58, "bp", "inp")
channel.capacitor(160.0, CAP_Y, 58, "bn", "inn")
channel.capacitor(222.0, CAP_Y, 20, "bb", "gnd")
channel.capacitor(246.0, CAP_Y, 20, "sp", "gnd")
channel.capacitor(270.0, CAP_Y, 20, "sn", "gnd")
channel.capacitor(294.0, CAP_Y, 40, "vcc", "gnd")

# TRACKS AND PORTS
channel.finish(-9.0)

canvas.write(output)  # noqa: F821

import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from draw import Canvas, Channel  # noqa: E402

canvas = Canvas("bias_core")

# Devices sit in one row with their origins on y = 0, the capacitors in a row
# above, and every net runs on its own Metal3 track in the channel between.

# CHANNEL
NETS = ["vcc", "gnd", "iref", "vbe", "ptat", "em1", "vb1", "vb23", "vbif", "vbm",
        "vcas", "vgam", "sink", "es", "vblo"]
PORTS = ["vcc", "gnd", "iref", "vb1", "vb23", "vcas", "vbm", "vblo", "vbif"]
channel = Channel(canvas, NETS, PORTS, 16.0, wide=("vcc", "gnd"))
up_metal1, up_metal4 = channel.up_metal1, channel.up_metal4


def npn(x, collector, base, emitter):
    """One-emitter npn13G2. The emitter leaves on Metal2 to the right of the base tap."""
    canvas.place("npn13G2", {"Nx": 1}, x, 0)
    up_metal1(collector, x + 0.5, 1.15)
    canvas.vwire("Metal1", x - 0.5, -1.1, -2.4, 0.3)
    up_metal4(base, x - 0.5, -2.25)
    canvas.hwire("Metal2", x, x + 2.2, 0.0, 0.5)
    up_metal4(emitter, x + 2.0, 0.0, bottom="Metal2")


def resistor(kind, x, w, length, top=None, bottom=None):
    """A vertical resistor at (x, 0); returns its (bottom, top) pin boxes."""
    instance = canvas.place(kind, {"w": f"{w}u", "l": f"{length}u", "b": 0}, x, 0)
    low, high = sorted(canvas.pins(instance)["Metal1"], key=lambda box: box.bottom)
    offset = 1.0 if w >= 3 else 0.0
    if top:
        up_metal1(top, x + w / 2 - offset, high.center().y)
    if bottom:
        up_metal4(bottom, x + w / 2 + offset, low.center().y)
    return low, high


# REFERENCE AND REPLICA
# Side by side in one orientation, so the replica tracks the plain reference.
npn(0.0, "vbe", "vbe", "gnd")
npn(8.0, "ptat", "iref", "em1")

# Replica emitter resistors in series, joined pin to pin.
chain = [resistor("rsil", 13.0 + 3.0 * index, 2, 5.1) for index in range(4)]
for (low_a, high_a), (low_b, high_b), joint in zip(chain, chain[1:], ("low", "high", "low")):
    pin_a, pin_b = (low_a, low_b) if joint == "low" else (high_a, high_b)
    canvas.hwire("Metal1", pin_a.center().x, pin_b.center().x, pin_a.center().y, 0.3)
up_metal1("em1", chain[0][1].center().x, chain[0][1].center().y)
up_metal1("gnd", chain[3][1].center().x, chain[3][1].center().y)

# LO BIAS SINK
npn(28.0, "sink", "vgam", "es")

# SPLIT, STAGE 2 AND 3 DROP AND LINKS
resistor("rsil", 34.0, 2, 13, "iref", "vbe")
resistor("rppd", 38.0, 3.5, 0.61, "iref", "ptat")
resistor("rsil", 50.0, 2, 1, "vbe", "vb1")
resistor("rsil", 53.0, 2, 1, "ptat", "vb23")
resistor("rsil", 56.0, 2, 1, "vbe", "vbif")
resistor("rsil", 59.0, 2, 1, "iref", "vbm")

# DIVIDERS
resistor("rppd", 62.0, 6, 2.5, "vcc", "vcas")
resistor("rppd", 70.0, 2, 9.3, "vcas", "gnd")
resistor("rppd", 73.5, 1, 5.12, "vcc", "vgam")
resistor("rppd", 75.5, 1, 7, "vgam", "gnd")
resistor("rppd", 77.5, 1, 1, "es", "gnd")
resistor("rppd", 79.5, 1, 1, "vcc", "vblo")
resistor("rppd", 81.5, 1, 2.27, "vblo", "sink")

# SUBSTRATE
for x in (-6.0, 85.0):
    canvas.place("ptap1", {}, x - 0.39, -0.39)
    up_metal1("gnd", x, 0.0)

# LINE CAPACITORS
CAP_Y = channel.top + 4.0
for index, net in enumerate(["iref", "vbe", "ptat", "vcas", "vblo"]):
    channel.capacitor(90.0 + 36.0 * index, CAP_Y, 30, net, "gnd")

# BULK SUPPLY CAPACITOR
# Each unit's damping resistor stands on its side beside the unit. One pin
# joins the bottom plate on Metal5 and the other drops to gnd on Metal4.
for index in range(4):
    x = 270.0 + 82.0 * index
    channel.capacitor(x, CAP_Y, 70, "vcc")
    damping = canvas.place("rppd", {"w": "14.3u", "l": "0.61u", "b": 0}, x + 75.0, CAP_Y + 20.0, rotation=90)
    plate, drop = sorted(canvas.pins(damping)["Metal1"], key=lambda box: box.left)
    middle = plate.center().y
    canvas.via("Metal1", "Metal5", plate.center().x, middle, 1, 4)
    canvas.hwire("Metal5", x + 70.0, plate.center().x, middle, 2.0)
    up_metal4("gnd", drop.center().x, middle)

# TRACKS AND PORTS
channel.finish(-9.0)

canvas.write(output)  # noqa: F821

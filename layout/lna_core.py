import os
import sys

import pya

sys.path.insert(0, os.path.dirname(__file__))
from draw import Canvas, fail  # noqa: E402

# DEVICE SIZES
# Every size here is the one in circuits/lna_core.sp, instance by instance.
NPN = {1: 4, 2: 6, 3: 12}
RPPD = {
    "xrb1": (4, 1), "xrc1": (2, 2.27), "xrd1": (2, 18.96),
    "xrb2": (4, 1), "xrc2": (2, 2.27), "xrd2": (2, 18.96), "xrf2": (2, 1.93),
    "xrb3": (8, 1), "xrc3": (2, 2.27), "xrd3": (2, 18.96),
}
RSIL = {"xs1": (8, 7.86), "xs2": (12, 12.43), "xs3": (12, 12.43), "xre3": (12, 5.89)}
CMIM = {
    "xcin": 18.3, "xk12": 6, "xk23": 6, "xko": 18.3, "xcf2": 18.6,
    "xcb1": 25, "xcc1": 20, "xd1": 26,
    "xcb2": 25, "xcc2": 20, "xd2": 26,
    "xcb3": 25, "xcc3": 20, "xd3": 26,
}

# CURRENTS
# Worst-corner stage currents of the lna testbench (mA). Every path is sized
# for them with the margin, and its IR drop is worked at them without it.
STAGE_MA = {1: 5.0, 2: 7.9, 3: 7.8}
MARGIN = 1.25

# Process specification, "Maximum Current Densities" (mA per um of width, or per cut)
DENSITY = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
           "TopMetal1": 15.0, "TopMetal2": 16.0}
CUT_MA = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
         "TopMetal1": 0.018, "TopMetal2": 0.011}
CUT_OHM = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}
CONTACT_MA = 0.3
IR_LIMIT_MV = 20.0

# PLACEMENT
# Row 1 along the bottom edge holds the devices, the series capacitors and
# every coil-side pin. The supply strap runs above it, and the decoupling
# capacitors of the coil cold ends sit above the strap in row 2.
P = 8.6                # upper device beside the lower one
PAD = 0.6              # bottom of every pin stack
STACK_TOP = 4.8        # top of the stacks under the devices
STRIP_BOTTOM = 5.4     # lower end of the emitter and collector strips
XRE3_BOTTOM = 2.6      # xre3 under the stage-3 pair, on one row of TopVia2 to the e3 pin
XRE3_GAP = 3.3         # from the top of the xre3 body to the stage-3 strips
XRE3_LEFT = -3.3       # xre3 from the lower device, clear of the c3 strap on its right
XS_BOTTOM = 23.0       # xs bodies, just above the load landings
HEAD_PAD = 1.2         # Metal1 beyond a supply head, for its Via1 rows
SPREAD = 4.0           # extra room either side of a series capacitor for the corridors over it
SLOT = 16.3            # least room of a series capacitor
VCC_Y = (24.0, 29.0)   # supply strap on TopMetal1
ROW2 = 29.8            # Metal5 edge of row 2, clear of the strap's TopMetal1
RIGHT_ROW2 = 36.0      # the same above the strips of the taller stage-3 pair
TOP = 88.0             # bias tracks along the top edge

canvas = Canvas("lna_core")
ledger = []
heads_ledger = []


def grid(value):
    """Snap to the 5 nm manufacturing grid."""
    return round(value / 0.005) * 0.005


def centred(x1, y1, x2, y2):
    """The box with its centre and half sides on the grid, so that a stack centred in it is too."""
    cx, cy = grid((x1 + x2) / 2), grid((y1 + y2) / 2)
    hx, hy = grid((x2 - x1) / 2), grid((y2 - y1) / 2)
    return cx - hx, cy - hy, cx + hx, cy + hy


def rect(metal, x1, y1, x2, y2):
    return canvas.rect(metal, grid(x1), grid(y1), grid(x2), grid(y2))


def port(metal, name, x1, y1, x2, y2):
    return canvas.port(metal, name, grid(x1), grid(y1), grid(x2), grid(y2))


def carry(path, what, current, capacity, ohm):
    """One element of a DC path: its current with margin (mA), what it may carry, and its resistance."""
    ledger.append((path, what, current, capacity, ohm))


def stack(bottom, top, x1, y1, x2, y2, path=None, current=0.0):
    x1, y1, x2, y2 = centred(x1, y1, x2, y2)
    counts = canvas.via_array(bottom, top, x1, y1, x2, y2)
    if path:
        for via, count in counts.items():
            carry(path, f"{via} x{count}", current, count * CUT_MA[via], CUT_OHM[via] / count)
    return counts


def contacts(name, current):
    """The heads of an rsil. The cell draws each head's contacts as one bar, which counts as the minimum
    contacts that its length holds at the least space (Cnt.a 0.16 um, Cnt.b 0.18 um)."""
    count = int((RSIL[name][0] - 0.14 + 0.18) / 0.34 + 1e-6)
    heads_ledger.append((name, current, count))


def fit(span, size, pitch, enclosure):
    return max(1, int((span - 2 * enclosure - size) / pitch + 1e-6) + 1)


def stack_metal(metal, x1, y1, x2, y2):
    """The TopMetal1 or TopMetal2 that Canvas.via_array draws for a stack in this box."""
    x1, y1, x2, y2 = centred(x1, y1, x2, y2)
    sides = []
    for span in (x2 - x1, y2 - y1):
        if metal == "TopMetal1":
            count = fit(span, 0.42, 0.84, 0.1)
            sides.append(max(1.64, (2 * count - 1) * 0.42 + 0.84))
        else:
            count = fit(span, 0.9, 1.96, 0.5)
            sides.append(max(2.0, count * 0.9 + (count - 1) * 1.06 + 1.0))
    cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    return pya.DBox(cx - sides[0] / 2, cy - sides[1] / 2, cx + sides[0] / 2, cy + sides[1] / 2)


def strap(metal, x1, y1, x2, y2, path=None, current=0.0, along="y", length=None):
    """A rectangle carrying current along x or y; the resistance is taken over length (default its own)."""
    rect(metal, x1, y1, x2, y2)
    if path:
        width = abs(x2 - x1) if along == "y" else abs(y2 - y1)
        length = length if length is not None else (abs(y2 - y1) if along == "y" else abs(x2 - x1))
        carry(path, f"{metal} {width:.2f} um", current, width * DENSITY[metal], SHEET[metal] * length / width)


class Capacitor:
    """cmim with its MIM at (x, y): the MIM, its Metal5 bottom plate and its TopMetal1 top plate."""

    def __init__(self, name, x, y):
        side = CMIM[name]
        instance = canvas.place("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)
        cell = canvas.layout.cell(instance.cell_index)

        # The top plate's inset from the MIM edge changes with the side, so it is read back.
        def extent(layer):
            box = cell.bbox_per_layer(canvas.layout.find_layer(layer, 0)).to_dtype(canvas.layout.dbu)
            return box.moved(pya.DVector(x, y))

        self.mim = pya.DBox(x, y, x + side, y + side)
        self.bottom = extent(67)
        self.plate = extent(126)


def resistor(name, x, y):
    """Resistor body from (x, y); returns the body box. Its heads lie along the bottom and top edges."""
    width, length = RPPD.get(name) or RSIL.get(name)
    canvas.place("rppd" if name in RPPD else "rsil", {"w": f"{width}u", "l": f"{length}u", "b": 0}, x, y)
    return pya.DBox(x, y, x + width, y + length)


def heads(body, name):
    """Bottom and top Metal1 contact heads of a resistor body."""
    if name in RSIL:
        return (pya.DBox(body.left + 0.02, body.bottom - 0.33, body.right - 0.02, body.bottom - 0.07),
                pya.DBox(body.left + 0.02, body.top + 0.07, body.right - 0.02, body.top + 0.33))
    return (pya.DBox(body.left + 0.02, body.bottom - 0.43, body.right - 0.02, body.bottom - 0.13),
            pya.DBox(body.left + 0.02, body.top + 0.13, body.right - 0.02, body.top + 0.43))


# CASCODE PAIRS
# Each stage is a lower and an upper npn13G2 turned so that their strips run
# upright, the lower device's base on the left and the upper device's
# collector on the right, and every strip ends just above the pins.
class Pair:
    def __init__(self, stage, x, strip_bottom, collector_width):
        self.stage = stage
        self.nx = NPN[stage]
        self.x = x
        self.length = (self.nx - 1) * 1.85
        self.bottom = strip_bottom
        self.top = strip_bottom + self.length + 1.85
        origin = strip_bottom + self.length + 0.925
        self.lower = canvas.place("npn13G2", {"Nx": self.nx}, x, origin, rotation=270)
        self.upper = canvas.place("npn13G2", {"Nx": self.nx}, x + P, origin, rotation=270)
        self.fingers = [origin - 1.85 * index for index in range(self.nx)]
        self.collector_width = collector_width
        self.box_top = strip_bottom + self.length + 4.275
        self.current = STAGE_MA[stage] * MARGIN
        self.check_pins()

    def check_pins(self):
        """The strips where this script expects them, read back from the PCell's pins."""
        pins = canvas.pins(self.lower)
        base, collector = sorted(pins["Metal1"], key=lambda box: box.left)
        emitter = pins["Metal2"][0]
        for name, box, left in (("base", base, self.x - 1.26), ("collector", collector, self.x + 1.02),
                                ("emitter", emitter, self.x - 0.785)):
            if abs(box.left - left) > 0.01 or box.top < self.top - 0.2 or box.bottom > self.bottom + 0.2:
                fail(f"lna_core: stage {self.stage} {name} strip is at {box}, not where the wiring expects it")

    def cascode_join(self):
        """Lower collector to upper emitter: a Metal1 apron on the collector strip, Via1 along it, one Metal2 plate."""
        x, top, path = self.x, self.top, f"m{self.stage}"
        rect("Metal1", x + 1.02, self.bottom, x + 2.5, top)
        stack("Metal1", "Metal2", x + 1.02, self.bottom, x + 2.5, top, path, self.current)
        strap("Metal2", x + 1.02, self.bottom, x + P - 0.7, top, path, self.current, along="x")

    def collector(self):
        """Upper collector strip down to a TopMetal2 pin below it; returns the pin box.

        The strip and its apron hand the current to a Metal2 strap all along
        the device, which carries it down to the stack under the pair.
        """
        path, current = f"c{self.stage}", self.current
        left = self.x + P + 1.02
        right = left + self.collector_width
        rect("Metal1", left, self.bottom, self.x + P + 2.5, self.top)
        stack("Metal1", "Metal2", left, self.bottom, self.x + P + 2.5, self.top, path, current)
        strap("Metal2", left, PAD, right, self.top, path, current, length=self.bottom - PAD + self.length / 3)
        stack("Metal2", "TopMetal2", left, PAD, right, STACK_TOP, path, current)
        self.collector_right = right
        return port("TopMetal2", f"c{self.stage}", left + 0.3, 0.0, right - 0.3, STACK_TOP - 0.4)

    def base(self, lead=None):
        """Lower base strip out at its bottom end on a wide Metal1 L to a stack on its left, with the pin under it.

        With lead (bottom and top), the strip leaves sideways at that height
        instead, over whatever lies under the pair, and the stack rises to
        meet it. The pin reaches the stack on TopMetal2 alone, which adds the
        least capacitance to the base.
        """
        x = self.x
        if lead:
            rect("Metal1", x - 2.6, lead[0], x - 0.99, self.bottom + 0.3)
            rect("Metal1", x - 4.6, lead[0], x - 0.99, lead[1])
            self.base_stack = pya.DBox(x - 8.0, lead[1] - (STACK_TOP - PAD), x - 3.6, lead[1])
        else:
            rect("Metal1", x - 2.6, 1.2, x - 0.99, self.bottom + 0.3)
            rect("Metal1", x - 6.0, 1.2, x - 0.99, 3.4)
            self.base_stack = pya.DBox(x - 8.0, PAD, x - 3.6, STACK_TOP)
        box = self.base_stack
        stack("Metal1", "TopMetal2", box.left, box.bottom, box.right, box.top)
        self.base_landing = stack_metal("TopMetal1", box.left, box.bottom, box.right, box.top)
        pin = stack_metal("TopMetal2", box.left, box.bottom, box.right, box.top)
        rect("TopMetal2", pin.left, 0.0, pin.right, pin.top)
        port("TopMetal2", f"b{self.stage}", pin.left, 0.0, pin.right, min(pin.top, STACK_TOP))

    def emitter(self, top_metal, left, right, along=True):
        """Via2 under the emitter strip, then a wide stack from Metal3 up to the pin metal over the middle
        fingers; returns the stack's top metal.

        With along, Via2 runs the whole strip and the outer fingers reach the
        wide stack on Metal3 beside it. Without, they reach it along the
        strip, which must then carry them.
        """
        path = f"e{self.stage}"
        per_finger = self.current / self.nx
        limit = 1.4 * DENSITY["Metal3"] if along else 1.555 * DENSITY["Metal2"]
        inside = max(2, self.nx - 2 * int(limit / per_finger))
        first = (self.nx - inside) // 2
        centres = self.fingers[first:first + inside]
        y1, y2 = min(centres) - 0.925, max(centres) + 0.925
        carry(path, f"{'Metal3 1.40' if along else 'Metal2 1.555'} um", (self.nx - inside) / 2 * per_finger, limit, 0.0)
        if along:
            stack("Metal2", "Metal3", self.x - 0.775, self.bottom, self.x + 0.775, self.top, path, self.current)
            rect("Metal3", self.x - 0.7, self.bottom, self.x + 0.7, self.top)
        else:
            stack("Metal2", "Metal3", self.x - 0.775, y1, self.x + 0.775, y2, path, self.current)
        stack("Metal3", top_metal, left, y1, right, y2, path, self.current)
        return stack_metal(top_metal, left, y1, right, y2)

    def cascode_base(self, top=None):
        """Upper base strip out at its top end to a stack up to TopMetal2; returns the stack's TopMetal2."""
        x = self.x + P - 1.14
        bottom = self.box_top + 0.3
        top = top or bottom + 3.0
        rect("Metal1", x - 0.15, self.top - 0.3, x + 0.15, bottom + 0.5)
        stack("Metal1", "TopMetal2", x - 1.2, bottom, x + 1.2, top)
        return stack_metal("TopMetal2", x - 1.2, bottom, x + 1.2, top)


# ROW 1: INPUT
# The cold end of the transformer primary is decoupled right at its pin by
# xcb1 in the corner, then comes the input pin and the input DC block with its
# bottom plate on the pad side.
primary_cap = Capacitor("xcb1", 0.6, 1.2)
stack("TopMetal1", "TopMetal2", 20.5, 2.0, 24.5, 5.0)
port("TopMetal2", "vfb1", 20.57, 0.0, 24.43, 4.5)
input_cap = Capacitor("xcin", 30.3, 1.2)
rect("Metal5", 27.1, 1.0, input_cap.bottom.left + 0.2, 5.0)
stack("Metal5", "TopMetal2", 26.9, 1.0, 28.9, 5.0)
port("TopMetal2", "in", 26.9, 0.0, 28.9, 4.5)

# ROW 1: STAGES
# Left to right: base stack and pin, the pair with the emitter pin under it,
# the collector pin, the damping resistor, then the series capacitor whose
# top plate the collector reaches on TopMetal1 and whose bottom plate reaches
# the next base on Metal5.
# The stage-3 base crosses over xre3 between the pad on its d3 head and the
# strips.
XRE3_TOP = XRE3_BOTTOM + RSIL["xre3"][1]
D3_PAD = (XRE3_TOP + 0.07, XRE3_TOP + 1.67)
B3_LEAD = (D3_PAD[1] + 0.2, XRE3_TOP + XRE3_GAP - 0.4)
pairs, series = {}, {}
x = input_cap.bottom.right + 8.6
for stage, cap_name in ((1, "xk12"), (2, "xk23"), (3, "xko")):
    pair = pairs[stage] = Pair(stage, x, XRE3_TOP + XRE3_GAP if stage == 3 else STRIP_BOTTOM,
                               4.0 if stage == 1 else 6.0)
    pair.cascode_join()
    pair.base(B3_LEAD if stage == 3 else None)
    pair.collector()
    right = pair.collector_right

    pair.damping = resistor(f"xrd{stage}", right + 0.9, 1.2)
    low = heads(pair.damping, f"xrd{stage}")[0]
    rect("Metal1", low.left, 0.6, low.right, low.top)
    stack("Metal1", "Metal2", low.left, 0.6, low.right, low.top)
    rect("Metal2", right - 1.0, 0.6, low.right, low.top)

    # The coupling capacitors xk12 and xk23 are much smaller than the slot
    # that the wiring around them was drawn for, so each sits at the right
    # of a 16.3 um slot and the collector's TopMetal1 reaches across it.
    slot = max(CMIM[cap_name], SLOT)
    cap = series[stage] = Capacitor(cap_name, right + 4.9 + SPREAD + slot - CMIM[cap_name], 1.2)
    rect("TopMetal1", pair.x + P + 2.0, 1.9, cap.plate.left + 0.5, 4.4)
    x = max(cap.plate.right, cap.mim.right + 0.04) + 1.64 + 8.42 + SPREAD
    if stage == 1:
        # The stage-2 base reaches xk12 through the top plate of xcf2, which
        # sits between them, so that b2 needs no riser to a feedback capacitor
        # elsewhere.
        edge = cap.bottom.right
        rect("Metal5", edge - 0.3, 4.0, edge + 2.91, 14.0)
        stack("Metal5", "TopMetal1", edge + 1.45, 4.0, edge + 2.91, 14.0)
        landing = stack_metal("TopMetal1", edge + 1.45, 4.0, edge + 2.91, 14.0)
        feedback = Capacitor("xcf2", edge + 4.2, 1.2)
        rect("TopMetal1", landing.left, landing.bottom, feedback.plate.left + 0.5, landing.top)
        x = feedback.bottom.right + 8.65

# BASE LINKS
landing = pairs[1].base_landing
rect("TopMetal1", input_cap.plate.right - 0.5, landing.bottom, landing.left + 0.5, landing.top)
landing = pairs[2].base_landing
rect("TopMetal1", feedback.plate.right - 0.5, landing.bottom, landing.left + 0.5, landing.top)
box = pairs[3].base_stack
rect("Metal5", series[2].bottom.right - 0.3, min(box.bottom + 0.9, series[2].bottom.top - 1.0), box.left + 1.0, box.top - 0.6)

# EMITTERS
# e1 and e2 rise on a wide stack over their middle fingers to a wide pin
# strap down to the bottom edge. e1 keeps Via2 under that stack only, because
# a Metal3 run along its strip would add to the stage-1 emitter inductance.
# The stage-3 emitter d3 is picked up along its whole strip on a wide Metal3
# strap that comes down to xre3 under the pair.
for stage, metal in ((1, "TopMetal1"), (2, "TopMetal2")):
    pair = pairs[stage]
    landing = pair.emitter(metal, pair.x - 1.3, pair.x + 3.3, along=stage == 2)
    port(metal, f"e{stage}", pair.x - 1.8, 0.0, pair.x + 5.2, landing.top + 0.02)

pair = pairs[3]
low, high = heads(resistor("xre3", pair.x + XRE3_LEFT, XRE3_BOTTOM), "xre3")
contacts("xre3", pair.current)

# Every pad on e3 adds to the emitter node that the emitter coil tunes, so
# Via1 stands on the head itself in one row, and Metal2 to Metal4 take three
# rows in line with it.
cuts = pya.DBox(low.left, low.center().y - 0.145, low.right, low.center().y + 0.145)
stack("Metal1", "Metal2", cuts.left, cuts.bottom, cuts.right, cuts.top, "e3", pair.current)
for metal in ("Metal2", "Metal3", "Metal4"):
    rect(metal, low.left, cuts.top - 1.11, low.right, cuts.top)
stack("Metal2", "Metal5", low.left, cuts.top - 1.11, low.right, cuts.top, "e3", pair.current)

# The top metals of the e3 stack stay narrower than the head, 2 um from the
# b3 and c3 stacks either side (TM1.b, TM2.b).
middle = pair.x + 3.0
stack("Metal5", "TopMetal2", middle - 4.25, PAD, middle + 4.25, low.top, "e3", pair.current)
pin = stack_metal("TopMetal2", middle - 4.25, PAD, middle + 4.25, low.top)
port("TopMetal2", "e3", pin.left, 0.0, pin.right, pin.top)

# The d3 head is wired the same way. Below the strips the strap widens to
# the right, to spread its current along the head, and is kept off the b3
# lead on its left.
cuts = pya.DBox(high.left, high.center().y - 0.145, high.right, high.center().y + 0.145)
stack("Metal1", "Metal2", cuts.left, cuts.bottom, cuts.right, cuts.top, "d3", pair.current)
rect("Metal2", high.left, cuts.bottom, high.right, cuts.bottom + 1.11)
stack("Metal2", "Metal3", high.left, cuts.bottom, high.right, cuts.bottom + 1.11, "d3", pair.current)
rect("Metal3", high.left, cuts.bottom, high.right, cuts.bottom + 1.11)
rect("Metal3", pair.x - 3.0, cuts.bottom, high.right, pair.bottom - 0.4)
stack("Metal2", "Metal3", pair.x - 0.775, pair.bottom, pair.x + 0.775, pair.top, "d3", pair.current)
strap("Metal3", pair.x - 3.0, cuts.bottom, pair.x + 3.0, pair.top, "d3", pair.current,
      length=pair.bottom - cuts.bottom + pair.length / 3)

# LOAD SUPPLY
# Each load node vl gathers its feed resistor xs, the cold end of xrd and a
# landing for its corridor above the series capacitor. The feed resistor
# stands on the landing and runs up under the supply strap into row 2. Its
# load head goes straight down into the landing on Metal5, and its supply
# head reaches the strap on a Metal4 plate over the body.
loads = {}
for stage, pair in pairs.items():
    right = pair.collector_right
    path, current = f"vl{stage}", pair.current
    high = heads(pair.damping, f"xrd{stage}")[1]

    # xko is taller than xk12 and xk23, so the stage-3 landing stays beside its plate
    plate = series[stage].plate
    reach = right + 8.2 if plate.top < 17.6 else plate.left - 1.96
    landing = pya.DBox(right + 1.7, 19.3, reach, 22.0)
    stack("Metal5", "TopMetal2", landing.left, landing.bottom, landing.right, landing.top, path, current)
    rect("Metal5", high.left, 19.5, landing.right, 23.0)
    loads[stage] = stack_metal("TopMetal2", landing.left, landing.bottom, landing.right, landing.top)

    # Vias cover both heads end to end, so that no head metal carries its
    # current along the head. The load pad also takes the head of xrd, and
    # its Metal5 keeps 0.35 um above xko's bottom plate.
    name, supply = f"xs{stage}", f"vcc{stage}"
    body = resistor(name, right + 0.5, XS_BOTTOM)
    low, high = heads(body, name)
    contacts(name, current)
    rect("Metal1", low.left, 20.3, low.right, low.top)
    stack("Metal1", "Metal5", low.left, 20.45, low.right, low.top, path, current)

    pad = high.top + HEAD_PAD
    rect("Metal1", high.left, high.bottom, high.right, pad)
    stack("Metal1", "Metal4", high.left, high.bottom, high.right, pad, supply, current)
    strap("Metal4", body.left, VCC_Y[0] + 0.3, body.right, pad, supply, current,
          length=pad - (VCC_Y[0] + VCC_Y[1]) / 2)
    stack("Metal4", "TopMetal1", body.left, VCC_Y[0] + 0.3, body.right, VCC_Y[1] - 0.3, supply, current)
    pair.feed_x = body.center().x

# SUPPLY STRAP
# The strap comes in from the vcc pin at the right edge and passes over the
# stage-3 pair, whose wiring stays below TopMetal1.
vcc_right = series[3].bottom.right + 2.7
rect("TopMetal1", pairs[1].collector_right, VCC_Y[0], vcc_right, VCC_Y[1])
port("TopMetal1", "vcc", vcc_right - 2.0, VCC_Y[0], vcc_right, VCC_Y[1])
drawn = 0.0
for stage in (3, 2, 1):
    current = sum(pairs[later].current for later in pairs if later <= stage)
    length = (vcc_right - 1.0 - pairs[stage].feed_x) - drawn
    drawn += length
    for reached in range(1, stage + 1):
        carry(f"vcc{reached}", f"TopMetal1 {VCC_Y[1] - VCC_Y[0]:.2f} um", current,
              (VCC_Y[1] - VCC_Y[0]) * DENSITY["TopMetal1"], SHEET["TopMetal1"] * length / (VCC_Y[1] - VCC_Y[0]))

# ROW 2
# Each load decoupling capacitor sits over its corridor, each base-feed one
# beside it, and xcc1 over the stage-1 pair. Stage 3 is taller, so its
# capacitors start higher.
decoupling = {"xcb1": primary_cap}


def place(name, left, bottom):
    """A decoupling capacitor by the lower left corner of its Metal5 plate."""
    decoupling[name] = Capacitor(name, left + 0.6, bottom + 0.6)
    return decoupling[name].bottom


def after(name):
    return decoupling[name].bottom.right + 1.6


# The stage-3 cascode base rises between xcb3 and xd3.
place("xd1", loads[1].left - 1.5, ROW2)
place("xcc1", decoupling["xd1"].bottom.left - 1.6 - CMIM["xcc1"] - 1.2, ROW2)
place("xcb2", after("xd1"), ROW2)
place("xd2", pairs[2].x + 0.3, ROW2)
place("xcb3", pairs[3].x - 21.0, RIGHT_ROW2)
place("xd3", pairs[3].x + 9.8, RIGHT_ROW2)


# CORRIDORS
# Each cold-end pin runs straight up on TopMetal2 from the bottom edge,
# across the series capacitor below it, and lands on its decoupling
# capacitor's top plate through TopVia2.
def corridor(net, left, right, cap, current=0.0):
    plate = decoupling[cap].plate
    if left < plate.left or right > plate.right:
        fail(f"lna_core: the {net} corridor at {left:.2f} to {right:.2f} misses the plate of {cap}")
    top = plate.bottom + 3.5
    strap("TopMetal2", left, 0.0, right, top, net if current else None, current)
    stack("TopMetal1", "TopMetal2", max(left, plate.left + 0.1), plate.bottom + 0.5,
          min(right, plate.right - 0.1), top)
    port("TopMetal2", net, left, 0.0, right, 3.5)


for stage in (2, 3):
    plate = decoupling[f"xcb{stage}"].plate
    corridor(f"vfb{stage}", plate.left + 0.3, plate.left + 6.3, f"xcb{stage}")
for stage, box in loads.items():
    corridor(f"vl{stage}", box.left, box.right, f"xd{stage}", pairs[stage].current)

# STAGE-2 FEEDBACK
# f2 leaves the bottom plate of xcf2 at its top right corner and crosses the
# pair on Metal4, above the strips and below the cascode-base stack, to xrf2
# beside the top of the stage-2 collector strap.
pair = pairs[2]
corner = feedback.bottom
rect("Metal5", corner.right - 2.0, 16.6, corner.right + 1.6, 18.8)
stack("Metal4", "Metal5", corner.right - 0.2, 16.6, corner.right + 1.6, 18.8)
shunt = resistor("xrf2", pair.x + P + 4.5, 17.2)
low, high = heads(shunt, "xrf2")
rect("Metal2", pair.x + P + 1.02, pair.top - 0.5, shunt.right + 0.7, low.top)
rect("Metal1", low.left, 15.5, low.right, low.top)
stack("Metal1", "Metal2", low.left, 15.5, low.right, low.top)
rect("Metal1", high.left, high.bottom, high.right, high.bottom + 1.3)
stack("Metal1", "Metal4", high.left, high.bottom, high.right, high.bottom + 1.3)
rect("Metal4", corner.right - 0.2, 17.0, high.right, 18.4)
rect("Metal4", high.left, 17.0, high.right, high.bottom + 1.3)

# CASCODE BASES
# Stage 1 reaches xcc1 right above it. Stages 2 and 3 rise on TopMetal2 over
# row 2 to their capacitors in row 3.
for stage in (2, 3):
    below = decoupling[f"xd{stage}"].bottom.top
    place(f"xcc{stage}", pairs[stage].x + P - 1.14 - 10.6, below + 1.6)
for stage, top in ((1, None), (2, 22.0), (3, None)):
    riser = pairs[stage].cascode_base(top)
    plate = decoupling[f"xcc{stage}"].plate
    rect("TopMetal2", riser.left, riser.bottom, riser.right, plate.bottom + 3.5)
    stack("TopMetal1", "TopMetal2", riser.left, plate.bottom + 0.5, riser.right, plate.bottom + 3.5)

# GROUND
# Every decoupling capacitor's bottom plate joins its neighbours on Metal5, a
# substrate tap beside each pair comes up to the nearest one, and the pin sits
# at the left edge over xcb1, which reaches the rest along the top of row 1.
def join(first, second, floor=0.0):
    """Metal5 across the gap between two ground plates, side by side or one above the other, above floor."""
    a, b = decoupling[first].bottom, decoupling[second].bottom
    if a.top < b.bottom or b.top < a.bottom:
        low, high = (a, b) if a.top < b.bottom else (b, a)
        left, right = max(low.left, high.left) + 1.0, min(low.right, high.right) - 1.0
        rect("Metal5", left, low.top - 0.5, right, high.bottom + 0.5)
    else:
        left, right = (a, b) if a.right < b.left else (b, a)
        bottom = max(a.bottom + 1.0, b.bottom + 1.0, floor)
        rect("Metal5", left.right - 0.2, bottom, right.left + 0.2, min(a.top, b.top) - 1.0)


for first, second in (("xcc1", "xd1"), ("xd1", "xcb2"), ("xcb2", "xd2"), ("xd2", "xcb3"),
                      ("xd2", "xcc2"), ("xcb2", "xcc2"), ("xd3", "xcc3"), ("xcb3", "xcc3")):
    join(first, second)
join("xcb3", "xd3", floor=pairs[3].box_top + 6.0)
left = decoupling["xcc1"].bottom.left
rect("Metal5", primary_cap.bottom.right - 6.0, 26.0, left + 1.4, 28.8)
rect("Metal5", left + 0.2, 26.0, left + 1.4, ROW2 + 0.8)
for stage, pair in pairs.items():
    x, y = pair.x + (1.5 if stage < 3 else 1.0), pair.box_top + (0.8, 0.6, 0.4)[stage - 1]
    canvas.place("ptap1", {}, x, y)
    rect("Metal1", x + 0.14, y + 0.09, x + 0.64, y + 1.6)
    stack("Metal1", "Metal5", x - 0.3, y + 0.1, x + 1.1, y + 1.6)
    rect("Metal5", x - 0.3, y + 0.1, x + 1.1, (ROW2 if stage < 3 else RIGHT_ROW2) + 0.8)
rect("Metal5", 0.0, 26.0, 3.0, 33.0)
stack("Metal5", "TopMetal2", 0.1, 28.8, 2.3, 32.8)
port("TopMetal2", "gnd", 0.2, 29.0, 2.2, 32.6)

# BIAS
# Each bias resistor sits over its capacitor, its capacitor head up on
# TopMetal1 into the top plate and its bias head out sideways to a drop on
# Metal3 or Metal4 that meets the bias track along the top edge.
TRACK = {"vcas": ("Metal3", TOP, TOP + 0.6), "vb23": ("Metal4", TOP + 1.6, TOP + 2.2),
         "vb1": ("Metal4", TOP + 1.6, TOP + 2.2)}


def bias(name, x, y, cap, net, beside=False):
    body = resistor(name, x, y)
    low, high = heads(body, name)
    plate = decoupling[cap].plate
    rect("Metal1", high.left, high.bottom, high.right, high.bottom + 1.4)
    stack("Metal1", "TopMetal1", high.left, high.bottom, high.right, high.bottom + 1.4)
    if beside:
        rect("TopMetal1", plate.right - 1.0, high.bottom - 0.5, high.right, high.bottom + 1.4)
    else:
        rect("TopMetal1", high.left, plate.top - 1.0, high.right, high.bottom + 1.4)
    metal, y1, y2 = TRACK[net]
    stack("Metal1", metal, low.left, low.bottom, low.right, low.top)
    drop = body.left - 1.2
    rect(metal, drop - 0.4, low.bottom, low.right, low.top)
    rect(metal, drop - 0.4, low.bottom, drop + 0.4, y2)
    return drop


cap = {name: decoupling[name].bottom for name in decoupling}
drops = {"vb1": [bias("xrb1", 10.0, cap["xcb1"].top + 1.6, "xcb1", "vb1")],
         "vcas": [bias("xrc1", cap["xcc1"].left + 10.0, cap["xcc1"].top + 1.6, "xcc1", "vcas"),
                  bias("xrc2", cap["xcc2"].right + 1.4, cap["xcc2"].bottom + 10.0, "xcc2", "vcas", True),
                  bias("xrc3", cap["xcc3"].right + 1.4, cap["xcc3"].bottom + 10.0, "xcc3", "vcas", True)],
         "vb23": [bias("xrb2", cap["xcb2"].left + 10.0, cap["xcb2"].top + 1.6, "xcb2", "vb23"),
                  bias("xrb3", cap["xcb3"].left + 2.0, cap["xcb3"].top + 1.6, "xcb3", "vb23")]}
for net, xs in drops.items():
    metal, y1, y2 = TRACK[net]
    left = min(xs) - 2.0
    rect(metal, left, y1, max(xs) + 0.4, y2)
    stack(metal, "TopMetal2", left - 1.0, y1 - 0.4, left + 1.4, y2 + 2.4)
    port("TopMetal2", net, left - 0.8, y1, left + 1.2, y2 + 2.0)

# OUTPUT
edge = series[3].plate.right + 1.64
rect("Metal5", series[3].bottom.right - 0.3, 6.0, edge + 2.1, 10.0)
stack("Metal5", "TopMetal2", edge, 6.0, edge + 2.1, 10.0)
port("TopMetal2", "out", edge + 0.05, 6.2, edge + 2.05, 9.8)

# CURRENT AND IR DROP
# Every sized element against its limit at the stage currents with margin,
# and each path's drop from its pin at the stage currents themselves.
paths = {}
for path, what, current, capacity, ohm in ledger:
    paths.setdefault(path, []).append((what, current, capacity, ohm))
for path, elements in sorted(paths.items()):
    drop = sum(ohm * current / MARGIN for _, current, _, ohm in elements)
    ratio, what = max((current / capacity, what) for what, current, capacity, _ in elements)
    print(f"lna_core {path}: at most {ratio:.2f} of the current limit ({what}), {drop:.1f} mV from its pin")
    if ratio > 1.0:
        fail(f"lna_core: {what} of {path} carries {ratio:.2f} of its current limit")
    if drop > IR_LIMIT_MV:
        fail(f"lna_core: {path} drops {drop:.1f} mV, over {IR_LIMIT_MV} mV")

# CONTACT HEADS
for name, current, count in heads_ledger:
    ratio = current / (count * CONTACT_MA)
    print(f"lna_core {name} heads: {current:.2f} mA through {count} contacts each, {ratio:.2f} of the current limit")
    if ratio > 1.0:
        fail(f"lna_core: the heads of {name} carry {ratio:.2f} of their contact limit")

canvas.write(output)  # noqa: F821

LNA core layout
===============

The LNA core is drawn by ``layout/lna_core.py`` in 230.4 x 92.8 um. Row 1
runs along the bottom edge and holds the three cascode pairs, the series
capacitors between them and every coil-side pin. Each pair is turned so that
its strips run upright, the lower device's base on the left and the upper
device's collector on the right, and every strip ends just above the bottom
edge. The base, emitter and collector pins therefore sit right under their
strips, and each series capacitor sits between the collector it takes and
the base it feeds. The interstage couplers xk12 and xk23 (6 um) sit at the
right of 16.3 um slots, so the collector's TopMetal1 reaches across the slot
to the top plate, the wiring around them keeps its place, and the Metal5
link from xk23's bottom plate to the stage-3 base starts at least 1 um
inside that plate. A TopMetal1 supply strap crosses the core at 24 to 29 um,
the decoupling capacitors of the coil cold ends sit above it in row 2, the
stage-2 and stage-3 cascode decoupling above those in row 3, and the bias
tracks run along the top edge.

The feed resistors xs1 to xs3 (rsil, 8 and 12 um wide) stand on the load
landings of their stages at 23 um and run up under the supply strap into
row 2, where only Metal1 to Metal4 pass under the capacitors. The load head
of each goes straight down into its landing on Metal5. The supply head
reaches the strap on a Metal4 plate over the body, which takes Via4 and
TopVia1 all across the strap.

The left corner holds the input: xcb1 decouples the cold end of the
transformer primary right at the vfb1 pin, then come the in pin and xcin.
The stage-2 base reaches xk12 through the top plate of xcf2, which sits
between them. The stage-3 emitter d3 comes down on a wide Metal3 strap to
xre3 under the pair, and e3 leaves from its other head.

xre3 is 12 um wide and fills the space under the stage-3 pair from the b3
stack to the c3 strap. The stage-3 base therefore leaves its strip sideways
on Metal1, between the pad on the d3 head and the strips, to a stack on the
left, and a TopMetal2 strap comes down from that stack to the b3 pin. The
stage-3 strips start 3.3 um above the xre3 body (EXT.c) and end 2 um below
the row-2 capacitors, whose plates cover the top 0.4 um of the device
outlines.

Pins
----

Every pin is on top metal, and the coil-side pins sit at the bottom edge.

====================================== ====== ==========
Pins                                   Edge   Metal
====================================== ====== ==========
vfb1, in, b1                           bottom TopMetal2
e1                                     bottom TopMetal1
c1, vl1, vfb2, b2, e2, c2, vl2         bottom TopMetal2
vfb3, b3, e3, c3, vl3                  bottom TopMetal2
out                                    right  TopMetal2
vcc                                    right  TopMetal1
gnd                                    left   TopMetal2
vb1, vcas, vb23                        top    TopMetal2
====================================== ====== ==========

e1 is the TopMetal1 strap straight over the two middle emitter fingers of
xq1, where the drawn secondary is to join it.

DC paths
--------

Every path is sized for the worst-corner stage currents of the lna testbench
(5.0, 7.9 and 7.8 mA) with 25 % margin, and its drop is worked at the
currents themselves. The script prints each path's worst element and its
drop, and stops if either is over its limit. The densities are those of the
process specification, section "Maximum Current Densities".

============ ==================================================== ====== =======
Path         Narrowest element or fewest cuts                     Ratio  Drop
============ ==================================================== ====== =======
vcc          TopMetal1 strap 5 um with 25.9 mA at the pin, then   0.41   8.9 mV
             TopVia1 x45 or x70 and Via4 x153 or x225 to a
             Metal4 plate of 8 or 12 um over each xs, Via1 to
             Via3 x57 or x87 on the supply head
vl1 to vl3   Via1 to Via4 x80 or x125 on the load head, TopVia1   0.49   8.4 mV
             x24 or x18, TopVia2 x3 or x2
c2, c3       Metal2 strap 6 um, Via1 x81 and x162, Via2 to Via4   0.82   6.4 mV
             x108, TopVia1 x35, TopVia2 x6
c1           Metal2 strap 4 um, Via1 x54, Via2 to Via4 x72        0.78   5.3 mV
m2           Via1 x81, Metal2 plate 11.1 um                       0.44   1.3 mV
e1           Via2 x24, Via3 and Via4 x72, TopVia1 x20             0.65   3.7 mV
e2           Via2 x69, Via3 and Via4 x135, TopVia1 x45,           0.59   3.9 mV
             TopVia2 x6
d3           Via1 x29 on the head, Via2 x87, Metal3 strap 6 um,   0.84   4.9 mV
             Via2 x138 along the strip
e3           Via1 x29 on the head, Via2 to Via4 x87, TopVia1      0.84   7.8 mV
             x20, TopVia2 x4
============ ==================================================== ====== =======

The ratio is the worst element's current with margin over its limit, and the
drop is the whole path's at the stage current.

The kit's rsil cell draws the contacts of each head as one bar, which we
count as the minimum contacts that its length (w - 0.14 um) holds at the
least space, 0.3 mA each. The script prints the heads apart from the paths,
and stops on any over its limit.

====== ========= ========== =========== =====
Device w         Contacts   Current     Ratio
====== ========= ========== =========== =====
xs1    8 um      23         6.25 mA     0.91
xs2    12 um     35         9.88 mA     0.94
xs3    12 um     35         9.75 mA     0.93
xre3   12 um     35         9.75 mA     0.93
====== ========= ========== =========== =====

Vias cover every head end to end, so that no head metal carries its current
along the head. On the xs heads the pads are as tall as the room between the
landing and the strap allows. On xre3, Via1 stands on the head itself in one
row and Metal2 to Metal4 take three rows in line with it, because every
square micron on d3 and e3 loads the emitter node that the 150 pH emitter
coil tunes. Below the stage-3 strips the d3 strap widens on Metal3 to the
right end of the head, to spread its current along it.

The collector straps take the current all along the upper device and carry
it down to the pin stack, because neither the 0.44 um collector strip nor
the 1.55 um emitter strip of npn13G2 can carry it along its length. The
emitter stacks leave no more fingers outside them than the strip beside can
carry.

The wiring testbench, ``signoff sim signoff/receiver.toml wiring --corner
CORNER``, judges the drawn wiring and the resistor heads with the simulated
currents:

========== ===== ================================================ =======
Corner     Ratio Worst place                                      Drop
========== ===== ================================================ =======
fast_cold  0.66  xs1 heads, 4.56 mA through 23 contacts. Wiring   7.36 mV
                 0.57, the Metal1 pads on the xs1 heads
slow_hot   0.70  xre3 heads, 7.36 mA through 35 contacts. Wiring  7.65 mV
                 0.67, the Metal5 under the xs3 load pad, which
                 carries part of the current sideways to the vl3
                 landing
========== ===== ================================================ =======

Routes
------

The route R and L of each RF pin, from ``lumen.routes``, with the rsil at
their present sizes and, where it differs, before:

===== ================ ================ ====== ================ ================
Pin   Now              Before           Pin    Now              Before
===== ================ ================ ====== ================ ================
in    0.93 ohm, 4.8 pH                  c2     0.91 ohm, 5.8 pH
b1    0.77 ohm, 3.9 pH                  vl2    0.58 ohm, 19 pH  0.64 ohm, 20 pH
vfb1  0.56 ohm, 2.8 pH                  b3     0.82 ohm, 6.7 pH 1.12 ohm, 4.9 pH
e1    0.76 ohm, 3.9 pH                  vfb3   0.44 ohm, 24 pH
c1    1.23 ohm, 4.4 pH                  e3     1.04 ohm, 4.1 pH 1.00 ohm, 5.3 pH
vl1   0.66 ohm, 19 pH  0.64 ohm, 20 pH  c3     1.19 ohm, 7.9 pH 1.18 ohm, 7.6 pH
b2    0.77 ohm, 3.9 pH                  vl3    0.76 ohm, 26 pH  0.84 ohm, 26 pH
vfb2  0.43 ohm, 19 pH                   out    0.92 ohm, 4.3 pH
e2    0.52 ohm, 6.1 pH
===== ================ ================ ====== ================ ================

Before the core was drawn in one row, every route was 10 to 20 ohm and 14 to
75 pH.

The cold-end pins vl1 to vl3, vfb2 and vfb3 reach their decoupling
capacitors in row 2 on TopMetal2 corridors about 30 um long, which cross the
series capacitors below. That is where their 19 to 26 pH comes from.

The stage-3 strips moved up 1.8 um with the longer xre3, so the b3 and c3
routes are longer (b3 6.7 pH against 4.9 pH). b3 now comes down on TopMetal2
rather than Metal1, which takes 0.3 ohm off it. Note that ``lumen.routes`` takes every rectangle along its long side,
so a Metal1 pad under a 12 um head counts as 12 um of Metal1. The e3 pad
under xre3 was first drawn that way, at 0.87 ohm and 5.8 pH. With Via1 on the
head itself it is 1.04 ohm and 4.1 pH.

Wiring capacitance
------------------

Total coupling capacitance of each RF node in the extracted netlist (fF),
with the rsil at their present sizes and before:

====== ==== ====== ====== ==== ====== ====== ==== ======
Node   Now  Before Node   Now  Before Node   Now  Before
====== ==== ====== ====== ==== ====== ====== ==== ======
in     8.3  8.3    b2     21.1 21.1   b3     15.7 15.8
b1     10.8 10.8   vfb2   15.3 15.3   vfb3   17.4 17.3
vfb1   8.9  8.9    e2     10.8 10.8   e3     7.3  6.2
e1     7.3  7.3    c2     19.0 19.0   c3     24.7 24.2
c1     13.9 13.9   vl2    23.7 22.4   vl3    20.5 19.0
vl1    18.9 20.2                      out    8.3  7.8
====== ==== ====== ====== ==== ====== ====== ==== ======

The RF nodes have 252 fF against 248 fF before. The core's total rose from
380 to 440 fF, nearly all of it between vcc, gnd and the bodies of xs1 to
xs3, which Magic extracts as nodes of their own (45 fF together). The inner
emitter node d3 has 20.5 fF against 19.7 fF, 2.9 fF of it to b3.

Results
-------

The lna testbench on the extracted core with the new routes,
``signoff sim signoff/lna_core.toml lna --corner CORNER``, with the single
interstage tanks of that time (``doc/notes/lna.rst`` gives the present
figures):

=========== ========== ========== ========= ======== ======== ====================
Corner      S11 78-88  S11 75-92  S21 82    NF 82    mu min   Stage currents
            GHz (dB)   GHz (dB)   GHz (dB)  GHz (dB) 1-200    (mA)
=========== ========== ========== ========= ======== ======== ====================
tt          -15.0      -13.0      22.1      5.28     1.014    4.44, 6.80, 6.90
slow_hot    -14.5      -12.6      16.8      7.44     1.020    4.24, 7.51, 7.47
fast_cold   -18.5      -13.4      19.6      3.84     1.010    4.59, 5.71, 5.93
=========== ========== ========== ========= ======== ======== ====================

With xs and xre3 at their old sizes the same testbench gave 22.41, 17.14 and
20.99 dB of S21 at 82 GHz, against 22.05, 16.76 and 19.55 dB now. Most of
the loss comes from xre3 itself. With xre3 set back to w = 8 um and
l = 3.5 um in the extracted netlist of this layout, S21 is 22.35, 17.05 and
20.62 dB, because the kit's rsil model puts an area and perimeter
capacitance on d3 and e3 that grows with the body, and the emitter node is
tuned by its coil. The layout costs the rest (0.1 dB at tt and slow_hot,
0.4 dB at fast_cold). The upper band moves most. At fast_cold S21 is
32.0 dB at 92 GHz against 30.8 dB before.

At tt the same core with every route R and L set to zero gave 4.70, 7.22
and 7.58 mA with the old rsil sizes. The route resistance in the emitters
and bases takes the stage currents 5 to 9 % down, because the bias does not
see it.

Failures met
------------

- xre3 under the stage-3 pair first failed pSD.i, CntB.c, CntB.j and
  npnG2.d1: its poly head reached the npn's Activ ring and came within 0.9 um
  of TRANS. Moving it down then failed EXTB.c (0.31 um from the npn's pSD).
  The stage-3 strips now start 3.3 um above the top of the xre3 body, which
  puts the npn's pSD 0.34 um from the resistor's EXTBlock.
- The top plate of cmim is inset from the MIM by -0.04 to 0.55 um depending
  on its side, so spacings worked from a fixed inset failed TM1.b. The plate
  is now read back from the placed PCell.
- A TopMetal1 tab narrower than the stack it joined left a 1.46 um notch
  (TM1.b) between xcf2's plate and the b2 stack. Tabs now take the full
  height of the stack's top metal.
- Stacks centred on boxes whose centre was off the 5 nm grid put every cut
  and metal off grid. Boxes are now centred on the grid.
- A 5 nm step between the e1 pin and its stack's TopMetal1 made
  ``lumen.routes`` split the strap into slivers, drop them and report no
  path from the pin. Pins now cover the stack's top metal.
- xrf2 first sat inside the upper npn's pSD (pSD.b, EXTB.c). It now sits
  beside the device.
- LVS found vfb1 shorted to vb1 and vfb2 to vb23: the bias drop on Metal4
  crossed the stack on the resistor's other head. Drops now leave their head
  sideways.
- LVS found xcin's top plate off b1 (a missing tab), and later the ground
  split in two when xcb1 moved into row 1. xcb1 now reaches xcc1 on Metal5
  along the top of row 1.
- A ground bridge between xcb3 and xd3 touched the stage-3 cascode-base
  stack. It now starts above the stack.
- The stage-3 load landing met xko's taller plate (M5.b, TM1.b, MIM.e). It
  now stays beside the plate, with two TopVia2 cuts instead of three.
- Overlapping via arrays on the xrd head and the taller load pad failed V1.a
  and V1.b. The load pad now covers the head with one array.
- With vfb1 on a 22 pH corridor to xcb1 in row 2, S11 was -8.4 dB at tt.
  xcb1 moved into row 1 at the pin, where the route is 2.8 pH.
- The wiring testbench found 1.13 of the Metal1 limit in the 2 um tall pad
  on each xs supply head, which hands the head's current sideways to the
  vias. The pads were made taller, on Metal1 and Metal2 under the row-2
  capacitors, until the resize below replaced them.
- The heads of xs1 to xs3 (w = 2 um) carried 3.5 to 5.5 times the contact
  limit with margin, and those of xre3 (w = 8 um) 1.4 times. The devices are
  now 8 and 12 um wide, and xs1 to xs3 moved from under the strap to stand on
  their landings.
- A 12 um xre3 at the old place ran into the c3 strap on its right, and
  moved left under the b3 lead, which used to come straight down from the
  strip. The lead now crosses over the d3 head.
- The wiring testbench then found 1.10 of the Metal3 limit at fast_cold in
  the d3 pad right of the strap, where the via stack's Metal3 is only 1.0 um
  tall and carried half the head's current sideways. The d3 strap now widens
  on Metal3 to the end of the head, up to 0.4 um below the strips.
- With b3 on a full Metal1 to TopMetal2 column and full-height pads on both
  xre3 heads, S21 at 82 GHz fell to 16.1 dB at slow_hot. b3 had 3.9 fF more,
  and d3 and e3 2.5 fF each. b3 now reaches its pin on TopMetal2 alone from
  the one stack at the lead, and the xre3 heads take Via1 in one row.

Open items
----------

- S21 at 82 GHz is 0.3 to 1.4 dB below its value with the old rsil sizes,
  most of it from the model capacitance of the larger xre3 on the emitter
  node (see Results). ``circuits/lna.sp`` is tuned for the old xre3.
- The cold-end routes vl1 to vl3, vfb2 and vfb3 add 19 to 26 pH to their
  coils, and ``circuits/lna.sp`` is tuned for none.
- The stage-2 and stage-3 cascode bases reach xcc2 and xcc3 in row 3 on
  TopMetal2 risers of about 40 and 30 um. They are inner nets, so no route
  L is simulated for them.
- The picture of the core in ``doc/layout`` still shows the old layout.

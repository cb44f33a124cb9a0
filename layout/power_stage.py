"""Power stage layout"""

import sys

import klayout.db as db

# SKY130 layers (GDS layer, datatype)
NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
HVI = (75, 20)
NPC = (95, 20)
PIN = {M1: (68, 16), M2: (69, 16), M3: (70, 16), M4: (71, 16)}
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

GRID = 0.005


def snap(v):
    return round(v / GRID) * GRID


class Drawing:
    """One cell of the layout, with rectangles in micrometres."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        li = self.layout.layer(*layer)
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(li).insert(db.DBox(x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def pin(self, layer, name, x0, y0, x1, y1):
        """A port: pin shape and label on the same metal."""
        self.box(PIN[layer], x0, y0, x1, y1)
        li = self.layout.layer(*LABEL[layer])
        self.cell.shapes(li).insert(db.DText(name, db.DTrans(db.DVector(snap((x0 + x1) / 2), snap((y0 + y1) / 2)))))

    def place(self, other, x, y, rot=0, mirror=False):
        t = db.DTrans(rot, mirror, db.DVector(snap(x), snap(y)))
        self.cell.insert(db.DCellInstArray(other.cell.cell_index(), t))


# Contacts and vias
# Each cut is the rule's size; the metal around it takes the larger of the two
# enclosures on every side, so a cut may sit at any place on a strip.

def cuts(d, layer, size, space, x0, y0, x1, y1, margin):
    """Fill the box, less margin on every side, with cuts; returns their count."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1)
    sx = snap(x0 + ((x1 - x0) - (nx * size + (nx - 1) * space)) / 2)
    sy = snap(y0 + ((y1 - y0) - (ny * size + (ny - 1) * space)) / 2)
    for i in range(nx):
        for j in range(ny):
            d.box(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)
    return nx * ny


def via1(d, x0, y0, x1, y1):
    """met1 to met2 over a box at least 0.32 um on each side."""
    d.box(M1, x0, y0, x1, y1)
    d.box(M2, x0, y0, x1, y1)
    cuts(d, VIA1, 0.15, 0.17, x0, y0, x1, y1, 0.085)


def via2(d, x0, y0, x1, y1):
    """met2 to met3 over a box at least 0.38 um on each side."""
    d.box(M2, x0, y0, x1, y1)
    d.box(M3, x0, y0, x1, y1)
    cuts(d, VIA2, 0.2, 0.2, x0, y0, x1, y1, 0.09)


def via3(d, x0, y0, x1, y1):
    """met3 to met4 over a box at least 0.38 um on each side."""
    d.box(M3, x0, y0, x1, y1)
    d.box(M4, x0, y0, x1, y1)
    cuts(d, VIA3, 0.2, 0.2, x0, y0, x1, y1, 0.09)


def strap(d, strips, layer, y0, y1):
    """Join met1 strips by a bar from y0 to y1: on met1 the strips reach it,
    on met2 a via sits on each strip where the bar crosses it."""
    x0 = min(s[0] for s in strips)
    x1 = max(s[2] for s in strips)
    if layer == M1:
        for s in strips:
            d.box(M1, s[0], min(s[1], y0), s[2], max(s[3], y1))
        return d.box(M1, x0, y0, x1, y1)
    for s in strips:
        via1(d, s[0], y0, s[2], y1)
    return d.box(M2, x0, y0, x1, y1)


# Transistors
# A device is drawn with its gates vertical and its source and drain strips
# between them, the first strip at x. Fingers share their strips; the gates
# meet in a poly bar above the diffusion, contacted to met1 at each gate.
# Strip and bar placements follow licon.11 (0.055 to the gate), poly.8 (0.13
# endcap), licon.14 (0.19 from a poly contact to diffusion) and npc.5.

SD = 0.45          # source or drain strip length between gates
ENDCAP = 0.2       # poly past the diffusion at the bottom
BAR_GAP = 0.2      # diffusion to the poly bar


def mos(d, x, y, kind, w, l, nf=1, hv=False):
    """Draw one transistor with its lower left diffusion corner at (x, y).

    kind is 'n' or 'p'. Returns the met1 boxes: 'g' (the gate bar), 'sd'
    (strips from left to right; even ones are the source side), and 'box'
    (the device's extent without implants or wells).
    """
    wf = snap(w / nf)
    xs = [x + i * (SD + l) for i in range(nf + 1)]
    length = (nf + 1) * SD + nf * l
    d.box(DIFF, x, y, x + length, y + wf)
    implant = NSDM if kind == 'n' else PSDM
    d.box(implant, x - 0.125, y - 0.125, x + length + 0.125, y + wf + 0.125)

    # gates and the poly bar with its contacts
    bar0 = y + wf + BAR_GAP
    bar1 = bar0 + 0.35
    gates = []
    for i in range(nf):
        g0 = x + SD + i * (SD + l)
        d.box(POLY, g0, y - ENDCAP, g0 + l, bar0)
        gates.append(g0 + l / 2)
    bx0 = min(gates[0] - 0.165, x + SD)
    bx1 = max(gates[-1] + 0.165, x + SD + nf * l + (nf - 1) * SD)
    d.box(POLY, bx0, bar0, bx1, bar1)
    lc0 = bar0 + 0.09
    for g in gates:
        d.box(LICON, g - 0.085, lc0, g + 0.085, lc0 + 0.17)
        d.box(MCON, g - 0.085, lc0, g + 0.085, lc0 + 0.17)
    d.box(NPC, gates[0] - 0.185, lc0 - 0.1, gates[-1] + 0.185, lc0 + 0.27)
    d.box(LI, gates[0] - 0.165, lc0, gates[-1] + 0.165, lc0 + 0.17)
    g = d.box(M1, gates[0] - 0.2, lc0 - 0.03, gates[-1] + 0.2, lc0 + 0.2)

    # source and drain strips
    sd = []
    n = max(1, int((wf - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    c0 = y + (wf - (n * 0.17 + (n - 1) * 0.17)) / 2
    for xi in xs:
        cx = xi + SD / 2
        for j in range(n):
            cy = c0 + j * 0.34
            d.box(LICON, cx - 0.085, cy, cx + 0.085, cy + 0.17)
        top = c0 + (n - 1) * 0.34 + 0.17
        cuts(d, MCON, 0.17, 0.19, cx - 0.085, c0, cx + 0.085, top, 0.0)
        d.box(LI, cx - 0.085, c0 - 0.08, cx + 0.085, top + 0.08)
        sd.append(d.box(M1, cx - 0.16, min(c0 - 0.06, y + wf / 2 - 0.2), cx + 0.16, max(top + 0.06, y + wf / 2 + 0.2)))

    ext = (x, y - ENDCAP, x + length, bar1)
    if hv:
        d.box(HVI, ext[0] - 0.3, ext[1] - 0.3, ext[2] + 0.3, ext[3] + 0.3)
    return {'g': g, 'sd': sd, 'box': ext}


def tap(d, x0, y0, x1, kind, hv=False):
    """A horizontal tap strip 0.41 um high from (x0, y0) to x1, with met1 over it.

    kind 'p' ties a p-well or the substrate, 'n' an n-well.
    """
    y1 = y0 + 0.41
    d.box(TAP, x0, y0, x1, y1)
    d.box(PSDM if kind == 'p' else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts(d, LICON, 0.17, 0.17, x0, y0, x1, y1, 0.12)
    cuts(d, MCON, 0.17, 0.19, x0, y0, x1, y1, 0.12)
    d.box(LI, x0 + 0.04, y0 + 0.12, x1 - 0.04, y1 - 0.12)
    m = d.box(M1, x0, y0 + 0.06, x1, y1 - 0.06)
    if hv:
        d.box(HVI, x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)
    return m


# MIM capacitor
# capm over a met3 bottom plate (capm.3: 0.14 enclosure), the top plate
# reached from met4 through via3 (capm.4: 0.14 inside capm).

def mim(d, x, y, w, l, rows=None):
    """Capacitor w by l with its capm lower left corner at (x, y).

    rows, if given, is the pitch of horizontal via3 rows in place of a full
    array. Returns the met3 bottom plate and the met4 top-plate box.
    """
    d.box(CAPM, x, y, x + w, y + l)
    bottom = d.box(M3, x - 0.5, y - 0.5, x + w + 0.5, y + l + 0.5)
    if rows is None:
        cuts(d, VIA3, 0.2, 0.2, x + 0.34, y + 0.34, x + w - 0.34, y + l - 0.34, 0.0)
    else:
        count = int((l - 0.68 - 0.2) / rows) + 1
        start = y + (l - (count - 1) * rows - 0.2) / 2
        for k in range(count):
            cuts(d, VIA3, 0.2, 0.2, x + 0.34, start + k * rows, x + w - 0.34, start + k * rows + 0.2, 0.0)
    top = d.box(M4, x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    return bottom, top


# Cell interface
# The switch cells sit side by side in one row and share five met3 rails that
# run through the bottom of every cell, so that abutting cells join them.
# Rails are 1 um high; nothing else of a cell's met3 lies below RAIL_TOP.
RAILS = {'sub': 0.5, 'gnd': 2.0, 'vout': 3.5, 'vmax': 5.0, 'hold': 6.5}
RAIL_HEIGHT = 1.0
RAIL_TOP = 8.5
EDGE = 3.2         # wells and deep n-well stay this far inside the left and right cell edges


def rails(d, width, labels):
    """Draw the five rails across a cell of the given width."""
    pins = {}
    for name, y in RAILS.items():
        pins[name] = d.box(M3, 0, y, width, y + RAIL_HEIGHT)
        if labels:
            d.pin(M3, name, *pins[name])
    return pins


# Bootstrapped switch cell
# The isolated p-well holds the main switch at its top, so that a and b leave
# the cell upwards after a few micrometres. The PMOS on top sit in the wide
# lower side of the n-well ring, the substrate NMOS in a row between the ring
# and the rails, and the inverter under the rails. The bootstrap capacitor
# covers the p-well, whose own net is its bottom plate.

def via1_pad(d, x, y0, y1):
    """via1 0.4 um wide, centred on x."""
    box = (x - 0.2, y0, x + 0.2, y1)
    via1(d, *box)
    return box


def strip_via(d, strip):
    """via1 along a source or drain strip."""
    box = (strip[0], strip[1] + 0.04, strip[2], strip[3] - 0.04)
    via1(d, *box)
    return box


def gate_via(d, device):
    """via1 on the middle of a gate bar, reaching up from its lower edge; returns its centre."""
    x0, y0, x1, _ = device['g']
    xc = (x0 + x1) / 2
    via1(d, xc - 0.16, y0, xc + 0.16, y0 + 0.32)
    return xc


def extend_down(d, strip, y):
    """Extend a met1 strip down to y."""
    d.box(M1, strip[0], y, strip[2], strip[1] + 0.1)


def isolated_well(d, left, bottom, right, top, inner_bottom):
    # deep n-well under an n-well ring, whose lower side reaches inner_bottom
    d.box(DNWELL, left + 0.4, bottom + 0.4, right - 0.4, top - 0.4)
    d.box(NWELL, left, bottom, right, inner_bottom)
    d.box(NWELL, left, top - 1.6, right, top)
    d.box(NWELL, left, bottom, left + 1.6, top)
    d.box(NWELL, right - 1.6, bottom, right, top)


def switch_cell(layout, labels=False):
    width, height = 24.0, 27.0
    d = Drawing(layout, 'power_stage_switch')
    pins = rails(d, width, labels)

    # Set the rows
    row = 9.0                 # substrate NMOS, diffusion bottom
    ring = 12.2               # n-well ring, outer lower edge
    pmos = ring + 1.6         # PMOS in the ring's lower side
    well_bottom = ring + 3.5  # p-well, inner lower edge of the ring
    main = well_bottom + 2.7  # main switch

    # Draw the deep n-well, its ring and the HV marker
    left, right, ring_top = 3.8, 20.2, 23.6
    isolated_well(d, left, ring, right, ring_top, well_bottom)
    d.box(HVI, left - 0.6, 8.4, right + 0.6, ring_top + 0.6)

    # Place the main switch, sources joined below it
    switch = mos(d, 6.5, main, 'n', 10, 0.5, nf=4)
    strips = switch['sd']
    source_bar = d.box(M1, 4.595, main - 1.3, 11.985, main - 0.3)
    for s in strips[0::2]:
        extend_down(d, s, main - 0.3)

    # Run a up the left and b straight up to the top edge
    via1(d, 4.595, source_bar[1], strips[0][2], source_bar[3])
    strip_via(d, strips[0])
    a_pin = d.box(M2, 4.595, source_bar[1], strips[0][2], height)
    for s in strips[1::2]:
        strip_via(d, s)
    b_pin = d.box(M2, strips[1][0], strips[1][1], strips[3][2], height)

    # Place the well switch and the pgate keeper beside it
    well_on = mos(d, 11.6, main, 'n', 1, 0.5)
    keep = mos(d, 13.9, main, 'n', 0.42, 1)
    extend_down(d, well_on['sd'][0], main - 0.3)

    # Tie the p-well to well
    well_tap = tap(d, 5.9, well_bottom + 0.5, 14.9, 'p')
    extend_down(d, well_on['sd'][1], well_tap[1])
    extend_down(d, keep['sd'][0], well_tap[1])

    # Carry the gate from the switch's bar to the small gates and a met2 riser
    gate_bar = switch['g']
    gate_x = 17.575
    d.box(M1, gate_bar[0], gate_bar[1], gate_x + 0.2, gate_bar[3])
    via1_pad(d, gate_x, gate_bar[1] - 0.06, gate_bar[3] + 0.11)
    for m in (well_on, keep):
        d.box(M1, m['g'][0], m['g'][1], m['g'][2], gate_bar[3])

    # Place the PMOS in the ring and tie it to top
    pgate_off = mos(d, 12.8, pmos, 'p', 1, 0.5)
    lift = mos(d, 16.4, pmos, 'p', 1, 0.5)
    charge = mos(d, 18.3, pmos, 'p', 1, 0.5)
    d.box(PSDM, lift['box'][2], pmos - 0.125, charge['box'][0], pmos + 1.125)
    top_tap = tap(d, 12.5, ring + 0.45, 19.7, 'n')
    for s in (pgate_off['sd'][0], lift['sd'][0], charge['sd'][0]):
        extend_down(d, s, top_tap[1])

    # Join pgate: keeper drain, lift gate, pull-up drain
    keep_drain = keep['sd'][1]
    d.box(M1, keep_drain[0], ring + 1.0, keep_drain[2], keep_drain[3])
    d.box(M1, keep_drain[0], lift['g'][1], lift['g'][2], lift['g'][3])
    channel = d.box(M1, pgate_off['sd'][1][0], ring + 1.0, keep_drain[2], ring + 1.3)
    extend_down(d, pgate_off['sd'][1], channel[1])
    pgate_x = 14.8
    via1_pad(d, pgate_x, ring + 0.95, ring + 1.35)

    # Bring the gate down on met2 to the lift drain and the PMOS gates
    low = 12.4                # met2 jogs between the ring and the substrate row
    d.box(M2, gate_x - 0.2, low, gate_x + 0.2, gate_bar[3] + 0.11)
    strip_via(d, lift['sd'][1])
    gate_via(d, pgate_off)
    gate_via(d, charge)
    d.box(M2, pgate_off['g'][0] + 0.04, pmos + 1.26, charge['g'][2] - 0.04, pmos + 1.7)

    # Feed vout to the charge PMOS down the right side
    feed = strip_via(d, charge['sd'][1])
    d.box(M2, feed[0], feed[1], 20.3, feed[1] + 0.4)
    d.box(M2, 19.9, 3.8, 20.3, feed[1] + 0.4)
    via2(d, 19.9, 3.8, 20.3, 4.2)

    # Place the substrate row
    well_hold = mos(d, 4.2, row, 'n', 0.42, 0.5)
    well_off = mos(d, 6.6, row, 'n', 0.42, 1)
    pgate_on = mos(d, 9.5, row, 'n', 2, 0.5)
    gate_hold = mos(d, 12.0, row, 'n', 0.42, 1)
    gate_off = mos(d, 15.0, row, 'n', 2, 1)
    cascode = mos(d, 18.0, row, 'n', 2, 0.5)

    # Join the gnd sources under the row and drop to the gnd rail
    gnd_bus = d.box(M1, 3.5, 8.2, 16.835, 8.6)
    for s in (well_hold['sd'][0], well_off['sd'][0], gate_hold['sd'][0], gate_off['sd'][1]):
        extend_down(d, s, gnd_bus[1])
    via1(d, 3.5, 8.2, 3.9, 8.6)
    d.box(M2, 3.5, 2.3, 3.9, 8.6)
    via2(d, 3.5, 2.3, 3.9, 2.7)

    # Join well over the row, up to the p-tap and out to the capacitor plate
    over = (11.8, 12.1)       # met2 over the row's gate bars
    for s in (well_hold['sd'][1], well_off['sd'][1], pgate_on['sd'][0]):
        c = strip_via(d, s)
        d.box(M2, c[0], c[1], c[2], over[1])
    d.box(M2, 3.0, over[0], pgate_on['sd'][0][2], over[1])
    via2(d, 3.0, over[0] - 0.1, 3.4, over[1])
    via1(d, 8.0, well_tap[1] - 0.06, 8.4, well_tap[1] + 0.34)
    d.box(M2, 8.0, over[0], 8.4, well_tap[1] + 0.34)

    # Join clamp over the row
    for s in (gate_hold['sd'][1], gate_off['sd'][0], cascode['sd'][0]):
        c = strip_via(d, s)
        d.box(M2, c[0], c[1], c[2], over[1])
    d.box(M2, gate_hold['sd'][1][0], over[0], cascode['sd'][0][2], over[1])

    # Bring pgate down to its pull-down and the gate to the cascode
    c = strip_via(d, pgate_on['sd'][1])
    d.box(M2, c[0], c[1], c[2], low + 0.4)
    d.box(M2, c[0], low, pgate_x + 0.2, low + 0.4)
    d.box(M2, pgate_x - 0.2, low, pgate_x + 0.2, ring + 1.35)
    c = strip_via(d, cascode['sd'][1])
    d.box(M2, gate_x - 0.2, low, c[2], low + 0.4)
    d.box(M2, c[0], c[1], c[2], low + 0.4)

    # Drop hold, off and vmax from the gate bars
    hold_line = d.box(M1, 4.74, 7.66, 13.11, 7.98)
    off_line = d.box(M1, 7.39, 7.08, 16.11, 7.4)
    for m, line in ((well_hold, hold_line), (gate_hold, hold_line), (well_off, off_line), (gate_off, off_line)):
        xc = gate_via(d, m)
        d.box(M2, xc - 0.16, line[1], xc + 0.16, m['g'][1] + 0.32)
        via1(d, xc - 0.16, line[1], xc + 0.16, line[3])
    xc = (well_hold['g'][0] + well_hold['g'][2]) / 2
    d.box(M2, xc - 0.16, 6.6, xc + 0.16, hold_line[3])
    via2(d, xc - 0.2, 6.6, xc + 0.2, 7.0)
    xc = gate_via(d, cascode)
    d.box(M2, xc - 0.16, 5.3, xc + 0.16, cascode['g'][1] + 0.32)
    via2(d, xc - 0.2, 5.3, xc + 0.2, 5.7)

    # Run on from the bottom edge to the pgate pull-down
    on_x = 11.4
    bar = pgate_on['g']
    d.box(M1, bar[0], bar[1], on_x + 0.2, bar[3])
    via1(d, on_x - 0.2, bar[1], on_x + 0.2, bar[1] + 0.32)
    on_pin = d.box(M2, on_x - 0.2, 0, on_x + 0.2, bar[1] + 0.32)

    # Place the LV inverter under the rails
    inv_n = mos(d, 13.0, 1.2, 'n', 0.42, 0.15)
    inv_p = mos(d, 13.0, 3.2, 'p', 0.84, 0.15)
    d.box(NWELL, 12.6, 2.85, 14.45, 5.6)
    vout_tap = tap(d, 13.0, 4.85, 14.05, 'n')
    for m in (inv_n, inv_p):
        d.box(M1, on_x - 0.2, m['g'][1], m['g'][2], m['g'][3])
        via1(d, on_x - 0.2, m['g'][1] - 0.05, on_x + 0.2, m['g'][3] + 0.05)

    # Tie the inverter to gnd and vout, and its output to the off line
    s = strip_via(d, inv_n['sd'][0])
    d.box(M2, s[0], s[1], s[2], 2.7)
    via2(d, 13.0, 2.3, 13.42, 2.7)
    s = strip_via(d, inv_p['sd'][0])
    via1(d, s[0], vout_tap[1] - 0.06, s[2], vout_tap[3] + 0.06)
    d.box(M2, s[0], s[1], s[2], vout_tap[3] + 0.06)
    via2(d, 13.0, 3.6, 13.42, 4.0)
    out = strip_via(d, inv_n['sd'][1])
    strip_via(d, inv_p['sd'][1])
    d.box(M2, out[0], out[1], out[2], off_line[3])
    via1(d, out[0], off_line[1], out[2], off_line[3])

    # Tie the substrate to sub, at the inverter and under the row
    tap(d, 12.6, 0.35, 14.9, 'p')
    via1(d, 14.4, 0.45, 14.8, 0.85)
    via2(d, 14.4, 0.5, 14.8, 0.9)
    tap(d, 5.6, 5.9, 10.6, 'p')
    via1(d, 9.4, 5.9, 9.8, 6.3)
    d.box(M2, 9.4, 0.6, 9.8, 6.3)
    via2(d, 9.4, 0.6, 9.8, 1.0)

    # Place the bootstrap capacitor over the p-well; take its top plate to the n-tap
    # The met3 of the via stack keeps the 1.2 um that the plate needs.
    _, top_plate = mim(d, 3.5, 9.3, 16, 16)
    d.box(M1, top_tap[2] - 0.1, top_tap[1], 21.9, top_tap[3])
    for v in (via1, via2, via3):
        v(d, 21.3, ring + 0.4, 21.9, ring + 1.0)
    d.box(M4, top_plate[2] - 0.5, ring + 0.4, 21.9, ring + 1.0)

    pins.update(a=a_pin, b=b_pin, on=on_pin, width=width, height=height)
    if labels:
        d.pin(M2, 'a', *a_pin)
        d.pin(M2, 'b', *b_pin)
        d.pin(M2, 'on', *on_pin)
    return d, pins


# Ground switch cell

class Flipped:
    """Draws into d mirrored about the line y = axis."""

    def __init__(self, d, axis):
        self.d = d
        self.axis = axis

    def box(self, layer, x0, y0, x1, y1):
        return self.d.box(layer, x0, 2 * self.axis - y0, x1, 2 * self.axis - y1)


def mos_down(d, x, y, kind, w, l, nf=1, hv=False):
    """mos() with its gate bar below the diffusion; (x, y) is still the lower left diffusion corner."""
    return mos(Flipped(d, y + snap(w / nf) / 2), x, y, kind, w, l, nf=nf, hv=hv)


def ground_switch_cell(layout, labels=False):
    d = Drawing(layout, 'power_stage_ground_switch')
    width = 23.0
    height = 32.0
    pins = rails(d, width, labels)

    # inverter and gate drivers
    d.box(NWELL, 3.3, 9.2, 6.0, 13.3)
    inv_p = mos_down(d, 4.5, 10.0, 'p', 0.84, 0.15)
    drive_p = mos_down(d, 4.5, 12.5, 'p', 0.42, 0.15)
    inv_n = mos_down(d, 6.8, 10.0, 'n', 0.42, 0.15)
    drive_n = mos_down(d, 6.8, 12.5, 'n', 2, 0.15, nf=2)
    hold_n = mos_down(d, 11.0, 12.5, 'n', 1, 0.5, hv=True)
    nwell_tap = tap(d, 3.5, 10.2, 4.1, 'n')
    sub_tap = tap(d, 6.8, 11.2, 10.2, 'p')

    # on from the bottom edge to both inverter gates
    pins['on'] = d.box(M2, 6.0, 0.0, 6.4, 9.8)
    via1(d, 6.0, 9.4, 6.4, 9.8)
    d.box(M1, inv_p['g'][0], inv_p['g'][1], inv_n['g'][2], inv_p['g'][3])

    # off from the inverter to both driver gates
    d.box(M1, inv_p['sd'][1][0], 10.15, inv_n['sd'][0][2], 10.4)
    d.box(M1, 6.05, 10.15, 6.35, drive_p['g'][3])
    d.box(M1, drive_p['g'][0], drive_p['g'][1], drive_n['g'][2], drive_p['g'][3])

    # vout to the nwell tap and the inverter source
    d.box(M1, 3.5, nwell_tap[1], inv_p['sd'][0][2], nwell_tap[3])
    via1(d, 3.5, 10.2, 3.9, 10.6)
    d.box(M2, 3.5, 3.7, 3.9, 21.0)
    via2(d, 3.5, 3.7, 3.9, 4.3)

    # gnd to the NMOS sources
    for x0, _, x1, _ in (drive_n['sd'][0], drive_n['sd'][2], hold_n['sd'][1]):
        via1(d, x0, 12.6, x1, 13.3)
    d.box(M2, drive_n['sd'][0][0], 12.8, hold_n['sd'][1][2], 13.2)
    x0, y0, x1, y1 = inv_n['sd'][1]
    via1(d, x0, y0, x1, y1)
    d.box(M2, x0, y0, 9.6, y1)
    d.box(M2, 9.2, 2.2, 9.6, 13.2)
    via2(d, 9.2, 2.2, 9.6, 2.8)

    # sub to the substrate tap
    via1(d, 9.8, 11.2, 10.2, 11.6)
    d.box(M2, 9.8, 0.7, 10.2, 11.6)
    via2(d, 9.8, 0.7, 10.2, 1.3)

    # g from the driver drains
    for strip in (drive_p['sd'][1], drive_n['sd'][1], hold_n['sd'][0]):
        d.box(M1, strip[0], strip[1], strip[2], 14.2)
    d.box(M1, drive_p['sd'][1][0], 13.8, hold_n['sd'][0][2], 14.2)
    via1(d, 10.8, 13.8, 11.4, 14.2)
    d.box(M2, 10.8, 13.8, 11.4, 22.0)

    # feed from the hold PMOS to the driver PMOS
    x0, y0, x1, y1 = drive_p['sd'][0]
    via1(d, x0, y0, x1, y1)
    d.box(M2, 4.525, y0, 4.925, 19.6)

    # isolated p-well: deep n-well and its n-well ring on vout
    isolated_well(d, 3.8, 17.6, width - 3.8, 30.5, 21.4)
    d.box(HVI, EDGE, 17.0, width - EDGE, 31.1)

    # hold PMOS in the ring, sources joined at the ring tap
    hold_p = mos_down(d, 6.0, 18.6, 'p', 6, 0.5, nf=4, hv=True)
    ring_tap = tap(d, 6.0, 20.6, 10.25, 'n', hv=True)
    for strip in hold_p['sd'][0::2]:
        d.box(M1, strip[0], strip[1], strip[2], ring_tap[3])
    for strip in hold_p['sd'][1::2]:
        via1(d, strip[0], 18.7, strip[2], 19.8)
    d.box(M2, 4.525, 18.9, hold_p['sd'][3][2], 19.6)
    d.box(M1, 3.5, ring_tap[1], 6.0, ring_tap[3])
    via1(d, 3.5, 20.6, 3.9, 21.0)

    # hold to both hold gates
    d.box(M1, hold_n['g'][2], hold_n['g'][1], 13.0, hold_n['g'][3])
    via1(d, 12.6, 11.95, 13.0, 12.35)
    d.box(M1, hold_p['g'][2], hold_p['g'][1], 13.0, hold_p['g'][3])
    via1(d, 12.6, 17.95, 13.0, 18.35)
    d.box(M2, 12.6, 6.7, 13.0, 18.35)
    via2(d, 12.6, 6.7, 13.0, 7.3)

    # main switch, gate bar down towards its driver
    main = mos_down(d, 6.2, 22.2, 'n', 40, 0.5, nf=8, hv=True)
    via1(d, 10.8, 21.6, 11.4, 22.0)
    d.box(M1, 10.8, main['g'][1], 11.4, main['g'][3])

    # a: sources into the p-well tap and a wide met1 strap
    well_tap = tap(d, 6.2, 27.7, 14.25, 'p', hv=True)
    for strip in main['sd'][0::2]:
        d.box(M1, strip[0], strip[1], strip[2], 28.8)
    via1(d, 6.2, 27.6, 14.25, 28.8)
    pins['a'] = d.box(M2, 6.2, 27.6, 14.25, height)

    # b: drains onto a met2 strap that turns up beside the switch
    for strip in main['sd'][1::2]:
        via1(d, strip[0], 22.6, strip[2], 26.8)
    d.box(M2, main['sd'][1][0], 22.6, 17.5, 26.8)
    pins['b'] = d.box(M2, 15.0, 22.6, 17.5, height)

    if labels:
        for name in ('a', 'b', 'on'):
            d.pin(M2, name, *pins[name])
    pins['width'] = width
    pins['height'] = height
    return d, pins


# Power stage
# The switch row sits at the bottom with the vmax selector and its
# decoupling capacitor at its left end. Seven met3 buses run above the row,
# and each switch reaches its two buses by met2 straps. The flying capacitors
# sit above the buses, each plate joined to its bus by a met4 strap.

# switch, its a and b nets, ground switch or not
SWITCHES = [
    ('sw1', 'vin', 't1', False), ('sw10', 'vin', 'b1', False), ('sw2', 'vin', 't2', False),
    ('sw11', 'vin', 'b2', False), ('sw5', 'vout', 't1', False), ('sw3', 'vout', 'b1', False),
    ('sw8', 'vout', 't2', False), ('sw4', 'vout', 'b2', False), ('sw6', 't2', 'b1', False),
    ('sw9', 'gnd', 'b1', True), ('sw7', 'gnd', 'b2', True),
]
BUSES = ['gnd', 'vout', 'vin', 'b1', 'b2', 't1', 't2']
BUS_HEIGHT = 3.0
BUS_PITCH = 4.5
FLYING = 158.0     # flying capacitor side, 50 pF
DECAP = 22.0       # vmax decoupling side
STRAP = 10.0       # width of a capacitor plate's strap
DECAP_X = 18.0     # decoupling's left edge in the selector
DECAP_Y = RAIL_TOP + 3.0
SELECTOR_WIDTH = DECAP_X + DECAP + 4.0
SELECTOR_HEIGHT = DECAP_Y + DECAP + 1.0


def selector(d, rail, vin_bus):
    """The vmax selector and its decoupling, above the rails at the row's left end.

    Returns the boxes of its own ports.
    """
    ports = {}

    # selector pair in the n-well on nwell, drains on vmax
    y = RAIL_TOP + 3.0
    pair = {}
    for name, x in (('vin', 5.0), ('vout', 10.0)):
        m = mos(d, x, y, 'p', 4, 0.5, nf=2, hv=True)
        strap(d, m['sd'][0::2], M1, y - 0.75, y - 0.45)
        for drain in m['sd'][1::2]:
            d.box(M2, drain[0], rail['vmax'][1], drain[2], drain[3])
            via1(d, drain[0], drain[1], drain[2], drain[1] + 0.4)
            via2(d, drain[0], rail['vmax'][1], drain[2] + 0.06, rail['vmax'][3])
        pair[name] = m
        ports['gsel_' + name] = m['g']
    well = tap(d, 5.0, y - 1.9, 12.35, 'n', hv=True)
    d.box(NWELL, 4.2, y - 2.4, 13.15, y + 3.0)
    d.box(HVI, 3.8, y - 2.8, 13.55, y + 3.4)
    ports['nwell'] = well

    # sources to vin above and vout below
    first = pair['vin']['sd'][0]
    d.box(M2, first[0], first[1], first[2], vin_bus[3])
    via1(d, first[0], first[1], first[2], first[1] + 0.4)
    via2(d, first[0], vin_bus[1], first[2] + 0.06, vin_bus[3])
    last = pair['vout']['sd'][2]
    d.box(M2, last[0], rail['vout'][1], last[2], last[3])
    via1(d, last[0], last[3] - 0.4, last[2], last[3])
    via2(d, last[0], rail['vout'][1], last[2] + 0.06, rail['vout'][3])

    # decoupling, top plate on vmax, bottom plate on sub
    cx, cy = DECAP_X, DECAP_Y
    plate, upper = mim(d, cx, cy, DECAP, DECAP)
    d.box(M4, cx + 2.0, rail['vmax'][1], cx + 6.0, upper[1] + 1.0)
    via3(d, cx + 2.0, rail['vmax'][1], cx + 6.0, rail['vmax'][3])
    d.box(M3, cx - 4.0, cy, cx, cy + 5.0)
    via3(d, cx - 4.0, cy + 1.0, cx - 1.0, cy + 5.0)
    d.box(M4, cx - 4.0, rail['sub'][1], cx - 1.0, cy + 5.0)
    via3(d, cx - 4.0, rail['sub'][1], cx - 1.0, rail['sub'][3])
    return ports


def power_stage(layout, labels=True):
    d = Drawing(layout, 'power_stage')
    switch, switch_pins = switch_cell(layout)
    ground, ground_pins = ground_switch_cell(layout)

    # rails and buses
    row = SELECTOR_WIDTH + switch_pins['width'] * 9 + ground_pins['width'] * 2 + 6.0
    width = max(row, 2 * FLYING + 32.0)
    row_top = max(switch_pins['height'], ground_pins['height'], SELECTOR_HEIGHT)
    rail = rails(d, width, labels=False)
    bus = {}
    for k, net in enumerate(BUSES):
        y = row_top + 2.0 + k * BUS_PITCH
        bus[net] = d.box(M3, 0, y, width, y + BUS_HEIGHT)

    # selector and switch row
    nets = selector(d, rail, bus['vin'])
    x = SELECTOR_WIDTH
    places = []
    for name, a, b, grounded in SWITCHES:
        cell, pins = (ground, ground_pins) if grounded else (switch, switch_pins)
        d.place(cell, x, 0)
        places.append((name, a, b, x, pins))
        x += pins['width']

    # switch straps and switch controls
    for name, a, b, x, pins in places:
        for port, net in (('a', a), ('b', b)):
            p = pins[port]
            track = bus[net]
            d.box(M2, x + p[0], p[3], x + p[2], track[3])
            via2(d, x + p[0], track[1], x + p[2], track[3])
        on = pins['on']
        if labels:
            d.pin(M2, name, x + on[0], 0, x + on[2], 0.5)

    # vout and gnd buses to their rails at the row's right end
    for k, net in enumerate(('gnd', 'vout')):
        sx = width - 5.0 + k * 2.5
        r = rail[net]
        d.box(M2, sx, r[1], sx + 1.0, bus[net][3])
        via2(d, sx, r[1], sx + 1.0, r[3])
        via2(d, sx, bus[net][1], sx + 1.0, bus[net][3])

    # flying capacitors and their plate straps
    cap_y = bus[BUSES[-1]][3] + 8.0
    for k, (top, bottom) in enumerate((('t1', 'b1'), ('t2', 'b2'))):
        cx = 10.0 + k * (FLYING + 12.0)
        plate, upper = mim(d, cx, cap_y, FLYING, FLYING, rows=5.0)
        # bottom plate tab and strap
        tab_y = cap_y - 6.0
        d.box(M3, cx + 10.0, tab_y, cx + 10.0 + STRAP, cap_y)
        via3(d, cx + 10.0, tab_y, cx + 10.0 + STRAP, tab_y + 3.0)
        d.box(M4, cx + 10.0, bus[bottom][1], cx + 10.0 + STRAP, tab_y + 3.0)
        via3(d, cx + 10.0, bus[bottom][1], cx + 10.0 + STRAP, bus[bottom][3])
        # top plate strap
        sx = cx + FLYING - 20.0
        d.box(M4, sx, bus[top][1], sx + STRAP, upper[1] + 1.0)
        via3(d, sx, bus[top][1], sx + STRAP, bus[top][3])

    if labels:
        for net in ('sub', 'gnd', 'vout', 'vmax', 'hold'):
            r = rail[net]
            d.pin(M3, net, r[0], r[1], r[0] + 1.0, r[3])
        d.pin(M3, 'vin', 0, bus['vin'][1], 1.0, bus['vin'][3])
        for net, box in nets.items():
            d.pin(M1, net, *box)
    return d, {'width': width, 'height': cap_y + FLYING}


CELLS = {
    'power_stage': power_stage,
    'power_stage_switch': switch_cell,
    'power_stage_ground_switch': ground_switch_cell,
}


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit('usage: power_stage.py OUT.gds [CELL]')
    name = sys.argv[2] if len(sys.argv) == 3 else 'power_stage'
    if name not in CELLS:
        sys.exit(f'power_stage.py: no cell {name}; cells are {", ".join(CELLS)}')
    layout = db.Layout()
    layout.dbu = 0.001
    CELLS[name](layout, labels=True)
    layout.write(sys.argv[1])
    print(f'power_stage.py: wrote {name} to {sys.argv[1]}')


if __name__ == '__main__':
    main()

# lna_core layout

import sys

import klayout.db as db

# Device sizes
# MOSFETs are (type, total width, length, fingers), as in the schematic.
MOSFETS = {
    "xstage1.xinput": ("nfet", 224, 0.15, 112),
    "xstage1.xcascode": ("nfet", 224, 0.15, 112),
    "xgmbias.xreference": ("nfet", 40, 0.15, 20),
    "xgmbias.xwide": ("nfet", 50, 0.5, 10),
    "xgmbias.xmirror_diode": ("pfet", 40, 1, 8),
    "xgmbias.xmirror_out": ("pfet", 400, 1, 80),
    "xgmbias.xcasc_source": ("pfet", 20, 1, 4),
    "xgmbias.xcasc_replica": ("nfet", 2, 0.15, 1),
    "xgmbias.xinput_replica": ("nfet", 2, 0.15, 1),
    "xgmbias.xinvert_p": ("pfet", 1, 0.15, 1),
    "xgmbias.xinvert_n": ("nfet", 1, 0.15, 1),
    "xgmbias.xoff_gate": ("nfet", 1, 0.15, 1),
    "xgmbias.xoff_mirror": ("pfet", 1, 0.15, 1),
    "xgmbias.xstart_pull": ("pfet", 0.42, 8, 1),
    "xgmbias.xstart_sense": ("nfet", 1, 0.15, 1),
    "xgmbias.xstart_clear": ("nfet", 1, 0.15, 1),
    "xgmbias.xstart_kick": ("nfet", 1, 0.15, 1),
    "xstage2.xcs0": ("nfet", 3.5, 0.25, 1),
    "xstage2.xcs1": ("nfet", 7, 0.25, 2),
    "xstage2.xcs2": ("nfet", 14, 0.25, 4),
    "xstage2.xcs3": ("nfet", 28, 0.25, 8),
    "xstage2.xcs4": ("nfet", 56, 0.25, 16),
    "xstage2.xcs5": ("nfet", 112, 0.25, 32),
    "xstage2.xoc0": ("nfet", 5, 0.15, 1),
    "xstage2.xoc1": ("nfet", 10, 0.15, 2),
    "xstage2.xoc2": ("nfet", 20, 0.15, 4),
    "xstage2.xoc3": ("nfet", 40, 0.15, 8),
    "xstage2.xoc4": ("nfet", 80, 0.15, 16),
    "xstage2.xoc5": ("nfet", 160, 0.15, 32),
    "xstage2.xdc0": ("nfet", 15, 0.15, 3),
    "xstage2.xdc1": ("nfet", 30, 0.15, 6),
    "xstage2.xdc2": ("nfet", 60, 0.15, 12),
    "xstage2.xdc3": ("nfet", 120, 0.15, 24),
    "xstage2.xdc4": ("nfet", 240, 0.15, 48),
    "xstage2.xdc5": ("nfet", 480, 0.15, 96),
    "xbias.xnrefc": ("nfet", 20, 1, 10),
    "xbias.xnref": ("nfet", 20, 1, 10),
    "xbias.xnsink": ("nfet", 56, 1, 28),
    "xbias.xnsinkc": ("nfet", 56, 1, 28),
    "xbias.xnsw": ("nfet", 8, 0.15, 4),
    "xbias.xpm": ("pfet_lvt", 64, 0.5, 8),
    "xbias.xpmc": ("pfet_lvt", 64, 0.5, 8),
    "xbias.xpup": ("pfet", 1, 0.15, 1),
    "xbias.xpr": ("pfet_lvt", 160, 0.5, 20),
    "xbias.xprc": ("pfet_lvt", 160, 0.5, 20),
    "xbias.xreps": ("nfet", 3.5, 0.25, 1),
    "xbias.xvgoff": ("nfet", 1, 0.15, 1),
    "xbias.xpi": ("pfet_lvt", 33, 0.5, 2),
    "xbias.xpic": ("pfet_lvt", 33, 0.5, 2),
    "xbias.xenbp": ("pfet", 2, 0.15, 1),
    "xbias.xenbn": ("nfet", 1, 0.15, 1),
    "xbias.xrngbp": ("pfet", 2, 0.15, 1),
    "xbias.xrngbn": ("nfet", 1, 0.15, 1),
    "nand2.xpa": ("pfet", 2, 0.15, 1),
    "nand2.xpb": ("pfet", 2, 0.15, 1),
    "nand2.xna": ("nfet", 2, 0.15, 1),
    "nand2.xnb": ("nfet", 2, 0.15, 1),
    "nand3.xpa": ("pfet", 2, 0.15, 1),
    "nand3.xpb": ("pfet", 2, 0.15, 1),
    "nand3.xpc": ("pfet", 2, 0.15, 1),
    "nand3.xna": ("nfet", 3, 0.15, 1),
    "nand3.xnb": ("nfet", 3, 0.15, 1),
    "nand3.xnc": ("nfet", 3, 0.15, 1),
}

# Slice line drivers, fingers a line (4 um pull-up and 1 um pull-down a finger)
LINE_FINGERS = {"og0": 1, "og1": 2, "og2": 4, "og3": 8, "og4": 16, "og5": 32,
                "dg0": 3, "dg1": 6, "dg2": 12, "dg3": 24, "dg4": 48, "dg5": 96}
LINE_UP = (4, 0.15)
LINE_DOWN = (1, 0.15)

# MIMs are (w, l), resistors (w, l)
CAPACITORS = {
    "xstage1.xblock": (50, 50),
    "xstage1.xcgs": (14.6, 14.6),
    "xstage1.xtank": (19.5, 19.5),
    "xstage2.xcin": (90, 90),
    "xstage2.xcout": (63, 63),
    "xbias.xcvg2": (32, 32),
    "xgmbias.xdecouple": (45, 45),
}
RESISTORS = {
    "xstage1.xbias": (0.35, 4.05),
    "xstage1.xload": (7, 1.61),
    "xgmbias.xdegen0": (1, 10),
    "xgmbias.xdegen1": (1, 10),
    "xstage2.xrfeed": (0.35, 9.8),
    "xstage2.xrterm0": (5.73, 2.24),
    "xstage2.xrterm1": (5.73, 2.24),
    "xstage2.xrterm2": (5.73, 2.24),
    "xstage2.xrterm3": (5.73, 2.24),
    "xbias.xrref": (0.35, 9.8),
    "xbias.xrpm0": (0.35, 20.2),
    "xbias.xrpm1": (0.35, 20.2),
    "xbias.xrpm2": (0.35, 20.2),
    "xbias.xrpm3": (0.35, 20.2),
}

PORTS = ["vdd", "vss", "iref", "en", "rng", "c0", "c1", "c2", "c3", "c4",
         "g1", "s1", "d1", "d2", "out", "idet"]
POWER = ("vdd", "vss")

# RF nets run in their own columns at the left, next to stage 1 and its MIMs
RF_NETS = ["gate", "s1", "g1", "d1", "g2", "d2", "out"]

# Bias nets whose columns sit next to the supply columns
# In alphabetical order the master's gates ran beside rngb and ogs4, whose swings kicked the
# detector bias by 2 mV at every range and code change.
QUIET_NETS = ["pbias", "pref", "pgate", "vb1", "vc1", "rep", "source", "vg2", "nref", "iref", "idet"]

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)
VIA3 = (70, 44)
MET4 = (71, 20)
RPM = (86, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
HVTP = (78, 44)
BOUNDARY = (235, 4)

# Drawing pitches
SD = 0.33
VERTICAL = 0.4
RISER_PITCH = 0.8
TRACK = 0.3
POWER_TRACK = 1.2
TRACK_SPACE = 0.4
DEVICE_GAP = 0.6

layout = db.Layout()
layout.dbu = 0.001
layers = {}


def snap(value):
    return int(round(value * 200)) * 5


def rect(cell, layer, x1, y1, x2, y2):
    if layer not in layers:
        layers[layer] = layout.layer(*layer)
    cell.shapes(layers[layer]).insert(db.Box(snap(min(x1, x2)), snap(min(y1, y2)),
                                             snap(max(x1, x2)), snap(max(y1, y2))))


def square(cell, layer, x, y, half):
    rect(cell, layer, x - half, y - half, x + half, y + half)


def count(length, size, pitch):
    return max(1, int((length - size) / pitch + 1e-6) + 1)


class Terminal:
    def __init__(self, net, x, y, level, down=False):
        self.net, self.x, self.y, self.level, self.down = net, x, y, level, down


# Shapes of one device in a row cell, with its terminals
class Block:

    def __init__(self):
        self.terminals = []
        self.left = self.bottom = 1e9
        self.right = self.top = -1e9

    def grow(self, x1, y1, x2, y2):
        self.left, self.bottom = min(self.left, x1), min(self.bottom, y1)
        self.right, self.top = max(self.right, x2), max(self.top, y2)


# Multi-finger MOSFET: source bar below, drain bar on met2, gate bar above
def mosfet(cell, x0, y0, kind, width, length, fingers, nets, rail, packed=False, avoid=None):
    finger_width = width / fingers
    drain, gate, source = nets
    pitch = length + SD
    span = fingers * pitch + SD
    top = y0 + finger_width
    block = Block()

    # Draw diffusion and implant
    rect(cell, DIFF, x0, y0, x0 + span, top)
    implant = NSDM if kind == "nfet" else PSDM
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x0 + span + 0.125, top + 0.125)
    if kind == "pfet_lvt":
        rect(cell, LVTN, x0 - 0.18, y0 - 0.18, x0 + span + 0.18, top + 0.18)
    if kind == "pfet_hvt":
        rect(cell, HVTP, x0 - 0.18, y0 - 0.18, x0 + span + 0.18, top + 0.18)

    # Draw gates and their contact bar
    centres = []
    for finger in range(fingers):
        left = x0 + SD + finger * pitch
        rect(cell, POLY, left, y0 - 0.13, left + length, top + 0.49)
        centres.append(left + length / 2)
    rect(cell, POLY, centres[0] - length / 2 - 0.1, top + 0.16, centres[-1] + length / 2 + 0.1, top + 0.49)
    for centre in centres:
        rect(cell, LICON, centre - 0.085, top + 0.24, centre + 0.085, top + 0.41)
    rect(cell, NPC, centres[0] - 0.185, top + 0.14, centres[-1] + 0.185, top + 0.51)
    rect(cell, LI, centres[0] - 0.165, top + 0.24, centres[-1] + 0.165, top + 0.41)
    last = -1e9
    for centre in centres:
        if centre - last >= 0.36:
            rect(cell, MCON, centre - 0.085, top + 0.24, centre + 0.085, top + 0.41)
            last = centre

    # Pick riser positions, all at the left end for the RF devices
    middle = x0 + span / 2
    source_x = min(x0, middle - RISER_PITCH)
    drain_x = max(x0 + span, middle + RISER_PITCH)
    gate_x = middle
    if packed:
        source_x, gate_x, drain_x = x0 - 0.4, x0 + 0.4, x0 + 1.2

    # Drop the source to the channel below, clear of the risers coming up into it
    if avoid is not None:
        source_x = x0 + SD / 2
        while any(abs(source_x - x) < RISER_PITCH for x in avoid):
            source_x += 0.05
    rect(cell, MET1, min(centres[0] - 0.145, gate_x - 0.25), top + 0.18,
         max(centres[-1] + 0.145, gate_x + 0.25), top + 0.47)

    # Contact sources and drains
    contacts = count(finger_width - 0.12, 0.17, 0.34)
    stack = 0.17 + (contacts - 1) * 0.34
    bottom = y0 + (finger_width - stack) / 2
    middle_y = y0 + finger_width / 2
    strips = {"s": [], "d": []}
    for index in range(fingers + 1):
        x = x0 + SD / 2 + index * pitch
        for row in range(contacts):
            y = bottom + row * 0.34
            rect(cell, LICON, x - 0.085, y, x + 0.085, y + 0.17)
        rect(cell, LI, x - 0.085, bottom - 0.08, x + 0.085, bottom + stack + 0.08)
        vias = count(stack, 0.17, 0.36)
        via_stack = 0.17 + (vias - 1) * 0.36
        via_bottom = middle_y - via_stack / 2
        for row in range(vias):
            y = via_bottom + row * 0.36
            rect(cell, MCON, x - 0.085, y, x + 0.085, y + 0.17)
        low = min(via_bottom - 0.06, middle_y - 0.2)
        high = max(via_bottom + via_stack + 0.06, middle_y + 0.2)
        kind_of_strip = "s" if index % 2 == 0 else "d"
        if kind_of_strip == "s":
            low = y0 - 0.45
        rect(cell, MET1, x - 0.13, low, x + 0.13, high)
        strips[kind_of_strip].append(x)

    # Join sources below
    source_left = min(strips["s"][0] - 0.13, source_x - 0.25)
    source_right = max(strips["s"][-1] + 0.13, source_x + 0.25)
    rect(cell, MET1, source_left, y0 - 0.75, source_right, y0 - 0.45)
    if source == rail:
        rect(cell, MET1, source_left, y0 - 1.6, strips["s"][-1] + 0.13, y0 - 0.45)
    else:
        block.terminals.append(Terminal(source, source_x, y0 - 0.6, 1, avoid is not None))

    # Join drains on met2
    for x in strips["d"]:
        square(cell, VIA1, x, middle_y, 0.075)
    rect(cell, MET2, strips["d"][0] - 0.2, middle_y - 0.15, max(strips["d"][-1], drain_x) + 0.2, middle_y + 0.15)
    block.terminals.append(Terminal(drain, drain_x, middle_y, 2))
    block.terminals.append(Terminal(gate, gate_x, top + 0.325, 1))

    block.grow(min(source_x, x0) - 0.45, y0 - 0.85, max(drain_x, source_x, x0 + span) + 0.45, top + 0.55)
    if source == rail:
        block.strap_bottom = y0 - 1.6
    return block


# cap_mim_m3_1 with both plates brought out above it
def capacitor(cell, x0, y0, width, length, nets):
    top_net, bottom_net = nets
    block = Block()
    rect(cell, CAPM, x0, y0, x0 + width, y0 + length)
    rect(cell, MET3, x0 - 0.2, y0 - 0.2, x0 + width + 0.2, y0 + length + 0.2)
    rect(cell, MET4, x0 + 0.1, y0 + 0.1, x0 + width - 0.1, y0 + length - 0.1)
    columns = count(width - 0.6, 0.2, 1.0)
    rows = count(length - 0.6, 0.2, 1.0)
    left = x0 + (width - (columns - 1) * 1.0) / 2
    low = y0 + (length - (rows - 1) * 1.0) / 2
    for column in range(columns):
        for row in range(rows):
            square(cell, VIA3, left + column * 1.0, low + row * 1.0, 0.1)

    # Bring the top plate out on met4
    # The landing is 2.4 um above the bottom plate, because Magic wants unrelated met3 1.34 um from capm.
    top_x = x0 + 1.5
    bottom_x = x0 + 3.0
    landing = y0 + length + 2.6
    rect(cell, MET4, top_x - 0.3, y0 + length - 0.5, top_x + 0.3, landing + 0.3)
    block.terminals.append(Terminal(top_net, top_x, landing, 4))
    block.terminals.append(Terminal(bottom_net, bottom_x, y0 + length, 3))
    block.grow(x0 - 0.2, y0 - 0.2, x0 + width + 0.2, landing + 0.4)
    return block


# res_high_po along x with its contact heads
def resistor(cell, x0, y0, width, length, nets):
    head = 2.08
    total = 2 * head + length
    centre = y0 + width / 2
    block = Block()
    rect(cell, POLY, x0, y0, x0 + total, y0 + width)
    rect(cell, POLY_RES, x0 + head, y0, x0 + head + length, y0 + width)
    marker = max(width + 0.4, 1.27)
    rect(cell, RPM, x0 - 0.2, centre - marker / 2, x0 + total + 0.2, centre + marker / 2)
    rect(cell, PSDM, x0 - 0.11, y0 - 0.11, x0 + total + 0.11, y0 + width + 0.11)
    rect(cell, NPC, x0 - 0.095, y0 - 0.095, x0 + total + 0.095, y0 + width + 0.095)
    slots = count(width - 0.51, 0.19, 0.71) if width > 1.2 else 1
    slot_low = centre - ((slots - 1) * 0.71 + 0.19) / 2
    rows = count(width - 0.1, 0.17, 0.36)
    row_low = centre - ((rows - 1) * 0.36 + 0.17) / 2
    for start, end in ((x0, x0 + head), (x0 + head + length, x0 + total)):
        inner = x0 + head if start == x0 else x0 + head + length
        for slot in range(slots):
            y = slot_low + slot * 0.71
            if start == x0:
                rect(cell, LICON, inner - 2.0, y, inner, y + 0.19)
            else:
                rect(cell, LICON, inner, y, inner + 2.0, y + 0.19)
        li_left = start if start == x0 else inner - 0.08
        li_right = inner + 0.08 if start == x0 else end
        rect(cell, LI, li_left, y0, li_right, y0 + width)
        for column in range(5):
            x = start + 0.2 + column * 0.36
            for row in range(rows):
                y = row_low + row * 0.36
                rect(cell, MCON, x, y, x + 0.17, y + 0.17)
        half = max(width / 2 - 0.02, 0.15)
        rect(cell, MET1, start + 0.03, centre - half, end - 0.03, centre + half)
    block.terminals.append(Terminal(nets[0], x0 + head / 2, centre, 1))
    block.terminals.append(Terminal(nets[1], x0 + total - head / 2, centre, 1))
    block.grow(x0 - 0.2, centre - marker / 2, x0 + total + 0.2, centre + marker / 2)
    return block


# Tap ring (substrate for nfets, n-well for pfets)
def ring(cell, left, bottom, right, top, kind, net):
    block = Block()
    implant = PSDM if kind == "nfet" else NSDM
    band = 0.41
    sides = [(left - band, bottom - band, right + band, bottom), (left - band, top, right + band, top + band),
             (left - band, bottom - band, left, top + band), (right, bottom - band, right + band, top + band)]
    for x1, y1, x2, y2 in sides:
        rect(cell, TAP, x1, y1, x2, y2)
        rect(cell, implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        rect(cell, LI, x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
        rect(cell, MET1, x1, y1, x2, y2)
        horizontal = (x2 - x1) > (y2 - y1)
        extent = (x2 - x1) if horizontal else (y2 - y1)
        for step in range(int((extent - 1.4) / 0.5)):
            position = 0.7 + step * 0.5
            x = x1 + position if horizontal else (x1 + x2) / 2 - 0.085
            y = (y1 + y2) / 2 - 0.085 if horizontal else y1 + position
            rect(cell, LICON, x, y, x + 0.17, y + 0.17)
            rect(cell, MCON, x, y, x + 0.17, y + 0.17)
    if kind != "nfet":
        rect(cell, NWELL, left - band - 0.2, bottom - band - 0.2, right + band + 0.2, top + band + 0.2)
    block.terminals.append(Terminal(net, left - band / 2, top + band / 2, 1))
    block.terminals.append(Terminal(net, right + band / 2, top + band / 2, 1))
    block.grow(left - band - 0.3, bottom - band - 0.3, right + band + 0.3, top + band + 0.3)
    return block


# Row of devices whose risers all go up to the channel above it
class Row:

    def __init__(self, name, kind=None, gap=DEVICE_GAP):
        self.cell = layout.create_cell(name)
        self.kind = kind
        self.rail = {"nfet": "vss", "pfet": "vdd"}.get(kind)
        self.gap = gap
        self.x = 0.0
        self.blocks = []

    def add(self, block):
        self.blocks.append(block)
        self.x = block.right + self.gap

    def skip(self, distance):
        self.x += distance

    def mos(self, name, nets, size=None, packed=False, avoid=None):
        kind, width, length, fingers = size or MOSFETS[name]
        x0 = self.x + 0.45 + max(0.0, RISER_PITCH - (fingers * (length + SD) + SD) / 2)
        if packed:
            x0 = self.x + 0.85
        self.add(mosfet(self.cell, x0, 0.0, kind, width, length, fingers, nets.split(), self.rail, packed, avoid))

    def cap(self, name, nets):
        width, length = CAPACITORS[name]
        self.add(capacitor(self.cell, self.x + 0.2, 0.0, width, length, nets.split()))

    def res(self, name, nets):
        width, length = RESISTORS[name]
        self.add(resistor(self.cell, self.x + 0.2, -width / 2, width, length, nets.split()))

    def finish(self):
        if hasattr(self, "terminals"):
            return
        self.left = min(block.left for block in self.blocks)
        self.bottom = min(block.bottom for block in self.blocks)
        self.right = max(block.right for block in self.blocks)
        self.top = max(block.top for block in self.blocks)
        if self.kind:
            straps = [block.strap_bottom for block in self.blocks if hasattr(block, "strap_bottom")]
            low = min(straps) + 0.05 if straps else self.bottom - 0.3
            guard = ring(self.cell, self.left - 0.3, low, self.right + 0.3, self.top + 0.3,
                         self.kind, self.rail)
            self.blocks.append(guard)
            self.left, self.bottom = guard.left, guard.bottom
            self.right, self.top = guard.right, guard.top
        self.terminals = [terminal for block in self.blocks for terminal in block.terminals]


# Stage-2 common sources and slice replica in common centroid
def slice_array(row):
    groups = [("xstage2.xcs%d" % index, "x%d g2 vss" % index) for index in range(6)]
    groups.append(("xbias.xreps", "vg2 vg2 vss"))
    left, centre = [], []
    for order, (name, nets) in enumerate(groups):
        kind, width, length, fingers = MOSFETS[name]
        pairs, singles = divmod(fingers, 2)
        if pairs % 2:
            pairs, singles = pairs - 1, singles + 2
        units = [2] * (pairs // 2) + [1] * (singles // 2)
        for index, unit in enumerate(units):
            left.append(((index + 0.5) / len(units), order, name, nets, unit))
        if singles % 2:
            centre.append((0, order, name, nets, 1))
    left.sort()
    sequence = left + centre + left[::-1]

    # Draw the array between end dummies
    # Dummies tie every terminal to vss, so LVS drops them as shorted devices.
    kind, width, length, fingers = MOSFETS["xstage2.xcs0"]
    unit_width = width / fingers
    dummy = (kind, unit_width, length, 1)
    row.mos("dummy", "vss vss vss", dummy)
    for _, _, name, nets, unit in sequence:
        kind, width, length, fingers = MOSFETS[name]
        row.mos(name, nets, (kind, width / fingers * unit, length, unit))
    row.mos("dummy", "vss vss vss", dummy)


def driver_row(name, kind, size, rail, device=None):
    """One side of the cascode line drivers, a finger for each cascode finger on the line."""
    row = Row(name, kind)
    width, length = size
    for line, fingers in LINE_FINGERS.items():
        select = "enb" if line == "og5" else line[0] + "gs" + line[2]
        row.mos(line, "%s %s %s" % (line, select, rail), (device or kind, width * fingers, length, fingers))
    return row


def build_rows():
    rows = []

    row = Row("mim_large", gap=3.0)
    row.cap("xstage2.xcin", "g2 d1")
    row.cap("xstage2.xcout", "out d2")
    rows.append(row)

    row = Row("mim_small", gap=3.0)
    row.cap("xstage1.xcgs", "gate s1")
    row.cap("xstage1.xblock", "g1 gate")
    row.cap("xstage1.xtank", "d1 vdd")
    row.cap("xbias.xcvg2", "vg2 vss")
    row.cap("xgmbias.xdecouple", "vc1 vss")
    rows.append(row)

    row = Row("resistors", gap=2.0)
    row.res("xstage1.xbias", "vb1 gate")
    row.res("xstage1.xload", "d1 vdd")
    row.res("xstage2.xrfeed", "vg2 g2")
    for index in range(4):
        row.res("xstage2.xrterm%d" % index, "d2 vdd")
    for name in sorted(name for name in RESISTORS if name.startswith("xgmbias.xdegen")):
        row.res(name, "source vss")
    row.res("xbias.xrref", "iref nref")
    for name in sorted(name for name in RESISTORS if name.startswith("xbias.xrpm")):
        row.res(name, "pbias pref")
    rows.append(row)

    # Split the reference about the input device, between end dummies
    # Keep both halves at one finger width, because LVS and nemtrim.fingers merge only identical
    # parallel fingers into the one reference device.
    row = Row("stage1", "nfet")
    kind, width, length, fingers = MOSFETS["xstage1.xinput"]
    dummy = (kind, width / fingers, length, 1)
    kind, width, length, fingers = MOSFETS["xgmbias.xreference"]
    first = fingers // 2
    halves = [(kind, width / fingers * first, length, first),
              (kind, width / fingers * (fingers - first), length, fingers - first)]
    row.mos("dummy", "vss vss vss", dummy)
    row.mos("xgmbias.xreference", "vb1 vb1 vss", halves[0])
    row.mos("xstage1.xinput", "mid gate s1", packed=True)
    row.mos("xgmbias.xreference", "vb1 vb1 vss", halves[1])
    row.mos("dummy", "vss vss vss", dummy)

    # Stack the bias replica beside the cascode
    row.mos("xstage1.xcascode", "d1 vc1 mid", packed=True)
    row.mos("xgmbias.xcasc_replica", "vc1 vc1 rep")
    row.mos("xgmbias.xinput_replica", "rep rep vss")

    # Place the rest of the constant-gm cell
    row.mos("xgmbias.xwide", "pgate vb1 source")
    row.mos("xgmbias.xinvert_n", "enb_gm en vss")
    row.mos("xgmbias.xoff_gate", "vb1 enb_gm vss")
    row.mos("xgmbias.xstart_sense", "kick vb1 vss")
    row.mos("xgmbias.xstart_clear", "kick enb_gm vss")
    row.mos("xgmbias.xstart_kick", "pgate kick vss")
    rows.append(row)

    row = Row("slices", "nfet")
    slice_array(row)
    row.skip(2.0)
    row.mos("xbias.xnrefc", "nref iref nrefm")
    row.mos("xbias.xnref", "nrefm nref vss")
    row.mos("xbias.xnsink", "nsm nref vss")
    row.mos("xbias.xnsinkc", "nsc iref nsm")
    row.mos("xbias.xnsw", "pref en nsc")
    row.mos("xbias.xvgoff", "vg2 enb vss")
    rows.append(row)

    # Cascodes above the array, their sources dropped into the array's channel
    rows[-1].finish()
    taken = [terminal.x for terminal in rows[-1].terminals]
    row = Row("cascodes", "nfet")
    for index in (5, 0, 1, 2, 3, 4):
        row.mos("xstage2.xoc%d" % index, "d2 og%d x%d" % (index, index), avoid=taken)
        row.mos("xstage2.xdc%d" % index, "vdd dg%d x%d" % (index, index), avoid=taken)
    rows.append(row)

    # Logic and line pull-downs
    row = Row("logic_n", "nfet")
    row.mos("xbias.xenbn", "enb en vss")
    row.mos("xbias.xrngbn", "rngb rng vss")
    for index in range(5):
        mid = "sel%d_mid" % index
        row.mos("nand2.xna", "ogs%d c%d %s" % (index, index, mid))
        row.mos("nand2.xnb", "%s en vss" % mid)
    for index in range(5):
        first, second = "dsel%d_mid1" % index, "dsel%d_mid2" % index
        row.mos("nand3.xna", "dgs%d c%d %s" % (index, index, first))
        row.mos("nand3.xnb", "%s en %s" % (first, second))
        row.mos("nand3.xnc", "%s rngb vss" % second)
    row.mos("nand2.xna", "dgs5 en dsel5_mid")
    row.mos("nand2.xnb", "dsel5_mid rngb vss")
    rows.append(row)

    rows.append(driver_row("drivers_n", "nfet", LINE_DOWN, "vss"))

    # Constant-gm mirror in a row of its own, which keeps the core near square
    row = Row("gm_p", "pfet")
    row.mos("xgmbias.xmirror_diode", "pgate pgate vdd")
    row.mos("xgmbias.xmirror_out", "vb1 pgate vdd")
    row.mos("xgmbias.xcasc_source", "vc1 pgate vdd")
    row.mos("xgmbias.xinvert_p", "enb_gm en vdd")
    row.mos("xgmbias.xoff_mirror", "pgate en vdd")
    row.mos("xgmbias.xstart_pull", "kick enb_gm vdd")
    rows.append(row)

    # Bias mirror, its master beside the replica
    row = Row("bias_p", "pfet")
    row.mos("xbias.xpi", "pi pbias vdd")
    row.mos("xbias.xpic", "idet pref pi")
    row.mos("xbias.xpmc", "pbias pref pm")
    row.mos("xbias.xpm", "pm pbias vdd")
    row.mos("xbias.xpr", "pr pbias vdd")
    row.mos("xbias.xprc", "vg2 pref pr")
    row.skip(1.5)
    row.mos("xbias.xpup", "pbias en vdd")
    row.mos("xbias.xenbp", "enb en vdd")
    row.mos("xbias.xrngbp", "rngb rng vdd")
    for index in range(5):
        row.mos("nand2.xpa", "ogs%d c%d vdd" % (index, index))
        row.mos("nand2.xpb", "ogs%d en vdd" % index)
    for index in range(5):
        row.mos("nand3.xpa", "dgs%d c%d vdd" % (index, index))
        row.mos("nand3.xpb", "dgs%d en vdd" % index)
        row.mos("nand3.xpc", "dgs%d rngb vdd" % index)
    row.mos("nand2.xpa", "dgs5 en vdd")
    row.mos("nand2.xpb", "dgs5 rngb vdd")
    rows.append(row)

    # High-threshold pull-ups: with en low every line sits low, and these hold the supply
    rows.append(driver_row("drivers_p", "pfet", LINE_UP, "vdd", device="pfet_hvt"))

    for row in rows:
        row.finish()
        print("row %s: %d blocks, %.1f um wide" % (row.cell.name, len(row.blocks), row.right - row.left))
    return rows


# Via stack from a terminal and its met3 riser to the track
def riser(cell, terminal, x, y, track_y):
    if terminal.level == 1:
        square(cell, VIA1, x, y, 0.075)
        square(cell, MET2, x, y, 0.185)
    if terminal.level <= 2:
        square(cell, VIA2, x, y, 0.1)
    if terminal.level == 4:
        square(cell, VIA3, x, y, 0.1)
    low, high = min(y, track_y), max(y, track_y)
    rect(cell, MET3, x - VERTICAL / 2, low - 0.2, x + VERTICAL / 2, high + 0.2)
    square(cell, VIA2, x, track_y, 0.1)


def main(path):
    rows = build_rows()
    top = layout.create_cell("lna_core")

    # Count each channel's nets, those from the row above on the top tracks
    members = []
    for index, row in enumerate(rows):
        above = rows[index + 1].terminals if index + 1 < len(rows) else []
        members.append([(terminal, index) for terminal in row.terminals if not terminal.down]
                       + [(terminal, index + 1) for terminal in above if terminal.down])
    channels = []
    for terminals in members:
        nets = []
        for terminal, _ in sorted(terminals, key=lambda pair: pair[0].down):
            if terminal.net not in nets:
                nets.append(terminal.net)
        channels.append(nets)
    appearances = {}
    for nets in channels:
        for net in nets:
            appearances[net] = appearances.get(net, 0) + 1
    quiet = [net for net in QUIET_NETS if net in PORTS or appearances.get(net, 0) > 1]
    spine_nets = ["vss", "vdd"] + quiet + [net for net in PORTS if net not in POWER and net not in quiet]
    spine_nets += sorted(net for net, seen in appearances.items() if seen > 1 and net not in spine_nets)

    # Stack rows and channels
    y = 0.0
    placed = []
    for index, (row, nets) in enumerate(zip(rows, channels)):
        offset = y - row.bottom
        top.insert(db.CellInstArray(row.cell.cell_index(), db.Trans(0, snap(offset))))
        y = row.top + offset + (1.6 if row.kind is None else 0.8)
        tracks = {}
        y += 0.6
        for net in nets:
            size = POWER_TRACK if net in POWER else TRACK
            tracks[net] = y + size / 2
            y += size + TRACK_SPACE
        y += 0.6
        placed.append((offset, tracks))
        following = rows[index + 1] if index + 1 < len(rows) else None
        y += 1.6 if following is not None and following.kind is None else 0.8

    spine_x = {}
    x = max(row.right for row in rows) + 3.0
    for net in spine_nets:
        if net in RF_NETS:
            continue
        size = 3.0 if net in POWER else 0.6
        spine_x[net] = x + size / 2
        x += size + 1.0
    x = min(row.left for row in rows) - 3.0
    for net in RF_NETS:
        spine_x[net] = x - 0.3
        x -= 1.6

    # Draw risers and tracks
    spans = {}
    for (_, tracks), terminals in zip(placed, members):
        risers = sorted((terminal for terminal, _ in terminals), key=lambda terminal: terminal.x)
        for before, after in zip(risers, risers[1:]):
            if after.x - before.x < RISER_PITCH - 1e-6:
                raise SystemExit("risers too close at x = %.3f (%s, %s)" % (after.x, before.net, after.net))
        xs = {}
        for terminal, index in terminals:
            riser(top, terminal, terminal.x, terminal.y + placed[index][0], tracks[terminal.net])
            xs.setdefault(terminal.net, []).append(terminal.x)
        for net, track_y in tracks.items():
            size = POWER_TRACK if net in POWER else TRACK
            ends = xs[net] + ([spine_x[net] + (1.5 if net in POWER else 0.0)] if net in spine_x else [])
            rect(top, MET2, min(ends) - 0.3, track_y - size / 2, max(ends) + 0.3, track_y + size / 2)
            if net in spine_x:
                spans.setdefault(net, []).append(track_y)
                width = 3.0 if net in POWER else 0.6
                steps = int((width - 0.2) / 0.5) + 1 if net in POWER else 1
                rows_of_vias = 2 if net in POWER else 1
                for step in range(steps):
                    for level in range(rows_of_vias):
                        via_x = spine_x[net] - (steps - 1) * 0.25 + step * 0.5
                        via_y = track_y - (rows_of_vias - 1) * 0.25 + level * 0.5
                        square(top, VIA2, via_x, via_y, 0.1)

    # Draw the spine and label the ports
    for net in spine_nets:
        if net not in spans:
            raise SystemExit("port %s reaches no channel" % net)
        width = 3.0 if net in POWER else 0.6
        low, high = min(spans[net]) - 0.8, max(spans[net]) + 0.8
        rect(top, MET3, spine_x[net] - width / 2, low, spine_x[net] + width / 2, high)
        if net in PORTS:
            rect(top, MET3_PIN, spine_x[net] - width / 2, high - 1.0, spine_x[net] + width / 2, high)
            label = db.Text(net, db.Trans(snap(spine_x[net]), snap(high - 0.5)))
            top.shapes(layout.layer(*MET3_LABEL)).insert(label)
            top.shapes(layout.layer(*MET3_PIN)).insert(label)

    box = top.dbbox()
    rect(top, BOUNDARY, box.left, box.bottom, box.right, box.top)
    layout.write(path)
    print("lna_core: %d rows, %.1f um by %.1f um, written to %s" % (len(rows), box.width(), box.height(), path))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/lna_core.gds")

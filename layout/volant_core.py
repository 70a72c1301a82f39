# volant_core layout: CCII2 and the feedback network from the kit's PCells
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/volant_core.py

import os
import re

import pya

ROOT = os.environ.get("VOLANT_ROOT", os.getcwd())
GDS = os.environ.get("VOLANT_GDS", os.path.join(ROOT, "build/layout/volant_core.gds"))

# Device sizes come from the netlists, so a resize there needs no edit here.
# Placement, grouping and the order of tracks are written out below as explicit coordinates.


# netlists

def read_subcircuits(path):
    lines, found = [], {}
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    current = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = found[words[1]] = {"ports": words[2:], "elements": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "Xx":
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            current["elements"].append((words[0], nodes[:-1], nodes[-1], params))
    return found


def microns(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    match = re.fullmatch(r"([0-9.]+)([unm]?)", text)
    return round(float(match[1]) * scale.get(match[2], 1e6), 4)


netlists = {}
for name in ("volant_core", "volant_ccii2", "volant_feedback"):
    netlists.update(read_subcircuits(os.path.join(ROOT, "ip", name + ".spice")))

CORE_PORTS = netlists["volant_core"]["ports"]
BLOCKS = {"volant_ccii2": "c", "volant_feedback": "n"}

devices = {}
for instance, nodes, model, _ in netlists["volant_core"]["elements"]:
    block = netlists[model]
    prefix = BLOCKS[model]
    outer = dict(zip(block["ports"], nodes))
    for name, inner, kind, params in block["elements"]:
        nets = [outer.get(net, prefix + "." + net) for net in inner]
        devices[prefix + "." + name] = {"name": name, "model": kind, "nets": nets,
                                        "w": microns(params.get("w", "0")), "l": microns(params.get("l", "0")),
                                        "ng": int(params.get("ng", "1"))}


# layers

L = {name: (number, kind) for name, number, kind in [
    ("activ", 1, 0), ("poly", 5, 0), ("cont", 6, 0), ("nwell", 31, 0), ("psd", 14, 0),
    ("m1", 8, 0), ("v1", 19, 0), ("m2", 10, 0), ("v2", 29, 0), ("m3", 30, 0), ("v3", 49, 0),
    ("m4", 50, 0), ("m4pin", 50, 2), ("m4text", 50, 25), ("v4", 66, 0), ("m5", 67, 0),
    ("tv1", 125, 0), ("tm1", 126, 0)]}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("volant_core")
index = {name: layout.layer(number, kind) for name, (number, kind) in L.items()}


def snap(value):
    return round(value * 200) / 200


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


VIA = {"v1": ("m1", "m2"), "v2": ("m2", "m3"), "v3": ("m3", "m4"), "v4": ("m4", "m5")}


def via(layer, x, y, columns=1, rows=1):
    """A via array with 0.055 um of both metals around it (V.c1 endcap 0.05)."""
    pitch = 0.41
    width, height = 0.19 + (columns - 1) * pitch, 0.19 + (rows - 1) * pitch
    for column in range(columns):
        for row in range(rows):
            cx, cy = x - width / 2 + 0.095 + column * pitch, y - height / 2 + 0.095 + row * pitch
            rect(layer, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
    for metal in VIA[layer]:
        rect(metal, x - width / 2 - 0.055, y - height / 2 - 0.055, x + width / 2 + 0.055, y + height / 2 + 0.055)


# Drawn nets, kept to refuse a short between two of them while drawing
drawn = {"m2": [], "m3": [], "m4": [], "m5": []}


def wire(layer, net, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    for other, shape in drawn[layer]:
        if other != net and shape.enlarged(0.24, 0.24).overlaps(box):
            raise RuntimeError(f"{layer} of {net} at {box} runs into {other} at {shape}")
    drawn[layer].append((net, box))
    rect(layer, box.left, box.bottom, box.right, box.top)


# PCells

library = pya.Library.library_by_name("SG13_dev")
variants = {}


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in variants:
        declaration = library.layout().pcell_declaration(kind)
        values = {p.name: params.get(p.name, p.default) for p in declaration.get_parameters()}
        variant = layout.add_pcell_variant(library, declaration.id(), [values[p.name] for p in declaration.get_parameters()])
        variants[key] = layout.cell(variant)
    return variants[key]


def boxes(cell, layer):
    found = {(box.left, box.bottom, box.right, box.top) for box in
             (shape.dbbox() for shape in cell.shapes(layout.layer(*L[layer])).each() if shape.is_box())}
    return sorted(found)


def place(cell, x, y, rotation=0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, rotation, False, snap(x), snap(y))))


def length(value):
    return f"{value:.3f}u".replace(".000u", "u")


# A transistor part: its PCell plus the straps that bring its three terminals to stubs.
# Even columns join a bar under the device, odd columns a bar above it, and the gate fingers a
# poly strap over the device with its contact to the left. Every terminal leaves by a Metal2 stub
# upward into the channel over the row.

class Mos:
    def __init__(self, key, fingers=None, even="s"):
        self.key, self.device = key, devices[key]
        device = self.device
        self.fingers = fingers or device["ng"]
        finger = device["w"] / device["ng"]
        # the PCell draws no contacts on a narrow finger off the 10 nm grid
        if abs(finger * 100 - round(finger * 100)) > 1e-6:
            raise ValueError(f"{key}: fingers of {finger} um are off the 10 nm grid")
        kind = "pmos" if device["model"].endswith("pmos") else "nmos"
        self.kind = kind
        self.cell = pcell(kind, w=length(finger * self.fingers), l=length(device["l"]), ng=str(self.fingers))
        d, g, s, b = device["nets"]
        self.nets = {"even": s if even == "s" else d, "odd": d if even == "s" else s, "gate": g}
        self.body = b
        self.columns = boxes(self.cell, "m1")
        self.polys = boxes(self.cell, "poly")
        active = self.cell.dbbox_per_layer(layout.layer(*L["activ"]))
        self.top, self.bottom, self.width = active.top, active.bottom, active.right
        self.height = self.top + 1.08

    def draw(self, x, y):
        place(self.cell, x, y)
        top_y, bottom_y = y + self.top, y + self.bottom
        even = self.columns[0::2]
        odd = self.columns[1::2]
        for c in even:
            rect("m1", x + c[0], bottom_y - 0.3, x + c[2], y + c[1] + 0.05)
        rect("m1", x + even[0][0] - 0.1, bottom_y - 0.6, x + even[-1][2] + 0.1, bottom_y - 0.3)
        for c in odd:
            rect("m1", x + c[0], y + c[3] - 0.05, x + c[2], top_y + 1.08)
        odd_stub = x + (odd[-1][0] + odd[-1][2]) / 2 + 0.35
        rect("m1", x + odd[0][0] - 0.1, top_y + 0.78, odd_stub + 0.15, top_y + 1.08)
        for p in self.polys:
            rect("poly", x + p[0], y + p[3] - 0.01, x + p[2], top_y + 0.48)
        gate_x = x - 0.43
        rect("poly", gate_x - 0.15, top_y + 0.18, x + self.polys[-1][2], top_y + 0.48)
        rect("cont", gate_x - 0.08, top_y + 0.25, gate_x + 0.08, top_y + 0.41)
        rect("m1", gate_x - 0.15, top_y + 0.18, gate_x + 0.15, top_y + 0.48)
        even_x = x + (even[0][0] + even[0][2]) / 2
        return [(gate_x, top_y + 0.33, self.nets["gate"]), (even_x, bottom_y - 0.45, self.nets["even"]),
                (odd_stub, top_y + 0.93, self.nets["odd"])]


# A resistor in straight segments joined in series by Metal1 at alternate ends.

class Resistor:
    PITCH = 1.5

    def __init__(self, key, segments):
        self.key, self.device = key, devices[key]
        device = self.device
        self.segments = segments
        piece = snap(device["l"] / segments)
        if abs(piece * segments - device["l"]) > 1e-6:
            raise ValueError(f"{key}: {device['l']} um does not split into {segments} equal segments")
        kind = device["model"]
        params = {"w": length(device["w"]), "l": length(piece)}
        if kind != "rsil":
            params["b"] = "0"
        self.cell = pcell(kind, **params)
        self.heads = boxes(self.cell, "m1")
        self.body, self.kind = device["nets"][2], "r"
        self.width = (segments - 1) * self.PITCH + 0.5
        self.bottom, self.top = 0, piece
        self.height = self.heads[-1][3] + 0.3

    def draw(self, x, y):
        low, high = self.heads[0], self.heads[-1]
        for n in range(self.segments):
            place(self.cell, x + n * self.PITCH, y)
        for n in range(self.segments - 1):
            head = high if n % 2 == 0 else low
            rect("m1", x + n * self.PITCH + head[0], y + head[1], x + (n + 1) * self.PITCH + head[2], y + head[3])
        first = (x + 0.25, y + (low[1] + low[3]) / 2)
        last_head = high if self.segments % 2 else low
        last = (x + (self.segments - 1) * self.PITCH + 0.25, y + (last_head[1] + last_head[3]) / 2)
        a, b = self.device["nets"][:2]
        for px, py in (first, last):
            rect("m1", px - 0.23, py - 0.15, px + 0.23, py + 0.15)
        return [(first[0], first[1], a), (last[0], last[1], b)]


GAP, GROUP_GAP = 1.6, 3.2
POWER = {"VDD", "VSS", "VDDO", "REF"}

# Bottom-to-top order of tracks in every channel; nets missing here follow in the order met
TRACK_ORDER = ["VSS", "VDD", "VDDO", "REF"]


class Row:
    """Groups of parts on one baseline, each group in one well or on the substrate, and a channel above."""

    def __init__(self, groups, positions=None, order=(), down=()):
        self.groups, self.positions, self.order, self.down = groups, positions or {}, list(order), set(down)
        self.above = []

    def nets(self):
        found = {part.body for group in self.groups for part in group if part.kind != "r"}
        for group in self.groups:
            for part in group:
                found.update(part.device["nets"][:2] if part.kind == "r" else part.nets.values())
        return found - self.down

    def draw(self, y):
        self.y, self.terminals, self.placed = y, [], []
        x, height = X0, 0
        for number, group in enumerate(self.groups):
            start = self.positions[number][0] if self.positions.get(number) else x
            for n, part in enumerate(group):
                if n < len(self.positions.get(number, [])):
                    x = self.positions[number][n]
                self.placed.append((part, x))
                self.terminals += part.draw(x, y)
                height = max(height, part.height)
                x += part.width + GAP
            right = x - GAP
            self.tie(group, start, right)
            x = right + GROUP_GAP
        self.right = x
        self.top = y + height

    def tie(self, group, left, right):
        kinds = {part.kind for part in group}
        bodies = {part.body for part in group}
        if kinds == {"r"}:
            return
        assert len(kinds) == 1 and len(bodies) == 1, f"a group mixes wells: {[p.key for p in group]}"
        body, kind = bodies.pop(), kinds.pop()
        strip = right + 1.2 - left
        y = self.y - 1.9
        if kind == "pmos":
            tie = pcell("ntap1", w="1u", l=length(strip))
            place(tie, right + 1.2, y, 90)
            # the well steps down to each part's own height, which keeps a well on a signal node
            # (HM) small; each part's piece runs on to the next part's
            parts = self.placed[-len(group):]
            for n, (part, x) in enumerate(parts):
                end = parts[n + 1][1] - 0.31 if n + 1 < len(parts) else right + 1.44
                rect("nwell", x - 0.31, y - 0.24, end, self.y + part.top + 0.31)
        else:
            tie = pcell("ptap1", w=length(strip), l="1u")
            place(tie, left, y)
        self.terminals.append((right + 0.75, y + 0.5, body))

    def plan(self, below=None):
        """One track per net over the row. Nets in down go to the row below's channel instead."""
        if below is not None:
            below.above += [t for t in self.terminals if t[2] in self.down]
        self.terminals = [t for t in self.terminals if t[2] not in self.down]
        nets = []
        for net in self.order + TRACK_ORDER + [t[2] for t in self.terminals]:
            if net not in nets and any(t[2] == net for t in self.terminals):
                nets.append(net)
        y = self.top + 0.8
        self.tracks = {}
        for net in nets:
            half = 0.5 if net in POWER else 0.15
            self.tracks[net] = y + half
            y += 2 * half + 0.5
        self.channel_top = y

    def wire(self, trunks):
        """Stubs to the tracks, which run left to the trunks."""
        for x, y0, net in self.terminals + self.above:
            track = self.tracks[net]
            via("v1", x, y0)
            wire("m2", net, x - 0.15, y0 - 0.15, x + 0.15, track + 0.15)
            via("v2", x, track)
        for net, track in self.tracks.items():
            xs = [t[0] for t in self.terminals + self.above if t[2] == net]
            half = 0.5 if net in POWER else 0.15
            left = trunks.x(net) if trunks.wants(net) else min(xs)
            wire("m3", net, left - 0.3, track - half, max(xs) + 0.15, track + half)
            if trunks.wants(net):
                trunks.reach(net, track)
                via("v3", trunks.x(net), track, 2 if net in POWER else 1, 2 if net in POWER else 1)


class Trunks:
    """Vertical Metal4 at the left edge, one per net that leaves a row or is a port."""

    def __init__(self, order):
        self.order, self.spans = list(order), {}

    def wants(self, net):
        return net in self.order

    def x(self, net):
        x = 1.5
        for other in self.order:
            width = 2.0 if other in POWER else 0.4
            if other == net:
                return x + width / 2
            x += width + 0.6
        raise KeyError(net)

    def reach(self, net, y):
        low, high = self.spans.get(net, (y, y))
        self.spans[net] = (min(low, y), max(high, y))

    def draw(self):
        for net, (low, high) in self.spans.items():
            width = 2.0 if net in POWER else 0.4
            x = self.x(net)
            wire("m4", net, x - width / 2, low - 1.0, x + width / 2, high + 1.0)
            if net in CORE_PORTS:
                rect("m4pin", x - width / 2, low - 1.0, x + width / 2, high + 1.0)
                top.shapes(index["m4text"]).insert(pya.DText(net, pya.DTrans(pya.DVector(snap(x), snap(low)))))

    def right(self):
        return self.x(self.order[-1]) + 2.0


def c(name, fingers=None, even="s"):
    return Mos("c." + name, fingers, even)


def n(name, fingers=None, even="s"):
    return Mos("n." + name, fingers, even)


def split(block, name, fingers):
    device = devices[block + "." + name]
    if device["ng"] % fingers:
        raise ValueError(f"{name} has {device['ng']} fingers, no multiple of {fingers}")
    return [Mos(block + "." + name, fingers) for _ in range(device["ng"] // fingers)]


def interdigitate(block, a, b, fingers, pattern):
    """Units of a matched pair in the given order, for example ABBA ABBA."""
    return [Mos(block + "." + (a if letter == "A" else b), fingers) for letter in pattern.replace(" ", "")]


# A MIM capacitor with its plates brought to the trunks on Metal5: the bottom plate directly, the
# top plate through TopMetal1 and TopVia1 to a Metal5 pad over the plate's top edge.

class Cap:
    def __init__(self, key, strap=2.0):
        self.key, self.device = key, devices[key]
        self.size = self.device["w"], self.device["l"]
        self.half = strap / 2
        self.cell = pcell("cmim", w=length(self.size[0]), l=length(self.size[1]))

    def draw(self, x, y, trunks, bottom_y, top_y):
        top_net, bottom_net = self.device["nets"][:2]
        w, h = self.size
        place(self.cell, x, y)
        drawn["m5"].append((bottom_net, pya.DBox(x - 0.6, y - 0.6, x + w + 0.6, y + h + 0.6)))
        # bottom plate, straight left or under the capacitor to its left
        if bottom_y is None:
            wire("m5", bottom_net, trunks.x(bottom_net) - 1.0, y + h / 2 - self.half, x - 0.6, y + h / 2 + self.half)
            trunks.reach(bottom_net, y + h / 2)
        else:
            wire("m5", bottom_net, x + 2.0, bottom_y - self.half, x + 4.0, y - 0.6)
            wire("m5", bottom_net, trunks.x(bottom_net) - 1.0, bottom_y - self.half, x + 4.0, bottom_y + self.half)
            trunks.reach(bottom_net, bottom_y)
        via("v4", trunks.x(bottom_net), bottom_y if bottom_y is not None else y + h / 2, 2, 2)
        # top plate
        cx = x + w / 2
        rect("tm1", cx - 1.5, y + h - 4.0, cx + 1.5, top_y + 1.5)
        for dx in (-0.6, 0.6):
            rect("tv1", cx + dx - 0.21, top_y - 0.21, cx + dx + 0.21, top_y + 0.21)
        wire("m5", top_net, cx - 1.5, top_y - 1.0, cx + 1.5, top_y + 1.0)
        wire("m5", top_net, trunks.x(top_net) - 1.0, top_y - self.half, cx - 1.5, top_y + self.half)
        trunks.reach(top_net, top_y)
        via("v4", trunks.x(top_net), top_y, 2, 2)


# floorplan, bottom to top

def unit_order():
    """Unit halves along the row. R2 (XU0) holds the centre, and each R1 unit puts one half at the
    same distance on either side, so every gain group has its centroid on R2's."""
    side = ["XU0"]
    groups = {8: iter(f"XU{n}" for n in range(8, 16)), 4: iter(f"XU{n}" for n in range(4, 8)),
              2: iter(["XU2", "XU3"]), 1: iter(["XU1"])}
    for size in [8, 4, 8, 2, 8, 4, 8, 1, 8, 4, 8, 2, 8, 4, 8]:
        side.append(next(groups[size]))
    return side[::-1] + side


UNITS = unit_order()

rows = []

# unit array in its REF well, after CG's resistor, clamp and line switches
# The gate lines and CG stay in this row's channel, and each coupling device's gate drops into it,
# because line capacitance to ground lowers the fraction of X2's swing that the gates follow. X2_N
# has one track, between the lines and CG, which both follow it.
LINES = ["n.LR", "n.L0", "n.L1", "n.L2", "n.L3"]
units = Row([[Resistor("n.XRL", 12)],
             [n("XMCL"), n("XMCD1"), n("XMCD2"), n("XMSR"), n("XMS0"), n("XMS1"), n("XMS2"), n("XMS3")],
             [n("XMOR"), n("XMO0"), n("XMO1"), n("XMO2"), n("XMO3")],
             [n("XUD1")] + [n(name, 2, even="d") for name in UNITS] + [n("XUD2")]],
            order=["VSS", "REF", "VDD", "X1", "n.LR", "n.L0", "n.L1", "n.L2", "n.L3", "X2_N", "n.CG"])
rows.append(units)

# coupling devices over their units' halves, then the gate driver's replica in the same well
coupling = Row([[n(name.replace("XU", "XK"), 1) for name in UNITS] + [n("XMPR")]],
               down=LINES + ["X2_N"])
rows.append(coupling)

# gate driver and decode: the bias input, the sinks, the replica's follower and its load, the
# wake boost, the decode NMOS; then the PMOS copies and their switches with the decode PMOS in the
# VDD well, and the steering pair in a well of its own on TAILS
rows.append(Row([[n("XMNB"), n("XMNT"), n("XMNBS"), n("XMNSS"), n("XMND"), n("XMNDW"), n("XMNDS"),
                  n("XMNS"), n("XMNSW"), n("XMF"), n("XMNP"), n("XMNPW"), n("XMNB4"), n("XMNBW"), n("XMFB")]
                 + [n(f"XM{kind}{bit}N") for bit in range(4) for kind in "RQI"],
                 [n("XMPC"), n("XMPB"), n("XMPCT"), n("XMPT"), n("XMPCF"), n("XMPF"), n("XMPCL"), n("XMPL"),
                  n("XMPFS"), n("XMPFB")]
                 + [n(f"XM{kind}{bit}P") for bit in range(4) for kind in "RQI"],
                 [n("XMPA"), n("XMPV")]]))

# resistors of CCII2 and of the gate driver, and CCII2's holding element in its own well on HM
# The holding element stands first, next to the trunks, its follower and HG's clamp beside it,
# so that HG, HF and HV stay in this channel. HG's track is beside HM's, HF's between IB and VSS,
# away from HM, so that HG follows HM and HF does not.
resistors = Row([[c("XMH"), c("XMHA"), c("XMHB"), c("XMHM")],
                 [c("XMHT"), c("XMCG"), c("XMHF"), c("XMHS")],
                 [Resistor("c.XRNC", 4), Resistor("c.XRTB", 16), Resistor("c.XRPW", 7)],
                 [Resistor("n.XRL2", 11), Resistor("n.XRSA", 2), Resistor("n.XRSV", 2)]],
                order=["c.HG", "c.HM", "c.QFG", "IB2", "c.HF", "VSS"])
rows.append(resistors)

# CCII2 sinks and their bias, NMOS
sinks = Row([interdigitate("c", "XMN1", "XMN2", 11, "ABBA ABBA") + split("c", "XMB", 13) + [c("XMC1"), c("XMC2"), c("XMBL1"), c("XMBL2")]])
rows.append(sinks)
rows.append(Row([interdigitate("c", "XMCN1", "XMCN2", 11, "ABBA") + interdigitate("c", "XM1", "XM2", 1, "ABBAAB BAABBA")
                 + [c("XMTD"), c("XMNC"), c("XMCL"), c("XMCD"), c("XSNC"), c("XSIB"), c("XSTB"), c("XSF")] + split("c", "XMFB", 12)]))
rows.append(Row([split("c", "XMT", 28)]))

# CCII2 PMOS: the mirror load and bias in the VDD well, then the main pair and its cascodes, whose
# two halves sit in wells of their own (VDD and VDDO), so each run of like units is a group; last,
# on the substrate, the sink of the follower that drives C_M, where the row has room
rows.append(Row([interdigitate("c", "XML1", "XML2", 2, "ABBAAB BAABBA")
                 + [c("XMPC"), c("XMPC2"), c("XMPC3"), c("XMBT"), c("XMBA"), c("XMBB"), c("XMPW"),
                    c("XSG"), c("XSD1"), c("XSPC"), c("XSPB"), c("XSFB")]]
                + [interdigitate("c", "XMP1", "XMP2", 2, run) for run in ("A", "BB", "AA", "BB", "A")]
                + [interdigitate("c", "XMCP1", "XMCP2", 2, run) for run in ("A", "BB", "AA", "BB", "A")]
                + [split("c", "XMFS", 13)]))

# the three large capacitors (C_bat, C_M, the driver's) in one row, CCII2's holding capacitors over them
# The holding element's nodes are small (HF has 20 fF, HG 500 fF), so their straps are 1 um wide
# and kept from the quiet nets: HG's strap goes straight left from XCHG's middle, and HF's, the
# highest, stands clear of HM's under it.
big_caps = [Cap("c.XCB"), Cap("c.XCM"), Cap("n.XCRD")]
small_caps = [Cap("c.XCHG", 1.0), Cap("c.XCH1", 1.0), Cap("c.XCH2", 1.0), Cap("c.XCHF", 1.0)]
caps = big_caps + small_caps


# every device drawn whole, and once

counted = {}
for part in [part for row in rows for group in row.groups for part in group] + caps:
    counted[part.key] = counted.get(part.key, 0) + (part.fingers if isinstance(part, Mos) else 1)
for key, device in devices.items():
    want = device["ng"] if device["model"].startswith("sg13") else 1
    if counted.get(key, 0) != want:
        raise RuntimeError(f"{key} is drawn {counted.get(key, 0)} times (fingers) against {want}")


# trunks: every port, every net that leaves its row, every capacitor plate

# in name order: a set's order changes from one Python run to the next (string hashing), and
# with it the order of the trunks, so the drawing and its extraction differed between builds
seen = {}
for number, row in enumerate(rows):
    for net in sorted(row.nets()):
        seen.setdefault(net, set()).add(number)
for cap in caps:
    for net in cap.device["nets"][:2]:
        seen.setdefault(net, set()).add("cap")
order = [net for net in CORE_PORTS if net in seen] + [net for net in seen if net not in CORE_PORTS and len(seen[net]) > 1]
order = sorted(order, key=lambda net: (net not in POWER, net not in CORE_PORTS))
# HG's trunk beside HM's, HF's beside IB's
for net, after in (("c.HG", "c.HM"), ("c.HF", "IB2")):
    order.remove(net)
    order.insert(order.index(after) + 1, net)
trunks = Trunks(order)
X0 = trunks.right() + 3.0

y, below = 2.5, None
for row in rows:
    if row is coupling:
        halves = [x for part, x in units.placed if part.key.startswith("n.XU") and not part.key.startswith("n.XUD")]
        row.positions = {0: [x + 1.2 for x in halves]}
    row.draw(y)
    row.plan(below)
    y, below = row.channel_top + 2.6, row
for row in rows:
    row.wire(trunks)

# capacitors beside the rows they span; their Metal5 straps may cross rows, which use no Metal5
# In a row of capacitors the first one's bottom plate goes straight left; each further one drops
# to a strap 3 um lower than the last, under the capacitors to its left, and each top plate rises
# to a strap 3 um higher than the last, so that no two straps cross.
LEVEL = 3.0


def cap_row(row_caps, x, y, clear_last=0.0):
    height = max(cap.size[1] for cap in row_caps)
    for number, cap in enumerate(row_caps):
        last = clear_last if number == len(row_caps) - 1 else 0.0
        cap.draw(x, y, trunks, None if number == 0 else y - LEVEL * number, y + height + LEVEL * (number + 1) + last)
        x += cap.size[0] + 4.0
    return y + height + LEVEL * len(row_caps)


def beside(row_caps, y):
    """Left edge for a row of capacitors beside the rows that their plates span (with their ties)."""
    low, high = y - 1.6, y + max(cap.size[1] for cap in row_caps) + 1.6
    return max(row.right for row in rows if row.y - 2.2 < high and row.channel_top > low) + 6.0


y = resistors.y + 2.0
straps = cap_row(big_caps, beside(big_caps, y), y)
small_y = straps + 3.0 + LEVEL * (len(small_caps) - 1)
cap_row(small_caps, beside(small_caps, small_y), small_y, clear_last=3.0)
trunks.draw()

for row in rows:
    print(f"row at {row.y:7.2f}: {row.right - X0:7.2f} um wide, channel of {len(row.tracks)} tracks")

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print("wrote", GDS, top.dbbox())

# picture for the datasheet, from the GDS just written
if os.environ.get("VOLANT_PNG"):
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(GDS, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(os.environ["VOLANT_PNG"], 1000, 820)
    print("wrote", os.environ["VOLANT_PNG"])

"""Ingmix device drawing on sky130 layers

Transistor rows, taps, tap rings, MIM units and via stacks drawn with
klayout.db from the kit's layers. Poly resistors come from Magic's own
generator (magic_resistors). Every coordinate is in micrometres.

The practice of every drawn block lives here. A via on a DC path, and every
via2 to via4 outside a MIM unit, has two cuts or more (check_cuts refuses a
lone one). Gate fingers of 5 um or more are contacted at both ends (Row with
both_ends). Tap rings guard the devices and the MIM arrays (tap_ring).
"""

import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UNIT = 30.0     # MIM unit side
PITCH = 31.2    # MIM unit pitch, capm spacing 1.2
TRACK = 0.8     # third-metal track width
STEP = 1.6      # track pitch
RING = 0.5      # tap ring width

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
    "m4": (71, 20), "via4": (71, 44), "m5": (72, 20), "capm": (89, 44),
    "m1_label": (68, 5), "m2_label": (69, 5), "m3_label": (70, 5),
    "m4_label": (71, 5), "m5_label": (72, 5), "boundary": (235, 4),
}

# Cut sizes, spacings and enclosures
CUT = {"licon": 0.17, "mcon": 0.17, "via1": 0.15, "via2": 0.20, "via3": 0.20, "via4": 0.80}
CUT_SPACE = {"licon": 0.17, "mcon": 0.19, "via1": 0.17, "via2": 0.20, "via3": 0.20, "via4": 0.80}
# Metal enclosure of each cut, below and above, generous on every side
BELOW = {"mcon": 0.0, "via1": 0.085, "via2": 0.085, "via3": 0.09, "via4": 0.19}
ABOVE = {"mcon": 0.06, "via1": 0.085, "via2": 0.065, "via3": 0.065, "via4": 0.31}
STACK = ["li", "m1", "m2", "m3", "m4", "m5"]
VIA_OF = {("li", "m1"): "mcon", ("m1", "m2"): "via1", ("m2", "m3"): "via2",
          ("m3", "m4"): "via3", ("m4", "m5"): "via4"}


class Canvas:
    """A cell with box helpers on named layers."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.dbu = layout.dbu
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (snap(value) for value in (x0, y0, x1, y1))
        self.cell.shapes(self.index[layer]).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + "_label"]).insert(db.DText(text, x, y))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x - 0.07, y - 0.07, x + 0.07, y + 0.07))

    def place(self, child, x, y, mirror=False, rotation=0):
        trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))

    def cuts(self, cut, x0, y0, x1, y1):
        """Fill a box with as many cuts as fit, centred."""
        size, space = CUT[cut], CUT_SPACE[cut]
        pitch = size + space
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
        left = snap((x0 + x1) / 2 - (columns * pitch - space) / 2)
        bottom = snap((y0 + y1) / 2 - (rows * pitch - space) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(cut, x, y, x + size, y + size)

    def cut_array(self, cut, x, y, columns, rows):
        """A fixed array of cuts at minimum pitch, centred at x, y."""
        size, space = CUT[cut], CUT_SPACE[cut]
        pitch = size + space
        left = x - (columns * pitch - space) / 2
        bottom = y - (rows * pitch - space) / 2
        for column in range(columns):
            for row in range(rows):
                cx, cy = left + column * pitch, bottom + row * pitch
                self.box(cut, cx, cy, cx + size, cy + size)

    def via(self, lower, upper, x0, y0, x1, y1):
        """Join metal layers lower..upper over a box, with every cut between."""
        first, last = STACK.index(lower), STACK.index(upper)
        for level in range(first, last):
            below, above = STACK[level], STACK[level + 1]
            cut = VIA_OF[(below, above)]
            margin = max(BELOW[cut], ABOVE[cut])
            self.box(below, x0, y0, x1, y1)
            self.box(above, x0, y0, x1, y1)
            self.cuts(cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin)


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


class Row:
    """A row of transistor fingers on one diffusion strip.

    regions lists the net of each source or drain strip from left to right,
    and gates the net of each finger between them. Each gate is contacted
    above ("top") or below ("bottom") the diffusion, where a first-metal bar
    joins the fingers of one net. With both_ends, every working gate is also
    contacted at its other end, in a far band beyond the near one, so each
    net has a near bar at one end and a far bar at the other. Each region
    strip rises ("up") or falls ("down") on second metal to the bus rows. A
    finger whose gate net equals both neighbours is a dummy, tied to them
    above the diffusion. With tie, the two end fingers are dummies held off
    by that net, which their gates and outer strips carry, so the inner end
    strips stay on their own net. Magic gives a dummy shorted to a signal
    net that net's whole junction again, on top of every finger's share, so
    a sensitive net's row ends on dummies held off on a rail. Such dummies
    are devices in LVS, and the schematic lists them.

    A subclass may set BAND to draw each strip's via1 and second metal only
    over that length at the end toward its route, which keeps the second
    metal of neighbouring strips apart. The strips of the nets in BARE then
    also carry first metal only over that band, and local interconnect
    along the rest.
    """

    GATE = 0.15
    REGION = 0.50
    BAND = None
    BARE = ()
    # Contact pad offsets beyond the diffusion edge, near and far band
    PAD = {"near": 0.16, "far": 0.72}
    PAD_HEIGHT = 0.33
    # How far the gate contacts reach beyond the diffusion, one band or two
    REACH = {False: 0.51, True: 1.07}

    def __init__(self, canvas, kind, x, y, width, regions, gates, sides, routes, both_ends=False, tie=None,
                 length=None):
        assert len(gates) == len(regions) - 1 == len(sides)
        self.canvas, self.kind = canvas, kind
        self.tie = tie
        if length is not None:
            self.GATE = length
        self.x, self.y, self.width = x, y, width
        self.regions, self.gates, self.sides, self.routes = regions, gates, sides, routes
        self.both_ends = both_ends
        self.pitch = self.REGION + self.GATE
        self.length = len(regions) * self.REGION + len(gates) * self.GATE
        self.strip_x = [snap(x + i * self.pitch + self.REGION / 2) for i in range(len(regions))]
        self.gate_x = [snap(x + i * self.pitch + self.REGION + self.GATE / 2) for i in range(len(gates))]
        self.reach = self.REACH[both_ends]
        self.draw()

    @classmethod
    def span(cls, fingers, length=None):
        """Length of a row of this many working fingers with a dummy at each end."""
        return (fingers + 3) * cls.REGION + (fingers + 2) * (cls.GATE if length is None else length)

    def band(self, index):
        """The (y0, y1) of a strip's via1 and second metal.

        An unrouted end strip takes its inner neighbour's band, where the
        dummy finger's tie joins them.
        """
        y, w = self.y, self.width
        if self.BAND is None:
            return y, y + w
        route = self.routes[index]
        if route is None:
            inner = 1 if index == 0 else len(self.regions) - 2
            route = self.routes[inner]
        if route == "up":
            return y + w - self.BAND, y + w
        return y, y + self.BAND

    def dummy(self, index):
        if self.tie and index in (0, len(self.gates) - 1):
            return True
        net = self.gates[index]
        return self.regions[index] == net == self.regions[index + 1]

    def pad(self, side, band):
        """The (y0, y1) of a gate contact pad on one side, in one band."""
        offset = self.PAD[band]
        if side == "top":
            y0 = self.y + self.width + offset
            return y0, y0 + self.PAD_HEIGHT
        y1 = self.y - offset
        return y1 - self.PAD_HEIGHT, y1

    def contacts(self, index):
        """The (side, band) of each contact of a gate."""
        near = self.sides[index]
        if self.both_ends and not self.dummy(index):
            return [(near, "near"), ("bottom" if near == "top" else "top", "far")]
        return [(near, "near")]

    def draw(self):
        c, x, y, w = self.canvas, self.x, self.y, self.width
        implant = "nsdm" if self.kind == "n" else "psdm"
        c.box("diff", x, y, x + self.length, y + w)
        c.box(implant, x - 0.13, y - 0.13, x + self.length + 0.13, y + w + 0.13)
        if self.kind == "p":
            c.box("nwell", x - 0.2, y - 0.2, x + self.length + 0.2, y + w + 0.2)

        # Contact each source and drain strip
        for index, sx in enumerate(self.strip_x):
            c.box("li", sx - 0.085, y, sx + 0.085, y + w)
            c.cuts("licon", sx - 0.085, y + 0.1, sx + 0.085, y + w - 0.1)
            band = self.band(index)
            m1 = band if self.regions[index] in self.BARE else (y, y + w)
            c.cuts("mcon", sx - 0.085, m1[0] + 0.1, sx + 0.085, m1[1] - 0.1)
            c.box("m1", sx - 0.13, m1[0], sx + 0.13, m1[1])
            c.cuts("via1", sx - 0.075, band[0] + 0.1, sx + 0.075, band[1] - 0.1)
            c.box("m2", sx - 0.15, band[0], sx + 0.15, band[1])

        # Draw each gate with its contact pads
        # The poly contacts keep 0.235 um from p diffusion (licon.9)
        for index, gx in enumerate(self.gate_x):
            pads = [(side, self.pad(side, band)) for side, band in self.contacts(index)]
            ends = {side: bounds for side, bounds in pads}
            bottom = ends["bottom"][0] if "bottom" in ends else y - 0.13
            top = ends["top"][1] if "top" in ends else y + w + 0.13
            c.box("poly", gx - self.GATE / 2, bottom, gx + self.GATE / 2, top)
            # Widen the run to a far pad to the pad's width, which cuts its 231 ohm to 82
            for side, band in self.contacts(index):
                if band == "far":
                    near_y0, near_y1 = self.pad(side, "near")
                    far_y0, far_y1 = self.pad(side, "far")
                    c.box("poly", gx - 0.165, min(near_y0, far_y0), gx + 0.165, max(near_y1, far_y1))
            for side, (pad_y0, pad_y1) in pads:
                c.box("poly", gx - 0.165, pad_y0, gx + 0.165, pad_y1)
                cy = (pad_y0 + pad_y1) / 2
                c.box("licon", gx - 0.085, cy - 0.085, gx + 0.085, cy + 0.085)
                c.box("li", gx - 0.165, cy - 0.085, gx + 0.165, cy + 0.085)
                if self.dummy(index):
                    # Tie a dummy's gate to its outer strip on li, and both strips on met2
                    outer = self.strip_x[0] if index == 0 else self.strip_x[-1]
                    c.box("li", min(outer - 0.085, gx), min(y + w, cy - 0.085),
                          max(outer + 0.085, gx), max(y + w, cy + 0.085))
                    if self.tie:
                        continue
                    left, right = self.strip_x[index], self.strip_x[index + 1]
                    band = self.band(index + 1 if index == 0 else index)
                    middle = (band[0] + band[1]) / 2
                    c.box("m2", left, middle - 0.15, right, middle + 0.15)
                    continue
                c.box("mcon", gx - 0.085, cy - 0.085, gx + 0.085, cy + 0.085)
                c.box("m1", gx - 0.17, cy - 0.135, gx + 0.17, cy + 0.135)
        for side in ("top", "bottom"):
            if any(s == side for i in range(len(self.gates)) for s, _ in self.contacts(i)):
                band = (y + w + 0.14, y + w + self.reach) if side == "top" else (y - self.reach, y - 0.14)
                c.box("npc", x, band[0], x + self.length, band[1])

        # Join the gates of each net on first metal, one bar a band
        for side, band, net, x0, x1, y0, y1 in self.bars():
            c.box("m1", x0, y0, x1, y1)

    def bars(self):
        """Every first-metal gate bar as (side, band, net, x0, x1, y0, y1)."""
        found = []
        for side in ("top", "bottom"):
            for band in ("near", "far"):
                members = [i for i in range(len(self.gates)) if not self.dummy(i)
                           and (side, band) in self.contacts(i)]
                if not members:
                    continue
                nets = {self.gates[i] for i in members}
                assert len(nets) == 1, f"one gate net a band, got {nets}"
                xs = [self.gate_x[i] for i in members]
                pad_y0, pad_y1 = self.pad(side, band)
                cy = (pad_y0 + pad_y1) / 2
                found.append((side, band, nets.pop(), min(xs) - 0.17, max(xs) + 0.17,
                              cy - 0.135, cy + 0.135))
        return found

    def gate_bar(self, side, band="near"):
        """The first-metal bar of one side and band: (x0, x1, y0, y1)."""
        for bar_side, bar_band, net, x0, x1, y0, y1 in self.bars():
            if (bar_side, bar_band) == (side, band):
                return x0, x1, y0, y1
        raise KeyError(f"no gate bar at {side} {band}")

    def route(self, buses):
        """Run each strip on second metal to its bus and drop two via2 cuts there.

        buses maps a net to the (y0, y1) of its third-metal bus.
        """
        c, y, w = self.canvas, self.y, self.width
        for index, (sx, net) in enumerate(zip(self.strip_x, self.regions)):
            direction = self.routes[index]
            if direction is None:
                continue
            y0, y1 = buses[net]
            if direction == "up":
                c.box("m2", sx - 0.15, y + w, sx + 0.15, y1)
            else:
                c.box("m2", sx - 0.15, y0, sx + 0.15, y)
            # Stack the two cuts along the strip, which is too narrow for two across
            c.cut_array("via2", sx, (y0 + y1) / 2, 1, 2)


def tap_strip(canvas, kind, x0, x1, y0, height=0.5):
    """A substrate (p) or well (n) tap strip with first metal over it."""
    c = canvas
    implant = "psdm" if kind == "p" else "nsdm"
    c.box("tap", x0, y0, x1, y0 + height)
    c.box(implant, x0 - 0.13, y0 - 0.13, x1 + 0.13, y0 + height + 0.13)
    c.box("li", x0, y0, x1, y0 + height)
    c.cuts("licon", x0 + 0.12, y0 + 0.06, x1 - 0.12, y0 + height - 0.06)
    c.cuts("mcon", x0 + 0.12, y0 + 0.06, x1 - 0.12, y0 + height - 0.06)
    c.box("m1", x0, y0, x1, y0 + height)


def tap_ring(canvas, kind, x0, y0, x1, y1, width=0.5, metal=("top", "bottom", "left", "right")):
    """A substrate (p) or well (n) tap ring with outer corners x0, y0 and x1, y1.

    Every side has li over its tap, tied by licon. The sides named in metal
    also get mcon and first metal. Leave a side's metal off where gate bars
    cross it on first metal.
    """
    c = canvas
    implant = "psdm" if kind == "p" else "nsdm"
    sides = {"bottom": (x0, y0, x1, y0 + width), "top": (x0, y1 - width, x1, y1),
             "left": (x0, y0 + width, x0 + width, y1 - width),
             "right": (x1 - width, y0 + width, x1, y1 - width)}
    for name, (left, bottom, right, top) in sides.items():
        c.box("tap", left, bottom, right, top)
        c.box("li", left, bottom, right, top)
        # Keep the side cuts 0.2 um from the corners, where the other sides' cuts lie
        if name in ("top", "bottom"):
            box = (left + 0.12, bottom + 0.06, right - 0.12, top - 0.06)
        else:
            box = (left + 0.06, bottom + 0.2, right - 0.06, top - 0.2)
        c.cuts("licon", *box)
        if name in metal:
            c.cuts("mcon", *box)
            c.box("m1", left, bottom, right, top)
    grow = 0.13
    c.box(implant, x0 - grow, y0 - grow, x1 + grow, y0 + width + grow)
    c.box(implant, x0 - grow, y1 - width - grow, x1 + grow, y1 + grow)
    c.box(implant, x0 - grow, y0 - grow, x0 + width + grow, y1 + grow)
    c.box(implant, x1 - width - grow, y0 - grow, x1 + grow, y1 + grow)


def check_cuts(layout, cell, names=("via2", "via3", "via4"), least=2):
    """Refuse a via of fewer than least cuts outside a MIM unit.

    Cuts closer than their minimum spacing plus one grid step belong to one
    via. The sparse via3 grid of a MIM top plate lies inside its capm and is
    left out.
    """
    capm = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["capm"])))
    total = sum(db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).count() for name in names)
    if total == 0:
        raise ValueError(f"no {', '.join(names)} cut in {cell.name}: nothing to count")
    for name in names:
        print(f"layout: counting {name} cuts")
        cuts = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
        outside = cuts.not_interacting(capm)
        grow = int(round(CUT_SPACE[name] / 2 / layout.dbu)) + 1
        vias = outside.sized(grow).merged()
        lone = vias.interacting(outside, 1, least - 1)
        if not lone.is_empty():
            places = ", ".join(str(polygon.bbox().center().to_dtype(layout.dbu))
                               for polygon in list(lone.each())[:5])
            raise ValueError(f"{lone.count()} {name} with fewer than {least} cuts, at {places}")


def mim_unit(canvas, x0, y0, side=30.0, plate=True, via_pitch=2.0):
    """One cap_mim_m3_1 unit with its lower left capm corner at x0, y0.

    The top plate is met4 over the capm with a sparse via3 grid. plate draws
    the unit's own met3 bottom plate; an array that shares one plate leaves
    it out and draws the plate once.
    """
    c = canvas
    c.box("capm", x0, y0, x0 + side, y0 + side)
    if plate:
        c.box("m3", x0 - 0.2, y0 - 0.2, x0 + side + 0.2, y0 + side + 0.2)
    c.box("m4", x0 + 0.2, y0 + 0.2, x0 + side - 0.2, y0 + side - 0.2)
    count = int((side - 1.0) / via_pitch) + 1
    start = (side - (count - 1) * via_pitch) / 2
    for i in range(count):
        for j in range(count):
            vx, vy = snap(x0 + start + i * via_pitch - 0.1), snap(y0 + start + j * via_pitch - 0.1)
            c.box("via3", vx, vy, vx + 0.2, vy + 0.2)


def magic_resistors(sizes, folder):
    """Draw each res_high_po size with Magic's generator into one GDS file.

    sizes maps a cell name to (w, l) with l the drawn body length. Returns
    the GDS path. Magic's generator holds the head and implant rules, so the
    resistors are taken from it whole and wired here.
    """
    import os
    import shutil
    import subprocess

    # Start clean, because Magic would load a stale cell of the same name
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    script = [f"cd {folder}"]
    for name, (width, length) in sizes.items():
        variant = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}[width]
        device = f"sky130_fd_pr__res_high_po_{variant}"
        script += [f"load {name} -silent", "box 0 0 0 0",
                   f"set p [sky130::{device}_defaults]",
                   f"dict set p w {width}", f"dict set p l {length}", "dict set p guard 0",
                   f"magic::gencell sky130::{device} {name}_device {{*}}$p",
                   f"save {name}"]
    script += ["load resistors -silent", "box 0 0 0 0"]
    for index, name in enumerate(sizes):
        script += [f"getcell {name}", f"move e {index * 20}um"]
    script += ["save resistors", "gds write resistors.gds", "quit -noprompt"]
    tcl = os.path.join(folder, "resistors.tcl")
    with open(tcl, "w") as handle:
        handle.write("\n".join(script) + "\n")
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, tcl],
                            capture_output=True, text=True, timeout=300)
    path = os.path.join(folder, "resistors.gds")
    if result.returncode != 0 or not os.path.exists(path):
        raise RuntimeError("magic failed to draw the resistors:\n" + result.stdout[-2000:] + result.stderr[-2000:])
    return path


def heads(layout, cell):
    """The two first-metal heads of a resistor cell, lower one first."""
    index = layout.layer(*LAYERS["m1"])
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    boxes = sorted((polygon.bbox() for polygon in region.each()), key=lambda box: box.bottom)
    assert len(boxes) == 2, f"{cell.name}: expected two heads, found {len(boxes)}"
    return [box.to_dtype(layout.dbu) for box in boxes]


def read_schematic(path, name):
    """Every instance of subcircuit name as name -> (nets, model, parameters)."""
    text = open(path).read()
    start = text.index(f".subckt {name} ")
    body = text[start:text.index(".ends", start)]
    devices = {}
    for line in body.splitlines()[1:]:
        line = line.split("$")[0].strip()
        if not line.startswith("X"):
            continue
        words = line.split()
        parameters = dict(word.split("=") for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = (plain[:-1], plain[-1], {k: float(v) for k, v in parameters.items()})
    return devices


def unit_strips(units):
    """The strip nets and gate nets of units (end, middle, gate, fingers) in a row.

    A unit runs end, middle, end and so on, and shares its end strips with
    its neighbours, so neighbouring units must agree there.
    """
    regions, gates = [units[0][0]], []
    for end, middle, gate, fingers in units:
        assert regions[-1] == end, "neighbouring units must share their strip"
        for finger in range(fingers):
            regions.append(middle if finger % 2 == 0 else end)
            gates.append(gate)
    return regions, gates


def group(devices, pattern):
    """Instances whose names match pattern, in schematic order."""
    return {name: device for name, device in devices.items() if re.fullmatch(pattern, name)}


class Block:
    """One drawn block: the devices of its schematic, its cell and wiring helpers.

    A block's script subclasses this and draws in build(). Tracks are
    horizontal third-metal wires, recorded by net in self.tracks.
    """

    def __init__(self, schematic, name):
        self.name = name
        self.devices = read_schematic(schematic, name)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.canvas = Canvas(self.layout, name)
        self.tracks = {}

    def track(self, net, y, x0, x1):
        """A horizontal third-metal track of net, centred at y."""
        c = self.canvas
        c.box("m3", x0, y - TRACK / 2, x1, y + TRACK / 2)
        self.tracks.setdefault(net, []).append((y, x0, x1))
        return y

    def drop(self, x, y_from, y_track):
        """A second-metal strap from y_from to a track, with two via2 cuts along it."""
        c = self.canvas
        top = max(y_from, y_track + 0.4)
        bottom = min(y_from, y_track - 0.4)
        c.box("m2", x - 0.15, bottom, x + 0.15, top)
        c.cut_array("via2", x, y_track, 1, 2)

    def land(self, x, y):
        """A 2 by 2 via3 from a fourth-metal trunk onto a track at x, y."""
        self.canvas.cut_array("via3", x, y, 2, 2)

    def stack(self, lower, upper, x, y, size=1.2):
        """A via stack from lower to upper metal centred at x, y."""
        half = size / 2
        self.canvas.via(lower, upper, x - half, y - half, x + half, y + half)

    def head_via(self, head):
        """Lift a resistor head to second metal, widening a narrow head's pad."""
        half = max(head.width() / 2, 0.3)
        x = head.center().x
        self.canvas.via("m1", "m2", x - half, head.bottom, x + half, head.top)

    def trunk(self, layer, x, y0, y1, width=1.2):
        """A vertical strap on fourth or fifth metal."""
        self.canvas.box(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))

    def bar_to(self, row, side, x_to):
        """Extend a row's gate bar on first metal to x_to and return its centre y."""
        x0, x1, y0, y1 = row.gate_bar(side)
        self.canvas.box("m1", min(x0, x_to), y0, max(x1, x_to), y1)
        return (y0 + y1) / 2

    def bars_to(self, rows, net, x_to):
        """Extend every gate bar of net, near and far, to x_to and return their centre ys."""
        ys = []
        for row in rows:
            for side, band, bar_net, x0, x1, y0, y1 in row.bars():
                if bar_net == net:
                    self.canvas.box("m1", min(x0, x_to), y0, max(x1, x_to), y1)
                    ys.append((y0 + y1) / 2)
        return ys

    def finger_row(self, kind, x, y, finger_width, units, drains_up, top_gate, both_ends=False, near="top",
                   length=None):
        """A row of units between dummies. Each unit is (drain, source, gate, fingers).

        A unit runs drain, source, drain and so on, and shares its end strips
        with its neighbours, so neighbouring units must agree there. near is
        the side of top_gate's near contacts, and the dummies are contacted
        on top. length is the gate length, 0.15 um unless given.
        """
        regions, gates = unit_strips(units)
        ends = regions[0], regions[-1]
        regions = [ends[0]] + regions + [ends[1]]
        gates = [ends[0]] + gates + [ends[1]]
        far = "bottom" if near == "top" else "top"
        sides = ["top" if gate in ends else near if gate == top_gate else far for gate in gates]
        drain_nets = {unit[0] for unit in units}
        routes = [None] + [("up" if drains_up else "down") if net in drain_nets
                           else ("down" if drains_up else "up") for net in regions[1:-1]] + [None]
        return Row(self.canvas, kind, x, y, finger_width, regions, gates, sides, routes, both_ends,
                   length=length)

    def resistors(self, prefix, x, y_top, direction):
        """Place a group of parallel resistors, heads up, the first at x.

        Further units step away from the centre line (direction -1 is left).
        Returns the lower and upper head boxes of each unit, in core units.
        """
        placed = []
        for index, name in enumerate(group(self.devices, prefix + r"\d*")):
            cell = self.layout.cell(self.resistor_cells[name])
            lower, upper = heads(self.layout, cell)
            box = cell.dbbox()
            dx = x + direction * index * (box.width() + 2.0) - box.center().x
            dy = y_top - upper.top
            self.canvas.place(cell, dx, dy)
            placed.append((lower.moved(dx, dy), upper.moved(dx, dy)))
        return placed

    def draw_resistors(self):
        """Draw every resistor size of the schematic with Magic's generator."""
        sizes, cells = {}, {}
        for name, (nets, model, parameters) in self.devices.items():
            if model != "sky130_fd_pr__res_high_po":
                continue
            key = (parameters["w"], parameters["l"])
            cell_name = "res_w{}_l{}".format(*key).replace(".", "p")
            sizes[cell_name] = key
            cells[name] = cell_name
        gds = magic_resistors(sizes, os.path.join(ROOT, "build", "layout", self.name, "magic"))
        self.layout.read(gds)
        self.layout.delete_cell(self.layout.cell("resistors").cell_index())
        self.resistor_cells = cells

    def check_under_mim(self):
        """Keep every shape below third metal wholly clear of the MIM units.

        This is stricter than capm.10, which only forbids a shape to straddle a
        MIM's edge, and it also keeps other nets' metal from under the arrays.
        """
        layout, cell = self.layout, self.canvas.cell
        capm = db.Region(cell.begin_shapes_rec(layout.layer(89, 44))).merged()
        for name in ("nwell", "diff", "tap", "poly", "li", "m1", "m2"):
            region = db.Region(cell.begin_shapes_rec(self.canvas.index[name]))
            under = region.interacting(capm)
            assert under.is_empty(), f"{name} under a MIM unit at {under.bbox().to_dtype(layout.dbu)}"

    @classmethod
    def main(cls, abstract=True):
        """Draw the block from its schematic, or the one the first argument names.

        Writes build/gds/NAME.gds and, with abstract, its LEF abstract
        build/lef/NAME.lef.
        """
        from lef import write_lef
        name = cls.NAME
        schematic = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "ip", f"{name}.spice")
        block = cls(schematic).build()
        block.write(os.path.join(ROOT, "build", "gds"))
        if abstract:
            folder = os.path.join(ROOT, "build", "lef")
            os.makedirs(folder, exist_ok=True)
            write_lef(block.layout, block.canvas.cell, os.path.join(folder, f"{name}.lef"))

    def write(self, folder):
        """Write the block's cell to folder/NAME.gds and return the path."""
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, f"{self.name}.gds")
        self.canvas.cell.write(path)
        print(f"layout: wrote {path}")
        return path

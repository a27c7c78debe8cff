"""Ingmix transconductor layout

Draws ip/gm.spice as build/gds/gm.gds and its LEF abstract as
build/lef/gm.lef. Sizes and unit counts are read from the schematic, so the
drawing follows it. The Gm units lie at the east end of the middle band in
two rows inside a substrate tap ring. Each side's units share one island a
row, the sides cross-coupled in a common centroid, and every island runs
source, drain, source and so on, so each drain strip lies between two gates
and the dummies tie to sources. The degeneration and gate feed resistors sit
west of the rows, so the drain lanes of x_p and x_n run only across the rows
to the east edge, and each bleed resistor's trunk lands between the islands.
The feed caps and bleed resistors fill the north, the gate caps the south,
both arrays on one VSS plate each. The positive side's gate and source
tracks lie above the centre line and the negative side's below, mirrored,
with the gates entering from the west and the drains and sources leaving
east. The drain lanes swap sides between the islands and leave x_p above.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (PITCH, RING, STEP, TRACK, UNIT, Block, Row, check_cuts,  # noqa: E402
                     group, heads, mim_unit, tap_ring, tap_strip)

# Draw each Gm unit as two fingers of 20 um
# Each finger is one transistor of the simulated extraction, so fewer fingers
# keep the whole-mixer benches fast. Contacted at both ends, the twelve
# fingers of a side give about 13 ohm of gate resistance.
FINGERS = 2
TRUNK_GAP = 4.0         # between the islands of a row, room for a gate riser and a bleed trunk
BAND = 0.8              # length of a strip's second metal, at the end where it leaves
# The drain strips carry first metal only over that band, and local interconnect
# along the rest, which keeps them from coupling to the sources beside them. The
# local interconnect and diffusion give about 60 ohm per um, so each side's drains
# see some 15 ohm in series and a strip's far end drops about 13 mV. The
# capacitance-only extraction does not see either.
BARE = ("x_p", "x_n")
ROW_GAP = 2.8           # from the centre line to a row's diffusion, room for three drain lanes
LANE = 1.2              # from the centre line to each drain lane
LANE_WIDTH = 0.6        # of a drain lane, narrow for less capacitance, widened where a trunk lands
RESISTOR_GAP = 2.0      # between neighbouring resistor cells
CAP_ROWS = 2            # unit rows of each MIM array
# Keep the outline 2 um beyond the MIM plates, so that they make no pins
WEST = -2.5


class Gm(Block):

    NAME = "gm"

    def __init__(self, schematic):
        super().__init__(schematic, self.NAME)

    def extent(self):
        """Set the east edge from the gate caps, the wider MIM array."""
        self.gate_columns = -(-len(group(self.devices, r"XCgate\d+")) // CAP_ROWS)
        self.east = self.gate_columns * PITCH - (PITCH - UNIT) - WEST
        # The ring's east corners reach the south plate, which ends 0.5 um beyond the units
        self.ring_east = self.east + WEST + 0.5

    def rows(self):
        """The Gm units, the replica and a dummy island as two rows at the east edge.

        Each side has one island of half its units in each row. The upper row
        runs replica, negative, positive and the lower row dummy, positive,
        negative, so both sides share one centroid. A unit island runs
        source, drain, source and so on between two dummy fingers held off on
        VSS, so every drain strip lies between two gates of its own side and
        the extraction counts each source strip once. The lower row is shifted by one strip, as the core's quad is.
        """
        positive = group(self.devices, r"XMgm_p\d+")
        negative = group(self.devices, r"XMgm_n\d+")
        assert len(positive) == len(negative) == 6, "the common centroid needs six units a side"
        sizes = {(params["w"], params["l"]) for _, _, params in
                 list(positive.values()) + list(negative.values()) + [self.devices["XMrep"]]}
        assert len(sizes) == 1, f"Gm units and replica differ: {sizes}"
        width, length = sizes.pop()
        finger = width / FINGERS
        self.finger = finger
        # Row draws the gate length of its class, 0.15 um unless told
        # Keep each strip's second metal to the end where it leaves, away from its neighbours
        self.row_class = type("GateRow", (Row,), {"GATE": length, "BAND": BAND, "BARE": BARE})
        # Order each unit's nets as drain, source, gate
        def nets(name):
            drain, gate, source = self.devices[name][0][:3]
            return drain, source, gate
        a, b, replica = nets(next(iter(positive))), nets(next(iter(negative))), nets("XMrep")
        fingers = FINGERS * len(positive) // 2
        plan = [[(replica, FINGERS), (b, fingers), (a, fingers)],
                [(None, FINGERS), (a, fingers), (b, fingers)]]
        spans = [self.row_class.span(count) for _, count in plan[0]]
        shift = Row.REGION + length
        # End the lower row, the longer by its shift, 1.5 um inside the ring
        self.x_end = self.ring_east - RING - 1.0
        self.x0 = self.x_end - shift - sum(spans) - (len(spans) - 1) * TRUNK_GAP
        y_rows = (ROW_GAP, -ROW_GAP - finger)
        self.islands = []
        for index, (units, y) in enumerate(zip(plan, y_rows)):
            x = self.x0 + index * shift
            for column, ((unit, count), span) in enumerate(zip(units, spans)):
                row = self.island(x, y, index, unit, count)
                self.islands.append((index, column, unit, row))
                x += span + TRUNK_GAP
        self.row_top = ROW_GAP + finger
        # Land each bleed trunk in the gap west of an upper island, clear of the gate riser
        # The positive side's trunk lands in the west gap and the negative side's between the islands.
        gaps = [row.x - 2.4 for index, column, unit, row in self.islands if index == 0 and column > 0]
        self.x_trunk = {a[0]: gaps[0], b[0]: gaps[1]}

    def island(self, x, y, index, unit, fingers):
        """One island between dummy fingers, or a dummy island of VSS fingers.

        A Gm island starts and ends on a source strip. The replica's island
        starts and ends on its drain, which is the bias node.
        """
        near = "top" if index == 0 else "bottom"
        toward, away = ("down", "up") if index == 0 else ("up", "down")
        if unit is None:
            regions = ["VSS"] * (fingers + 3)
            gates = ["VSS"] * (fingers + 2)
            # Only tie_dummy routes these strips, toward the tap strip between the rows
            routes = [toward] * len(regions)
        else:
            drain, source, gate = unit
            end = drain if unit[2] == drain else source
            other = source if end == drain else drain
            inner = [end if i % 2 == 0 else other for i in range(fingers + 1)]
            # Hold a Gm island's end dummies off on VSS, as the schematic's XMgm_dummy instances are
            tie = None if end == drain else "VSS"
            outer = tie or end
            regions = [outer] + inner + [outer]
            gates = [outer] + [gate] * fingers + [outer]
            routes = [None] + [toward if net == drain else away for net in inner] + [None]
        sides = [near] * len(gates)
        # Contact every gate at both ends, the fingers being 5 um or more
        return self.row_class(self.canvas, "n", x, y, self.finger, regions, gates, sides, routes,
                              both_ends=True, tie=None if unit is None else tie)

    def tracks_and_ring(self):
        """Lay the tracks of both rows, route the strips and gates, and guard them with a ring."""
        c = self.canvas
        # Lay a drain lane above and below the centre line, each row's drains on its own
        self.lanes = (LANE, -LANE)
        upper = ["s_p", "s_n", "source_rep", "in_n", "in_p"]
        lower = ["s_n", "s_p", None, "in_p", "in_n"]
        y_first = self.row_top + Row.REACH[True] + 0.35 + RING + 1.3
        self.upper = {net: y_first + i * STEP for i, net in enumerate(upper)}
        self.lower = {net: -(y_first + i * STEP) for i, net in enumerate(lower) if net}
        # The bias track lies on the upper lane, west of the Gm islands
        self.y_ibg = LANE

        # Route each island's strips and gate
        self.risers = {}
        for index, column, unit, row in self.islands:
            if unit is None:
                self.tie_dummy(row, index)
                continue
            drain, source, gate = unit
            tracks = self.upper if index == 0 else self.lower
            buses = {source: tracks[source] if source in tracks else None}
            buses[drain] = self.lanes[index]
            row.route({net: (y - TRACK / 2, y + TRACK / 2) for net, y in buses.items()})
            # Pad the narrow lane at each drain's via2 pair, which needs a full track's height
            if drain.startswith("x_"):
                for sx, net in zip(row.strip_x, row.regions):
                    if net == drain:
                        c.box("m3", sx - 0.2, buses[drain] - TRACK / 2, sx + 0.2, buses[drain] + TRACK / 2)
            # Join the near and far gate bars on a second-metal riser left of the island
            x = row.x - 1.0
            ys = self.bars_to([row], gate, x)
            for y in ys:
                c.via("m1", "m2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
            c.box("m2", x - 0.3, min(ys) - 0.3, x + 0.3, max(ys) + 0.3)
            near = max(ys) if index == 0 else min(ys)
            self.drop(x, near, tracks[gate] if gate in tracks else self.y_ibg)
            self.risers[(index, gate)] = x
            if gate == drain:
                self.replica = row

        # Guard the rows with a substrate ring and a tap strip between the replica and dummy islands
        # The strip ends with the dummy island, short of the drain lanes, whose edges would couple to it.
        clear = Row.REACH[True] + 0.35
        self.ring = (self.x0 - 2.5, -self.row_top - clear - RING, self.ring_east,
                     self.row_top + clear + RING)
        tap_ring(c, "p", *self.ring, width=RING)
        # Tie each held-off dummy's gate, and with it its outer strip, to the ring on local interconnect
        for index, column, unit, row in self.islands:
            if not row.tie:
                continue
            y_ring = self.ring[3] - RING / 2 if index == 0 else self.ring[1] + RING / 2
            for gx, dummy in ((row.gate_x[0], 0), (row.gate_x[-1], len(row.gates) - 1)):
                y0, y1 = row.pad(row.sides[dummy], "near")
                c.box("li", gx - 0.085, min(y0, y_ring), gx + 0.085, max(y1, y_ring))
        dummy = next(row for index, column, unit, row in self.islands if unit is None)
        tap_strip(c, "p", self.ring[0] + RING, dummy.strip_x[-1] + 0.3, -0.25)

    def tie_dummy(self, row, index):
        """Tie a dummy island's strips to the tap strip between the rows."""
        c = self.canvas
        for sx in row.strip_x:
            if index == 0:
                c.box("m2", sx - 0.15, -0.16, sx + 0.15, row.y)
            else:
                c.box("m2", sx - 0.15, row.y + row.width, sx + 0.15, 0.16)
            c.box("via1", sx - 0.075, -0.075, sx + 0.075, 0.075)

    def draw_tracks(self):
        """Run each track from its first strip, head or trunk to where it leaves or ends."""
        c = self.canvas
        replica = self.replica
        sources = [sx for sx, net in zip(replica.strip_x, replica.regions) if net == "source_rep"]
        self.track("ibg", self.y_ibg, min(self.x_ibg, self.rb_ibg_x) - 0.6, replica.strip_x[-2] + 0.4)
        self.track("source_rep", self.upper["source_rep"], self.rs_rep_x - 0.6, max(sources) + 0.4)
        east = self.east
        self.drain_tracks()
        # Run each source net's port copy to the east edge and its other copy across the rows
        self.track("s_p", self.upper["s_p"], self.rs_start, east)
        self.track("s_n", self.upper["s_n"], self.rs_start, self.x_end)
        self.track("s_n", self.lower["s_n"], self.x_s_n - 0.6, east)
        self.track("s_p", self.lower["s_p"], self.x_s_p - 0.6, self.x_end)
        # Run each gate track to its own island's riser
        self.track("in_n", self.upper["in_n"], self.rb_in_n_x - 0.6, self.risers[(0, "in_n")] + 0.6)
        self.track("in_p", self.upper["in_p"], WEST, self.risers[(0, "in_p")] + 0.6)
        self.track("in_p", self.lower["in_p"], self.x_in_p - 0.6, self.risers[(1, "in_p")] + 0.6)
        self.track("in_n", self.lower["in_n"], WEST, self.risers[(1, "in_n")] + 0.6)
        for net, y, x in (("in_p", self.upper["in_p"], WEST + 0.5), ("in_n", self.lower["in_n"], WEST + 0.5),
                          ("x_p", LANE, east - 0.5), ("x_n", -LANE, east - 0.5),
                          ("s_p", self.upper["s_p"], east - 0.5), ("s_n", self.lower["s_n"], east - 0.5)):
            c.label("m3", net, x, y)

    def drain_tracks(self):
        """Run the drain lanes and swap them between the islands.

        West of the middle gap the upper lane carries x_n and the lower x_p,
        east of it the reverse, so no drain leader crosses the other side's
        lane. The x_n bleed trunk joins its two lanes on fourth metal, and
        x_p passes under it on the centre line. Both nets run nearly the
        same lengths, mirrored about the centre line.
        """
        c = self.canvas
        half = LANE_WIDTH / 2
        west = self.x_trunk["x_p"] - 0.6
        middle = self.x_trunk["x_n"]
        xa, xb = middle - 1.5, middle + 1.5
        lanes = [("x_n", LANE, west, middle + 0.6), ("x_n", -LANE, middle - 0.6, self.east),
                 ("x_p", -LANE, west, xa + half), ("x_p", 0.0, xa - half, xb + half),
                 ("x_p", LANE, xb - half, self.east)]
        for net, y, x0, x1 in lanes:
            c.box("m3", x0, y - half, x1, y + half)
            self.tracks.setdefault(net, []).append((y, x0, x1))
        c.box("m3", xa - half, -LANE, xa + half, 0.0)
        c.box("m3", xb - half, 0.0, xb + half, LANE)
        self.landings = {"x_p": [-LANE], "x_n": [LANE, -LANE]}
        # Widen each lane where its trunk lands, for the via3 enclosure
        for net, ys in self.landings.items():
            for y in ys:
                x = self.x_trunk[net]
                c.box("m3", x - 0.6, y - 0.4, x + 0.6, y + 0.4)

    def trunks(self):
        """Join the two copies of each gate and source net on fourth metal."""
        for net, x in (("in_n", self.x_in_n), ("in_p", self.x_in_p),
                       ("s_p", self.x_s_p), ("s_n", self.x_s_n)):
            ys = (self.upper[net], self.lower[net])
            self.trunk("m4", x, min(ys) - 0.6, max(ys) + 0.6)
            for y in ys:
                self.land(x, y)

    def place_resistor(self, cell_name, x_left, y_top):
        """Place one resistor cell with its upper head's top at y_top, and return its heads and width."""
        cell = self.layout.cell(cell_name)
        lower, upper = heads(self.layout, cell)
        box = cell.dbbox()
        dx, dy = x_left - box.left, y_top - upper.top
        self.canvas.place(cell, dx, dy)
        return lower.moved(dx, dy), upper.moved(dx, dy), box.width()

    def resistor_line(self, names, x_left, y_top):
        """Place cells side by side from x_left; a None name is a dummy of its neighbour's size."""
        cells = [self.resistor_cells[name] if name else None for name in names]
        for i, cell in enumerate(cells):
            if cell is None:
                cells[i] = cells[i + 1] if i == 0 else cells[i - 1]
        placed, x = [], x_left
        for name, cell in zip(names, cells):
            lower, upper, width = self.place_resistor(cell, x, y_top)
            placed.append((name, lower, upper))
            x += width + RESISTOR_GAP
        return placed, x - RESISTOR_GAP

    def tie_dummy_resistor(self, lower, upper):
        """Join both heads of a dummy resistor on second metal over its body."""
        self.head_via(lower)
        self.head_via(upper)
        x = lower.center().x
        self.canvas.box("m2", x - 0.3, lower.center().y, x + 0.3, upper.center().y)

    def line_width(self, names):
        """The width of a resistor line as resistor_line places it."""
        cells = [self.resistor_cells[name] if name else None for name in names]
        for i, cell in enumerate(cells):
            if cell is None:
                cells[i] = cells[i + 1] if i == 0 else cells[i - 1]
        widths = [self.layout.cell(cell).dbbox().width() for cell in cells]
        return sum(widths) + (len(widths) - 1) * RESISTOR_GAP

    def gate_feed(self):
        """The gate feed resistors west of the trunks, with a dummy at each end."""
        c = self.canvas
        # Lay the source trunks beside the ring and the gate trunks beyond them
        x_ring = self.ring[0]
        self.x_s_p, self.x_s_n = x_ring - 2.2, x_ring - 4.2
        self.x_in_p, self.x_in_n = x_ring - 6.2, x_ring - 8.2
        names = [None, "XRb_p", "XRb_n", None]
        self.rb_left = self.x_in_n - 2.0 - self.line_width(names)
        placed, x_right = self.resistor_line(names, self.rb_left, self.row_top - 0.2)
        y_vss = -1.4
        feeds = []
        for name, lower, upper in placed:
            if name is None:
                self.tie_dummy_resistor(lower, upper)
                c.box("m1", lower.left, y_vss - 0.4, lower.right, lower.bottom)
                continue
            nets = self.devices[name][0]
            gate = next(net for net in nets[:2] if net.startswith("in_"))
            self.head_via(upper)
            self.drop(upper.center().x, upper.center().y, self.upper[gate])
            self.head_via(lower)
            self.drop(lower.center().x, lower.center().y, self.y_ibg)
            feeds.append((gate, upper.center().x, lower.center().x))
        # Tie the dummies to the ring on a first-metal bar below the heads
        c.box("m1", placed[0][1].left, y_vss - 0.4, x_ring + RING, y_vss + 0.4)
        self.rb_in_n_x = min(x for gate, x, _ in feeds if gate == "in_n")
        self.rb_ibg_x = min(x for _, _, x in feeds)
        # The bias trunk meets the gate caps between two columns, west of the gate feed
        gaps = [k * PITCH - (PITCH - UNIT) / 2 for k in range(1, self.gate_columns)]
        self.x_ibg = max(x for x in gaps if x < self.rb_left - 1.0)

    def degeneration(self):
        """The Rs units interdigitated west of the gate feed, the replica's at the east end.

        A dummy stands at each end. Every lower head is joined on first metal
        and lifted to the north plate at both ends of the line.
        """
        c = self.canvas
        positive = list(group(self.devices, r"XRs_p\d+"))
        negative = list(group(self.devices, r"XRs_n\d+"))
        assert len(positive) == len(negative) and len(positive) % 2 == 0
        order = []
        for i in range(0, len(positive), 2):
            order += [positive[i], negative[i], negative[i + 1], positive[i + 1]]
        names = [None] + order + ["XRs_rep", None]
        x_lift_east = self.rb_left - 1.9
        x_left = x_lift_east - 1.5 - self.line_width(names)
        placed, _ = self.resistor_line(names, x_left, self.upper["s_p"] - 0.8)
        lowers = [lower for name, lower, upper in placed]
        heads_x = []
        for name, lower, upper in placed:
            if name is None:
                self.tie_dummy_resistor(lower, upper)
                continue
            net = self.devices[name][0][0]
            self.head_via(upper)
            self.drop(upper.center().x, upper.center().y, self.upper[net])
            heads_x.append(upper.center().x)
            if name == "XRs_rep":
                self.rs_rep_x = upper.center().x
        self.rs_start = min(heads_x) - 0.6
        # Join every lower head on first metal and lift the returns to the north plate at both ends
        x_lifts = (lowers[0].left - 1.5, x_lift_east)
        y0, y1 = lowers[0].bottom, lowers[0].top
        c.box("m1", x_lifts[0] - 0.4, y0, x_lifts[1] + 0.4, y1)
        for x in x_lifts:
            c.via("m1", "m2", x - 0.4, y0, x + 0.4, y1)
            c.box("m2", x - 0.4, (y0 + y1) / 2, x + 0.4, self.north_band + 0.8)
            c.via("m2", "m3", x - 0.4, self.north_band - 0.8, x + 0.4, self.north_band + 0.8)

    def ring_to_plates(self):
        """Strap the ring's corners to the VSS plates on second metal."""
        c = self.canvas
        x0, y0, x1, y1 = self.ring
        for x in (x0, x1 - RING):
            for y_side, y_band in ((y0 + RING, self.south_band), (y1 - RING, self.north_band)):
                inner = y_side + 2.0 if y_side < 0 else y_side - 2.0
                c.via("m1", "m2", x, min(y_side, inner), x + RING, max(y_side, inner))
                c.box("m2", x, min(y_side, y_band), x + RING, max(y_side, y_band))
                c.via("m2", "m3", x, y_band - 0.8, x + RING, y_band + 0.8)

    def array(self, prefix, columns, rows, y_near, north, x_left=0.0):
        """MIM units of one group on a VSS plate, joined by column on fourth metal.

        y_near is the capm edge facing the rows. Returns the array's width, its
        far capm edge and each column strap as (x0, x1, far end).
        """
        c = self.canvas
        names = list(group(self.devices, prefix + r"\d+"))
        sides = {(p["w"], p["l"]) for _, _, p in (self.devices[n] for n in names)}
        assert sides == {(UNIT, UNIT)}, f"{prefix} units must be {UNIT} um: {sides}"
        assert len(names) <= columns * rows, f"{len(names)} {prefix} units in {columns} by {rows}"
        sign = 1 if north else -1
        straps = []
        for column in range(columns):
            x = x_left + column * PITCH
            count = min(rows, len(names) - column * rows)
            for row in range(count):
                y = y_near + row * PITCH if north else y_near - UNIT - row * PITCH
                mim_unit(c, x, y, UNIT, plate=False)
            if count == 0:
                continue
            far = y_near + sign * ((count - 1) * PITCH + UNIT - 0.2)
            straps.append((x + 0.2, x + UNIT - 0.2, far))
        width = columns * PITCH - (PITCH - UNIT)
        far_edge = y_near + sign * (rows * PITCH - (PITCH - UNIT))
        return width, far_edge, straps

    def gate_caps(self):
        """The gate caps south of the rows, their plate the VSS strip along the south edge."""
        c = self.canvas
        y_near = self.south_band - 1.2 - 0.5
        width, far, straps = self.array("XCgate", self.gate_columns, CAP_ROWS, y_near, north=False)
        c.box("m3", -0.5, -self.half, width + 0.5, self.south_band + 1.05)
        # Join the top plates on fourth metal over the plate's margin
        y_join = (y_near + 0.2, y_near + 1.4)
        for x0, x1, y_far in straps:
            c.box("m4", x0, y_far, x1, y_join[1])
        c.box("m4", straps[0][0], y_join[0], straps[-1][1], y_join[1])
        # Reach the south edge for the port, and the replica's track for the gates
        x0, x1, _ = straps[0]
        c.box("m4", x0, -self.half, x0 + 4.0, y_join[1])
        c.label("m4", "ibg", x0 + 2.0, -self.half + 0.5)
        self.trunk("m4", self.x_ibg, y_join[0], self.y_ibg + 0.6)
        self.land(self.x_ibg, self.y_ibg)
        c.label("m3", "VSS", width / 2, -self.half + 0.5)

    def feed(self):
        """The feed caps north of the rows, with the feed and bleed resistors beside them."""
        c = self.canvas
        columns = -(-len(group(self.devices, r"XCfeed\d+")) // CAP_ROWS)
        y_near = self.north_band + 1.2 + 0.5
        width, far, straps = self.array("XCfeed", columns, CAP_ROWS, y_near, north=True)
        c.box("m3", -0.5, self.north_band - 1.05, width + 0.5, far + 0.5)
        c.box("m3", width + 0.5, self.north_band - 1.05, self.ring[2], self.north_band + 1.05)
        # Join the top plates on fourth metal along the north edge
        y_join = (far + 0.4, far + 1.6)
        for x0, x1, y_far in straps:
            c.box("m4", x0, y_near + 0.2, x1, y_join[1])

        # Place each bleed resistor over its side's trunk, a dummy outside each, the feed resistor west
        bleed = self.layout.cell(self.resistor_cells["XRbleed_p"])
        lower, upper = heads(self.layout, bleed)
        box = bleed.dbbox()
        offset = lower.center().x - box.left
        y_top = self.north_band + 2.0 + upper.top - lower.bottom
        x_p, x_n = self.x_trunk["x_p"] - offset, self.x_trunk["x_n"] - offset
        feed_cell = self.layout.cell(self.resistor_cells["XRfeed"])
        x_dummy = x_p - RESISTOR_GAP - box.width()
        x_feed = x_dummy - RESISTOR_GAP - feed_cell.dbbox().width()
        lines = [("XRfeed", x_feed, feed_cell), (None, x_dummy, bleed), ("XRbleed_p", x_p, bleed),
                 ("XRbleed_n", x_n, bleed), (None, x_n + box.width() + RESISTOR_GAP, bleed)]
        x_right = lines[-1][1] + box.width()
        assert x_feed > width + 0.5 + 2.0, "feed resistor runs into the feed caps"
        assert y_top + 2.0 < far and x_right + 2.0 < self.east, "bleed resistors leave the outline"
        feed_top = None
        for name, x_left, cell in lines:
            lower, upper, _ = self.place_resistor(cell.name, x_left, y_top)
            if name is None:
                self.tie_dummy_resistor(lower, upper)
                x = lower.center().x
                corners = [self.ring[0], self.ring[2] - RING]
                if any(corner - 0.5 < x < corner + RING + 0.5 for corner in corners):
                    # Meet the ring's corner strap on second metal, whose via2 lies too close for a pair of its own
                    self.canvas.box("m2", x - 0.15, self.north_band - 0.4, x + 0.15, lower.center().y)
                else:
                    self.drop(x, lower.center().y, self.north_band)
                continue
            nets = self.devices[name][0]
            x = upper.center().x
            self.head_via(upper)
            if name == "XRfeed":
                # VDD on the upper head, the feed node on the lower one
                self.head_via(lower)
                self.drop(x, upper.center().y, self.half - 1.0)
                self.stack("m2", "m4", x, lower.center().y)
                self.trunk("m4", x + 1.0, lower.center().y - 0.6, y_join[1])
                c.box("m4", x, lower.center().y - 0.6, x + 1.6, lower.center().y + 0.6)
                continue
            # The feed node on the upper head, a drain node on the lower one
            drain = next(net for net in nets[:2] if net.startswith("x_"))
            self.stack("m2", "m4", x, upper.center().y)
            self.trunk("m4", x, upper.center().y, y_join[1])
            feed_top = x + 0.6
            # Lift the drain head on one small stack, not over its whole width
            self.stack("m1", "m4", x, lower.center().y)
            ys = self.landings[drain]
            self.trunk("m4", x, lower.center().y, min(ys) - 0.4, width=0.8)
            for y in ys:
                self.land(x, y)
        c.box("m4", straps[0][0], y_join[0], feed_top, y_join[1])
        c.box("m3", WEST, self.half - 2.0, self.east, self.half)
        c.label("m3", "VDD", self.east / 2, self.half - 1.0)

    def outline(self):
        """Size the cell from the MIM arrays on either side of the rows.

        The north array's plate keeps 1.34 um of its capm from the VDD strip
        (Magic's capm.11), and the outline is symmetric about the centre
        line.
        """
        self.north_band = self.upper["in_p"] + 2.2
        self.south_band = -self.north_band
        far = self.north_band + 1.7 + CAP_ROWS * PITCH - (PITCH - UNIT)
        self.half = far + 1.68 + 2.0

    def build(self):
        print("layout: drawing the Gm's resistors with Magic")
        self.draw_resistors()
        print("layout: drawing the Gm rows and their tracks")
        self.extent()
        self.rows()
        self.tracks_and_ring()
        self.outline()
        print("layout: placing the gate feed and degeneration resistors")
        self.gate_feed()
        self.degeneration()
        self.trunks()
        self.draw_tracks()
        self.ring_to_plates()
        print("layout: drawing the gate and feed caps")
        self.gate_caps()
        self.feed()
        self.canvas.box("boundary", WEST, -self.half, self.east, self.half)
        self.check_under_mim()
        check_cuts(self.layout, self.layout.cell("gm"))
        return self


if __name__ == "__main__":
    Gm.main()

"""Ingmix transconductor layout

Draws ip/gm.spice as build/gds/gm.gds and its LEF abstract as
build/lef/gm.lef. Sizes and unit counts are read from the schematic, so the
drawing follows it. The Gm units lie in the middle band in two rows of
islands, the sides alternating in a common centroid, inside a substrate tap
ring. The gate feed resistors sit to the west, the degeneration resistors to
the east. The feed caps and bleed resistors fill the north, the gate caps the
south, both arrays on one VSS plate each. The positive side's tracks lie
above the centre line and the negative side's below, mirrored, with the
gates entering from the west and the drains and sources leaving east.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (PITCH, RING, ROOT, STEP, TRACK, UNIT, Block, Row, check_cuts,  # noqa: E402
                     group, heads, mim_unit, tap_ring, tap_strip)
from lef import write_lef  # noqa: E402

FINGERS = 4             # fingers of a Gm unit
ISLAND_GAP = 2.0        # between the islands of a row, room for a gate riser
ROW_GAP = 2.2           # from the centre line to a row's diffusion
RESISTOR_GAP = 2.0      # between neighbouring resistor cells
CAP_ROWS = 2            # unit rows of each MIM array
# Keep the outline 2 um beyond the MIM plates, so that they make no pins
WEST = -2.5
# The bias trunk meets the gate caps between their first two columns
X_BIAS = PITCH - (PITCH - UNIT) / 2


class Gm(Block):

    def __init__(self, schematic):
        super().__init__(schematic, "gm")

    def rows(self):
        """The Gm units, the replica and the dummies as two rows of islands.

        Each island is one unit of FINGERS fingers between two dummy fingers.
        The upper row runs replica, ABBAAB, dummy and the lower row dummy,
        BAABBA, dummy, so both sides share one centroid. The lower row is
        shifted by one strip, so its drain leaders pass between the upper
        row's.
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
        self.row_class = type("GateRow", (Row,), {"GATE": length})
        # Order each unit's nets as drain, source, gate
        def nets(name):
            drain, gate, source = self.devices[name][0][:3]
            return drain, source, gate
        a, b, replica = nets(next(iter(positive))), nets(next(iter(negative))), nets("XMrep")
        plan = [[replica, a, b, b, a, a, b, None],
                [None, b, a, a, b, b, a, None]]
        span = self.row_class.span(FINGERS)
        self.island_pitch = span + ISLAND_GAP
        self.x0 = X_BIAS + 5.9
        y_rows = (ROW_GAP, -ROW_GAP - finger)
        self.islands = []
        for index, (units, y) in enumerate(zip(plan, y_rows)):
            shift = index * (Row.REGION + length)
            for column, unit in enumerate(units):
                x = self.x0 + column * self.island_pitch + shift
                self.islands.append((index, column, unit, self.island(x, y, index, unit)))
        self.row_top = ROW_GAP + finger
        self.x_end = self.x0 + (len(plan[0]) - 1) * self.island_pitch + (Row.REGION + length) + span

    def island(self, x, y, index, unit):
        """One unit between dummy fingers, or a dummy island of VSS fingers."""
        near = "top" if index == 0 else "bottom"
        toward, away = ("down", "up") if index == 0 else ("up", "down")
        if unit is None:
            regions = ["VSS"] * (FINGERS + 3)
            gates = ["VSS"] * (FINGERS + 2)
            routes = [None] * len(regions)
        else:
            drain, source, gate = unit
            inner = [drain if i % 2 == 0 else source for i in range(FINGERS + 1)]
            regions = [drain] + inner + [drain]
            gates = [drain] + [gate] * FINGERS + [drain]
            routes = [None] + [toward if net == drain else away for net in inner] + [None]
        sides = [near] * len(gates)
        # Contact every gate at both ends, the fingers being 5 um or more
        return self.row_class(self.canvas, "n", x, y, self.finger, regions, gates, sides, routes,
                              both_ends=True)

    def tracks_and_ring(self):
        """Lay the tracks of both rows, route the strips and gates, and guard them with a ring."""
        c = self.canvas
        # Lay the middle tracks, drains above and below the centre line
        self.y = {"x_p": STEP / 2, "x_n": -STEP / 2}
        upper = ["s_p", "s_n", "source_rep", "in_n", "in_p"]
        lower = ["s_n", "s_p", None, "in_p", "in_n"]
        y_first = self.row_top + Row.REACH[True] + 0.35 + RING + 1.3
        self.upper = {net: y_first + i * STEP for i, net in enumerate(upper)}
        self.lower = {net: -(y_first + i * STEP) for i, net in enumerate(lower) if net}
        self.y_ibg = self.y["x_p"]

        # Route each island's strips and gate
        self.stubs = {}
        for index, column, unit, row in self.islands:
            if unit is None:
                self.tie_dummy(row, index)
                continue
            drain, source, gate = unit
            tracks = self.upper if index == 0 else self.lower
            buses = {source: tracks[source] if source in tracks else None}
            buses[drain] = self.y[drain] if drain in self.y else self.y_ibg
            row.route({net: (y - TRACK / 2, y + TRACK / 2) for net, y in buses.items()})
            # Join the near and far gate bars on a second-metal riser left of the island
            x = row.x - 1.0
            ys = self.bars_to([row], gate, x)
            for y in ys:
                c.via("m1", "m2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
            c.box("m2", x - 0.3, min(ys) - 0.3, x + 0.3, max(ys) + 0.3)
            near = max(ys) if index == 0 else min(ys)
            self.drop(x, near, tracks[gate] if gate in tracks else self.y_ibg)
            self.stubs.setdefault((index, gate), []).append(x)

        # Guard the rows with a substrate ring and a tap strip between them
        clear = Row.REACH[True] + 0.35
        self.ring = (self.x0 - 2.5, -self.row_top - clear - RING, self.x_end + 1.5,
                     self.row_top + clear + RING)
        tap_ring(c, "p", *self.ring, width=RING)
        tap_strip(c, "p", self.ring[0] + RING, self.ring[2] - RING, -0.25)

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
        """Run each track from its first strip or riser to where it leaves."""
        c = self.canvas
        first_gm = self.x0 + self.island_pitch - 1.5
        first_drain = self.x0 + self.island_pitch
        last_upper = max(x for (index, _), xs in self.stubs.items() for x in xs if index == 0)
        last_lower = max(x for (index, _), xs in self.stubs.items() for x in xs if index == 1)
        replica = next(row for index, column, unit, row in self.islands if index == 0 and column == 0)
        self.track("ibg", self.y_ibg, self.rb_ibg_x - 0.6, replica.strip_x[-2] + 0.4)
        east = self.east
        self.track("x_p", self.y["x_p"], first_drain, east)
        self.track("x_n", self.y["x_n"], first_drain, east)
        self.track("s_p", self.upper["s_p"], first_gm, east)
        self.track("s_n", self.upper["s_n"], first_gm, self.rs_end)
        self.track("source_rep", self.upper["source_rep"], replica.x - 1.5, self.rs_rep_x + 0.6)
        self.track("in_n", self.upper["in_n"], self.rb_in_n_x - 0.6, last_upper + 0.6)
        self.track("in_p", self.upper["in_p"], WEST, last_upper + 0.6)
        self.track("s_n", self.lower["s_n"], first_gm, east)
        # Run the lower s_p track as far as the upper s_n one, so both sides carry as much wire
        self.track("s_p", self.lower["s_p"], first_gm, self.rs_end)
        self.track("in_p", self.lower["in_p"], self.x_in_p - 0.6, last_lower + 0.6)
        self.track("in_n", self.lower["in_n"], WEST, last_lower + 0.6)
        for net, y, x in (("in_p", self.upper["in_p"], WEST + 0.5), ("in_n", self.lower["in_n"], WEST + 0.5),
                          ("x_p", self.y["x_p"], east - 0.5), ("x_n", self.y["x_n"], east - 0.5),
                          ("s_p", self.upper["s_p"], east - 0.5), ("s_n", self.lower["s_n"], east - 0.5)):
            c.label("m3", net, x, y)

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

    def gate_feed(self):
        """The gate feed resistors west of the rows, with a dummy at each end."""
        c = self.canvas
        names = [None, "XRb_p", "XRb_n", None]
        placed, x_right = self.resistor_line(names, 1.0, self.row_top - 0.2)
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
        c.box("m1", placed[0][1].left, y_vss - 0.4, self.ring[0] + RING, y_vss + 0.4)
        self.rb_in_n_x = min(x for gate, x, _ in feeds if gate == "in_n")
        self.rb_ibg_x = min(x for _, _, x in feeds)
        self.x_in_n, self.x_in_p, self.x_ibg = x_right + 5.0, x_right + 7.0, X_BIAS
        assert self.x_in_p + 1.5 < self.x_ibg < self.ring[0] - 1.5, "gate feed runs into the ring"

    def degeneration(self):
        """The Rs units interdigitated, the replica's beside them, a dummy at each end."""
        c = self.canvas
        positive = list(group(self.devices, r"XRs_p\d+"))
        negative = list(group(self.devices, r"XRs_n\d+"))
        assert len(positive) == len(negative) and len(positive) % 2 == 0
        order = []
        for i in range(0, len(positive), 2):
            order += [positive[i], negative[i], negative[i + 1], positive[i + 1]]
        names = [None, "XRs_rep"] + order + [None]
        self.x_s_p, self.x_s_n = self.ring[2] + 2.2, self.ring[2] + 4.2
        x_left = self.x_s_n + 2.8
        placed, self.rs_end = self.resistor_line(names, x_left, self.upper["s_p"] - 0.8)
        # Join every lower head on first metal to the ring
        lowers = [lower for name, lower, upper in placed]
        c.box("m1", self.ring[2] - RING, lowers[0].bottom, lowers[-1].right, lowers[0].top)
        for name, lower, upper in placed:
            if name is None:
                self.tie_dummy_resistor(lower, upper)
                continue
            net = self.devices[name][0][0]
            self.head_via(upper)
            self.drop(upper.center().x, upper.center().y, self.upper[net])
            if name == "XRs_rep":
                self.rs_rep_x = upper.center().x
        # Lift the returns to the north plate beside the ring
        x = self.ring[2] + 6.0
        y = lowers[0].center().y
        c.via("m1", "m2", x - 0.4, lowers[0].bottom, x + 0.4, lowers[0].top)
        c.box("m2", x - 0.4, y, x + 0.4, self.north_band + 0.8)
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
        c.box("m3", width + 0.5, self.north_band - 1.05, self.east - 10.0, self.north_band + 1.05)
        # Join the top plates on fourth metal along the north edge
        y_join = (far + 0.4, far + 1.6)
        for x0, x1, y_far in straps:
            c.box("m4", x0, y_near + 0.2, x1, y_join[1])

        # Place the bleed resistors with a dummy each side, and the feed resistor beyond
        names = [None, "XRbleed_p", "XRbleed_n", None, "XRfeed"]
        x_left = width + 0.5 + 3.0
        lower, upper = heads(self.layout, self.layout.cell(self.resistor_cells["XRbleed_p"]))
        y_top = self.north_band + 2.0 + upper.top - lower.bottom
        placed, x_right = self.resistor_line(names, x_left, y_top)
        assert y_top + 2.0 < far and x_right + 2.0 < self.east, "bleed resistors leave the outline"
        feed_top = None
        for name, lower, upper in placed:
            if name is None:
                self.tie_dummy_resistor(lower, upper)
                self.drop(lower.center().x, lower.center().y, self.north_band)
                continue
            nets = self.devices[name][0]
            x = upper.center().x
            self.head_via(upper)
            self.head_via(lower)
            if name == "XRfeed":
                # VDD on the upper head, the feed node on the lower one
                self.drop(x, upper.center().y, self.half - 1.0)
                self.stack("m2", "m4", x, lower.center().y)
                self.trunk("m4", x + 1.0, lower.center().y - 0.6, y_join[1])
                c.box("m4", x, lower.center().y - 0.6, x + 1.6, lower.center().y + 0.6)
                feed_top = x + 1.6
                continue
            # The feed node on the upper head, a drain node on the lower one
            drain = next(net for net in nets[:2] if net.startswith("x_"))
            self.stack("m2", "m4", x, upper.center().y)
            self.trunk("m4", x, upper.center().y, y_join[1])
            self.stack("m2", "m4", x, lower.center().y)
            self.trunk("m4", x, lower.center().y, self.y[drain] - 0.6)
            self.land(x, self.y[drain])
        c.box("m4", straps[0][0], y_join[0], feed_top, y_join[1])
        c.box("m3", WEST, self.half - 2.0, self.east, self.half)
        c.label("m3", "VDD", self.east / 2, self.half - 1.0)

    def outline(self):
        """Size the cell from the MIM arrays on either side of the rows.

        The south array is the wider, so it sets the east edge. The north
        array's plate keeps 1.34 um of its capm from the VDD strip (Magic's
        capm.11), and the outline is symmetric about the centre line.
        """
        self.north_band = self.upper["in_p"] + 2.2
        self.south_band = -self.north_band
        self.gate_columns = -(-len(group(self.devices, r"XCgate\d+")) // CAP_ROWS)
        self.east = self.gate_columns * PITCH - (PITCH - UNIT) - WEST
        far = self.north_band + 1.7 + CAP_ROWS * PITCH - (PITCH - UNIT)
        self.half = far + 1.68 + 2.0

    def build(self):
        print("layout: drawing the Gm's resistors with Magic")
        self.draw_resistors()
        print("layout: drawing the Gm rows and their tracks")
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


def main():
    schematic = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "ip", "gm.spice")
    block = Gm(schematic).build()
    block.write(os.path.join(ROOT, "build", "gds"))
    folder = os.path.join(ROOT, "build", "lef")
    os.makedirs(folder, exist_ok=True)
    write_lef(block.layout, block.canvas.cell, os.path.join(folder, "gm.lef"))


if __name__ == "__main__":
    main()

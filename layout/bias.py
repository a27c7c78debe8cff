"""Ingmix bias bank layout

Draws ip/bias.spice as build/gds/bias.gds and its LEF abstract as
build/lef/bias.lef. Sizes and unit counts are read from the schematic, so the
drawing follows it. The PMOS mirror lies at the top in two rows, with its
output tracks between them, and the NMOS mirror, the switch replica and its
resistor below it in a substrate tap ring. The outputs rise beside the upper
PMOS row to their ports on the north edge. The three MIM capacitors stand in
columns at the bottom, over IREF on the south edge. VDD runs along the west
edge and VSS along the east edge, both on third metal. The script refuses a
layer below metal 3 under a MIM unit, and a single-cut via2, via3 or via4
outside one.
"""

import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (RING, ROOT, STEP, TRACK, Block, Row, check_cuts, group, heads, mim_unit, snap,  # noqa: E402
                     tap_ring, tap_strip)
from lef import write_lef  # noqa: E402

RAIL = 2.0          # width of the VDD and VSS strips
MIM_SPACE = 1.2     # capm spacing within a column's plate
PLATE_GAP = 4.0     # capm to capm between plates of different nets, over capm.11's 1.34 um
# Narrowest W of the kit's pfet_01v8 bin for W 7 to 100 um at L 1 to 2 um,
# which holds the schematic's 100/1 mirror devices
PMOS_BIN = 7.0
TRUNK_PITCH = 2.4   # fourth-metal trunk pitch
SWITCH_BIN = 7.0    # narrowest finger of the kit model bin that holds the core's 10 um switch fingers
PORTS = ["ib_rf", "ib_gm", "ib_lo", "vsw", "ib_buf"]


def gate_row(length):
    """A Row class whose gates are length long."""
    return type(f"Row_l{length}", (Row,), {"GATE": length})


class Bias(Block):

    def __init__(self, schematic):
        super().__init__(schematic, "bias")

    def row(self, kind, length, x, y, finger_width, units, drains_up, top_gate, both_ends=False, near="top"):
        """A row of units between dummies, with gates of any length.

        Block.finger_row draws 0.15 um gates only; this is the same row
        with the gate length of the schematic. near is the side of
        top_gate's near contacts. The dummies are contacted on top.
        """
        regions, gates = [units[0][0]], []
        for drain, source, gate, fingers in units:
            assert regions[-1] == drain, "neighbouring units must share their strip"
            for finger in range(fingers):
                regions.append(source if finger % 2 == 0 else drain)
                gates.append(gate)
        ends = regions[0], regions[-1]
        regions = [ends[0]] + regions + [ends[1]]
        gates = [ends[0]] + gates + [ends[1]]
        far = "bottom" if near == "top" else "top"
        sides = ["top" if gate in ends else near if gate == top_gate else far for gate in gates]
        drain_nets = {unit[0] for unit in units}
        routes = [None] + [("up" if drains_up else "down") if net in drain_nets
                           else ("down" if drains_up else "up") for net in regions[1:-1]] + [None]
        return gate_row(length)(self.canvas, kind, x, y, finger_width, regions, gates, sides, routes, both_ends)

    def collect(self, rows, net, x, y_track):
        """Join every gate bar of net at x and drop it onto its track."""
        c = self.canvas
        ys = self.bars_to(rows, net, x)
        for y in ys:
            c.via("m1", "m2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        c.box("m2", x - 0.3, min(ys) - 0.3, x + 0.3, max(ys) + 0.3)
        self.drop(x, min(ys) if y_track < min(ys) else max(ys), y_track)

    def columns(self):
        """Lay out the cell's width: the rails and the three capacitor columns."""
        self.caps = {}
        for prefix in ("XCpref", "XCnref", "XCvsw"):
            units = group(self.devices, prefix + r"\d+")
            assert units, f"no {prefix} units"
            sizes = {(parameters["w"], parameters["l"]) for nets, model, parameters in units.values()}
            assert len(sizes) == 1 and sizes.pop()[0] <= 30.0, f"{prefix} units must be one square of 30 um or less"
            self.caps[prefix] = units
        side = next(iter(self.caps["XCpref"].values()))[2]["w"]
        self.side = side
        x = RAIL + 2.0
        self.column_x = {}
        # XCpref's plate is VDD, the other two share a VSS plate
        for prefix, gap in (("XCpref", 0.0), ("XCnref", PLATE_GAP), ("XCvsw", MIM_SPACE)):
            x += gap
            self.column_x[prefix] = x
            x += side
        self.width = x + 2.0 + RAIL
        # Lift pref west of the PMOS row and vsw east of it, so no trunk crosses a device
        self.trunk_x = {"pref": self.column_x["XCpref"] + 3.0, "IREF": self.column_x["XCnref"] + 1.5,
                        "vsw": self.column_x["XCvsw"] + side - 3.0}

    def capacitors(self, y0):
        """Each capacitor's units stacked in a column on its plate, top plates joined on fourth metal."""
        c = self.canvas
        side = self.side
        count = max(len(units) for units in self.caps.values())
        top = y0 + count * side + (count - 1) * MIM_SPACE
        for prefix, units in self.caps.items():
            x0 = self.column_x[prefix]
            for index in range(len(units)):
                mim_unit(c, x0, y0 + index * (side + MIM_SPACE), side, plate=False)
            c.box("m4", x0 + 0.2, y0 + 0.2, x0 + side - 0.2, top - 0.2)

        # Draw the VDD plate onto the west strip and the VSS plate onto the east strip
        x_pref = self.column_x["XCpref"]
        c.box("m3", RAIL, y0 - 0.2, x_pref + side + 0.2, top + 0.2)
        c.box("m3", self.column_x["XCnref"] - 0.2, y0 - 0.2, self.width - RAIL, top + 0.2)
        self.cap_span = (y0, top)
        return top

    def nmos(self, y_tracks):
        """The NMOS mirror, the replica and its resistor in a substrate ring, tracks above and below."""
        c = self.canvas
        mirror = {name: device for name, device in self.devices.items()
                  if device[1] == "sky130_fd_pr__nfet_01v8" and device[0][1] == "IREF"}
        assert sorted(nets[0] for nets, _, _ in mirror.values()) == ["IREF", "pref"], "two IREF mirror devices"
        widths = {(parameters["w"], parameters["l"]) for _, _, parameters in mirror.values()}
        assert len(widths) == 1, "the NMOS mirror devices differ"
        width, length = widths.pop()
        replica_nets, _, replica = self.devices["XMreplica"]
        drain, gate, source = replica_nets[:3]
        assert drain == gate == "vsw", "the replica is a vsw diode"

        # Stack the band from its lower tracks up
        y_rx = y_tracks
        y_vss = y_rx + STEP
        # Draw each mirror device in two fingers and the replica in fingers of 7 um or more
        # Fingers of 2.5 um fall in another model bin, which read 1.7 points
        # more bias error at ss_cold than the schematic's 10 um devices. The
        # replica stays in the bin of the core's switches, which it copies.
        mirror_finger = width / 2
        replica_fingers = max(1, math.floor(replica["w"] / SWITCH_BIN))
        replica_finger = replica["w"] / replica_fingers
        resistor = self.layout.cell(self.resistor_cells["XRx"])
        rotate = db.DCplxTrans(1.0, 90, False, 0, 0)
        box = resistor.dbbox().transformed(rotate)
        tall = max(mirror_finger, replica_finger, box.height())
        clear = Row.REACH[True] + 0.35
        ring_y0 = y_vss + 1.0
        y_row = ring_y0 + RING + clear
        ring_y1 = y_row + tall + clear + RING

        # Draw the mirror A B B A on shared sources, drains at the ends and in the middle
        x = RAIL + 6.5
        units = [("IREF", "VSS", "IREF", 1), ("VSS", "pref", "IREF", 2), ("VSS", "IREF", "IREF", 1)]
        mirror_row = self.row("n", length, x, y_row, mirror_finger, units, drains_up=True, top_gate="IREF",
                              both_ends=mirror_finger >= 5.0)
        mirror_row.routes = [None] + ["down" if net == "VSS" else "up" for net in mirror_row.regions[1:-1]] + [None]
        x = mirror_row.x + mirror_row.length + 3.0
        replica_row = self.row("n", replica["l"], x, y_row, replica_finger,
                               [(drain, source, gate, replica_fingers)], drains_up=True, top_gate=gate,
                               both_ends=replica_finger >= 5.0)

        # Place the resistor on its side beside the replica
        x_resistor = max(replica_row.x + replica_row.length + 3.0, self.trunk_x["IREF"] + 2.0)
        dx, dy = snap(x_resistor - box.left), snap(y_row + tall / 2 - box.center().y)
        place = db.DCplxTrans(1.0, 90, False, dx, dy)
        c.place(resistor, dx, dy, rotation=90)
        ends = sorted((head.transformed(place) for head in heads(self.layout, resistor)), key=lambda head: head.left)
        x_ring1 = ends[-1].right + 1.5

        # Lay the upper tracks
        y_upper = ring_y1 + 1.0
        upper = {"IREF": y_upper, "pref": y_upper + STEP, "vsw": y_upper + 2 * STEP}
        x0, x1 = RAIL + 2.0, self.width - RAIL - 2.0
        for net, y in upper.items():
            self.track(net, y, x0, x1)
        self.track("VSS", y_vss, x0, self.width - RAIL)
        self.track(source, y_rx, replica_row.x - 0.5, ends[0].center().x + 0.5)
        buses = {net: (y - TRACK / 2, y + TRACK / 2) for net, y in dict(upper, VSS=y_vss, **{source: y_rx}).items()}
        mirror_row.route(buses)
        replica_row.route(buses)

        # Join the gates on their tracks, inside the ring
        self.collect([mirror_row], "IREF", mirror_row.x - 1.2, upper["IREF"])
        self.collect([replica_row], gate, replica_row.x + replica_row.length + 1.2, upper[gate])

        # Reach the resistor's heads, rx on the left and VSS on the right
        for head, y in zip(ends, (y_rx, y_vss)):
            self.head_via(head)
            self.drop(head.center().x, head.center().y, y)

        # Guard the NMOS devices with a substrate ring tied to VSS at both lower corners
        ring = (mirror_row.x - 3.5, ring_y0, x_ring1, ring_y1)
        tap_ring(c, "p", *ring, width=RING)
        for x_tie in (ring[0] + 0.8, ring[2] - 0.8):
            c.via("m1", "m2", x_tie - 0.45, ring_y0, x_tie + 0.45, ring_y0 + RING)
            self.drop(x_tie, ring_y0 + RING / 2, y_vss)
        assert ring[2] < self.trunk_x["vsw"] - 1.5, "the NMOS ring reaches the vsw trunk"
        self.nmos_ring = ring
        return upper["vsw"] + TRACK / 2

    def pmos(self, y_bottom):
        """The reference and the five outputs in two rows, every device centred on the bank.

        Each device is units of two fingers on a shared VDD strip, half of
        its units in each row. Each row runs the devices forwards and back
        about its own centre, the upper row in the reverse order of the
        lower, so each device sits at the ends of one row and near the
        middle of the other. The output tracks lie between the rows. The
        upper row faces them upside down and sits one strip east, so its
        output strips fall past the lower row's VDD strips.
        """
        c = self.canvas
        devices = {name: device for name, device in self.devices.items() if device[1] == "sky130_fd_pr__pfet_01v8"}
        sizes = {(parameters["w"], parameters["l"]) for _, _, parameters in devices.values()}
        assert len(sizes) == 1, "the PMOS mirror devices differ"
        width, length = sizes.pop()
        assert all(nets[1] == "pref" and nets[2] == "VDD" for nets, _, _ in devices.values())

        # Take the most fingers, in eights, that stay on the grid and in the schematic's bin
        # Eights give each row an even count of each device's two-finger units, half about each side.
        counts = [count for count in range(8, int(width / PMOS_BIN) + 1, 8)
                  if abs(snap(width / count) - width / count) < 1e-9]
        assert counts, f"no finger of {width} um in eights stays at {PMOS_BIN} um or more on the grid"
        fingers = max(counts)
        finger = width / fingers
        print(f"layout: PMOS mirror in {fingers} fingers of {finger:g} um a device")

        # Plan each row forwards and back about its centre
        order = [nets[0] for nets, _, _ in devices.values()]
        units = fingers // 4

        def plan(first):
            half = []
            for index in range(units // 2):
                half += first if index % 2 == 0 else first[::-1]
            return half + half[::-1]

        plans = {"lower": plan(order), "upper": plan(order[::-1])}
        for rows_plan in plans.values():
            for net in order:
                places = [index for index, name in enumerate(rows_plan) if name == net]
                assert len(places) == units and \
                    abs(sum(places) / len(places) - (len(rows_plan) - 1) / 2) < 1e-9, f"{net} off the centre"

        # Place the rows between the trunks, the upper one a strip pitch east
        pitch = Row.REGION + length
        span = gate_row(length).span(len(plans["lower"]) * 2)
        x_low = snap((self.trunk_x["pref"] + self.trunk_x["vsw"]) / 2 - (span + pitch) / 2)
        x_up = x_low + pitch
        x_end = x_up + span
        assert self.trunk_x["pref"] + 2.0 < x_low - 1.5 and x_end + 2.0 < self.trunk_x["vsw"], \
            "the PMOS rows no longer fit between the trunks"

        # Stack the lower VDD track, the lower row, the output tracks, the upper row and its VDD track
        y_vdd_low = y_bottom + 1.6
        y_low = y_vdd_low + 2.6
        y = y_low + finger + 2.6
        tracks = {}
        for net in ["pref"] + PORTS:
            tracks[net] = self.track(net, y, RAIL + 2.0, self.width - RAIL - 2.0)
            y += STEP
        y_up = y - STEP + 2.6
        y_vdd_up = y_up + finger + 2.6

        # Contact the long fingers at both ends, pref near beside the output tracks
        both = finger >= 5.0
        lower = self.row("p", length, x_low, y_low, finger, [("VDD", net, "pref", 2) for net in plans["lower"]],
                         drains_up=False, top_gate="pref", both_ends=both)
        upper = self.row("p", length, x_up, y_up, finger, [("VDD", net, "pref", 2) for net in plans["upper"]],
                         drains_up=True, top_gate="pref", both_ends=both, near="bottom")

        # Lay the well and its taps, under the lower row and over the upper row
        tap_low = y_low - 1.8
        tap_up = y_up + finger + 1.3
        tap_strip(c, "n", x_low, x_low + span, tap_low)
        tap_strip(c, "n", x_up, x_end, tap_up)
        c.box("nwell", x_low - 1.0, y_low - 2.3, x_end + 1.0, y_up + finger + 2.3)

        # Route both rows to their tracks, tying the taps where the VDD strips cross them
        self.track("VDD", y_vdd_low, 0.0, x_end + 1.0)
        self.track("VDD", y_vdd_up, 0.0, x_end + 1.0)
        for row, y_vdd, tap_y in ((lower, y_vdd_low, tap_low), (upper, y_vdd_up, tap_up)):
            buses = {net: (value - TRACK / 2, value + TRACK / 2) for net, value in dict(tracks, VDD=y_vdd).items()}
            row.route(buses)
            for sx, net, route in zip(row.strip_x, row.regions, row.routes):
                if net == "VDD" and route:
                    c.box("via1", sx - 0.075, tap_y + 0.175, sx + 0.075, tap_y + 0.325)
        self.collect([lower, upper], "pref", x_low - 1.5, tracks["pref"])
        self.pmos_rows = lower, upper
        self.pmos_x = (x_low - 1.0, x_end + 1.0)
        return y_vdd_up + TRACK / 2

    def trunks(self, height):
        """Fourth-metal trunks from the capacitors and the output tracks to their ports."""
        c = self.canvas
        middle = sum(self.cap_span) / 2

        # Lift each top plate to its tracks, IREF down to the south edge too
        for net, x in self.trunk_x.items():
            ys = [y for y, x0, x1 in self.tracks[net] if x0 <= x <= x1]
            bottom = 0.0 if net == "IREF" else middle
            self.trunk("m4", x, bottom, max(ys) + TRACK / 2)
            for y in ys:
                self.land(x, y)
        c.label("m4", "IREF", self.trunk_x["IREF"], 0.5)

        # Run the outputs to the north edge beside the upper PMOS row, west to east in port order
        # Three rise west of the row and two east of it, so no output crosses a device.
        sides = ((PORTS[:3], self.trunk_x["pref"] + TRUNK_PITCH, self.pmos_x[0] - 2.0),
                 (PORTS[3:], self.pmos_x[1] + 2.0, self.trunk_x["vsw"] - TRUNK_PITCH))
        places = []
        for nets, x0, x1 in sides:
            step = (x1 - x0) / (len(nets) - 1)
            assert step >= TRUNK_PITCH, "no room for the output trunks beside the PMOS rows"
            places += [(net, snap(x0 + index * step)) for index, net in enumerate(nets)]
        for net, x in places:
            y = max(y for y, x0, x1 in self.tracks[net])
            self.trunk("m4", x, y - TRACK / 2, height)
            self.land(x, y)
            c.label("m4", net, x, height - 0.5)

    def rails(self, height):
        """The VDD strip on the west edge and the VSS strip on the east edge."""
        c = self.canvas
        c.box("m3", 0.0, 0.0, RAIL, height)
        c.box("m3", self.width - RAIL, 0.0, self.width, height)
        c.label("m3", "VDD", RAIL / 2, height / 2)
        c.label("m3", "VSS", self.width - RAIL / 2, height / 2)

    def build(self):
        self.draw_resistors()
        self.columns()
        top = self.capacitors(3.0)
        y = self.nmos(top + 2.5)
        y = self.pmos(y)
        height = y + 2.5
        self.trunks(height)
        self.rails(height)
        self.canvas.box("boundary", 0.0, 0.0, self.width, height)
        print(f"layout: bias is {self.width:.2f} by {height:.2f} um")
        self.check_under_mim()
        check_cuts(self.layout, self.layout.cell("bias"))
        return self


def main():
    schematic = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "ip", "bias.spice")
    bias = Bias(schematic).build()
    bias.write(os.path.join(ROOT, "build", "gds"))
    os.makedirs(os.path.join(ROOT, "build", "lef"), exist_ok=True)
    write_lef(bias.layout, bias.canvas.cell, os.path.join(ROOT, "build", "lef", "bias.lef"))


if __name__ == "__main__":
    main()

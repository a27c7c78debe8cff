"""Ingmix bias bank layout

Draws ip/bias.spice as build/gds/bias.gds and its LEF abstract as
build/lef/bias.lef. Sizes are read from the schematic, so the drawing follows
it. The PMOS mirror lies at the top in one row of five diffusion islands,
each device in two fingers of half its width with both centred on the row,
and its output tracks above it. The NMOS mirror, the switch replica and its
resistor lie below it in a substrate tap ring. The outputs rise from their
tracks to their ports on the north edge. The three MIM capacitors stand in
columns at the bottom, over IREF on the south edge. VDD runs along the west
edge and VSS along the east edge, both on third metal. Every finger and
dummy becomes its own instance in the extraction, so each finger is as wide
as the kit's model bin of its schematic device and the matching allow. The
script refuses a layer below metal 3 under a MIM unit, and a single-cut via2,
via3 or via4 outside one.
"""

import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (RING, STEP, TRACK, Block, Row, check_cuts, group, heads, mim_unit, snap,  # noqa: E402
                     tap_ring, tap_strip)

RAIL = 2.0          # width of the VDD and VSS strips
MIM_SPACE = 1.2     # capm spacing within a column's plate
PLATE_GAP = 4.0     # capm to capm between plates of different nets, over capm.11's 1.34 um
# Narrowest W of the kit's pfet_01v8 and nfet_01v8 bins for W 7 to 100 um at
# L 1 to 2 um, which hold the schematic's 100/1 and 10/1 mirror devices
PMOS_BIN = 7.0
NMOS_BIN = 7.0
ISLAND_GAP = 2.0    # diffusion to diffusion between the PMOS islands, room for a well tap column
TRUNK_PITCH = 2.4   # fourth-metal trunk pitch
SWITCH_BIN = 7.0    # narrowest finger of the kit model bin that holds the core's 10 um switch fingers
PORTS = ["ib_rf", "ib_gm", "ib_lo", "vsw", "ib_buf"]


class Bias(Block):

    NAME = "bias"

    def __init__(self, schematic):
        super().__init__(schematic, self.NAME)

    def collect(self, rows, net, x, y_track):
        """Join every gate bar of net at x and drop it onto its track."""
        c = self.canvas
        ys = sorted(set(self.bars_to(rows, net, x)))
        for y in ys:
            c.via("m1", "m2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        c.box("m2", x - 0.3, min(ys) - 0.3, x + 0.3, max(ys) + 0.3)
        self.drop(x, min(ys) if y_track < min(ys) else max(ys), y_track)

    def tap_column(self, x, y0, y1, width=0.5):
        """A vertical n-well tap on li only, centred at x, joining the tap strips at y0 and y1."""
        c = self.canvas
        c.box("tap", x - width / 2, y0, x + width / 2, y1 + width)
        c.box("nsdm", x - width / 2 - 0.13, y0 - 0.13, x + width / 2 + 0.13, y1 + width + 0.13)
        c.box("li", x - width / 2, y0, x + width / 2, y1 + width)
        # Keep the cuts clear of the strips' own
        c.cuts("licon", x - width / 2 + 0.06, y0 + width + 0.2, x + width / 2 - 0.06, y1 - 0.2)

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
        # Draw each mirror device as one finger and the replica in fingers of 7 um or more
        # A finger under 7 um falls in another model bin than the schematic's
        # 10 um devices. The replica stays in the bin of the core's switches,
        # which it copies.
        assert width >= NMOS_BIN, f"the NMOS mirror's {width} um lies below the {NMOS_BIN} um bin edge"
        mirror_finger = width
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

        # Draw the two mirror devices side by side on a shared source, drains at the ends
        x = RAIL + 6.5
        units = [("IREF", "VSS", "IREF", 1), ("VSS", "pref", "IREF", 1)]
        mirror_row = self.finger_row("n", x, y_row, mirror_finger, units, drains_up=True, top_gate="IREF",
                                     both_ends=mirror_finger >= 5.0, length=length)
        mirror_row.routes = [None] + ["down" if net == "VSS" else "up" for net in mirror_row.regions[1:-1]] + [None]
        x = mirror_row.x + mirror_row.length + 3.0
        replica_row = self.finger_row("n", x, y_row, replica_finger,
                                      [(drain, source, gate, replica_fingers)], drains_up=True, top_gate=gate,
                                      both_ends=replica_finger >= 5.0, length=replica["l"])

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
        """The reference and the five outputs in one row of islands, every device centred on the row.

        Each device is two fingers of half its width. A drain strip can be
        shared only by fingers of its own device, so a device's two fingers
        either flank its drain or stand alone at the two ends of islands.
        Only the reference takes the first form, in the middle of the centre
        island. Each output has one lone finger in each of two mirrored
        islands, or both at the ends of the centre island, so all six
        centroids fall on the row's centre. The output tracks lie above the
        row and the VDD track below it.
        """
        c = self.canvas
        devices = {name: device for name, device in self.devices.items() if device[1] == "sky130_fd_pr__pfet_01v8"}
        sizes = {(parameters["w"], parameters["l"]) for _, _, parameters in devices.values()}
        assert len(sizes) == 1, "the PMOS mirror devices differ"
        width, length = sizes.pop()
        assert all(nets[1] == "pref" and nets[2] == "VDD" for nets, _, _ in devices.values())
        finger = width / 2
        assert finger >= PMOS_BIN and abs(snap(finger) - finger) < 1e-9, \
            f"a finger of {finger} um leaves the grid or the {PMOS_BIN} um bin"
        print(f"layout: PMOS mirror in 2 fingers of {finger:g} um a device")

        # Plan the islands west to east, each output's pair mirrored about the centre
        outputs = [nets[0] for nets, _, _ in devices.values() if nets[0] != "pref"]
        assert len(outputs) == 5 and "pref" in [nets[0] for nets, _, _ in devices.values()]
        sides = [outputs[3:5], outputs[1:3]]
        centre = [(outputs[0], "VDD", "pref", 1), ("VDD", "pref", "pref", 2), ("VDD", outputs[0], "pref", 1)]
        islands = [[(a, "VDD", "pref", 1), ("VDD", b, "pref", 1)] for a, b in sides]
        islands = islands + [centre] + [[(b, "VDD", "pref", 1), ("VDD", a, "pref", 1)] for a, b in sides[::-1]]

        # Place the row between the trunks
        spans = [Row.span(sum(unit[3] for unit in units), length) for units in islands]
        total = sum(spans) + ISLAND_GAP * (len(islands) - 1)
        x_row = snap((self.trunk_x["pref"] + self.trunk_x["vsw"]) / 2 - total / 2)
        x_end = x_row + total
        assert self.trunk_x["pref"] + 2.0 < x_row - 2.5 and x_end + 3.5 < self.trunk_x["vsw"], \
            "the PMOS row no longer fits between the trunks"

        # Stack the VDD track, the well tap, the row, the upper tap and the output tracks
        y_vdd = y_bottom + 1.6
        y_row = y_vdd + 2.6
        tap_low = y_row - 1.8
        tap_up = y_row + finger + 1.3
        y = y_row + finger + 2.6
        tracks = {}
        for net in ["pref"] + PORTS:
            tracks[net] = self.track(net, y, RAIL + 2.0, self.width - RAIL - 2.0)
            y += STEP

        # Draw each island, gates contacted at both ends
        rows, x = [], x_row
        for units, span in zip(islands, spans):
            row = self.finger_row("p", x, y_row, finger, units, drains_up=True, top_gate="pref",
                                  both_ends=finger >= 5.0, length=length)
            row.routes = [None] + ["down" if net == "VDD" else "up" for net in row.regions[1:-1]] + [None]
            rows.append(row)
            x += span + ISLAND_GAP

        # Check that every device's fingers centre on the row
        middle = (x_row + x_end) / 2
        for name, (nets, _, _) in devices.items():
            places = [gx for row in rows for index, gx in enumerate(row.gate_x)
                      if not row.dummy(index) and nets[0] in (row.regions[index], row.regions[index + 1])]
            assert len(places) == 2 and abs(sum(places) / 2 - middle) < 1e-6, f"{name} off the centre"

        # Lay the well and its taps under and over the row, with a column beside each island
        # The 50 um fingers would leave their middles 25 um from the strips,
        # over the 15 um that LU.3 allows. The columns carry no first metal,
        # so the gate bars can cross them.
        tap_strip(c, "n", x_row, x_end, tap_low)
        tap_strip(c, "n", x_row, x_end, tap_up)
        columns = [x_row - ISLAND_GAP / 2] + [row.x + row.length + ISLAND_GAP / 2 for row in rows]
        for x_column in columns:
            self.tap_column(x_column, tap_low, tap_up)
        c.box("nwell", columns[0] - 0.75, tap_low - 0.5, columns[-1] + 0.75, tap_up + 1.0)

        # Route the islands to their tracks, tying the lower tap where each VDD strip crosses it
        self.track("VDD", y_vdd, 0.0, columns[-1] + 2.0)
        buses = {net: (value - TRACK / 2, value + TRACK / 2) for net, value in dict(tracks, VDD=y_vdd).items()}
        for row in rows:
            row.route(buses)
            for sx, net, route in zip(row.strip_x, row.regions, row.routes):
                if net == "VDD" and route:
                    c.box("via1", sx - 0.075, tap_low + 0.175, sx + 0.075, tap_low + 0.325)

        # Tie the upper tap down to the VDD track east of the row
        x_tie = columns[-1] + 1.5
        c.box("m1", x_end - 0.5, tap_up, x_tie + 0.45, tap_up + 0.5)
        c.via("m1", "m2", x_tie - 0.45, tap_up, x_tie + 0.45, tap_up + 0.5)
        self.drop(x_tie, tap_up + 0.25, y_vdd)

        # Join the gates west of the row and lift them to the pref track
        self.collect(rows, "pref", columns[0] - 0.9, tracks["pref"])
        self.pmos_rows = rows
        self.pmos_x = (columns[0] - 0.75, columns[-1] + 0.75)
        return tracks[PORTS[-1]] + TRACK / 2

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

        # Run the outputs from their tracks to the north edge, west to east in port order
        # Three rise west of the row's span and two east of it, beside the pref and vsw trunks.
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


if __name__ == "__main__":
    Bias.main()

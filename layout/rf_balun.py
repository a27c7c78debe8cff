"""Ingmix RF balun layout

Draws ip/rf_balun.spice as build/gds/rf_balun.gds and its LEF abstract as
build/lef/rf_balun.lef. Sizes and unit counts are read from the schematic, so
the drawing follows it. Each unit is drawn in a few fingers in its device's
model bin. Sources take the outer strips, so drain_p, drain_n and the sink's
drains on RF_IN lie on inner strips alone, and the CG row, whose sources are
RF_IN, ends on dummies held off on VSS. RF_IN enters on the west edge at the
centre line through the coupling cap's units, which lie in a row on one
bottom plate. The RF devices sit in one substrate ring beside them, the
common-gate side above the centre line and the common-source side below,
each with its replica. The loads and the high-pass caps follow to the east,
with in_p above in_n on the east edge. The PMOS mirror row and the replica
resistors lie above the devices under the VDD strip on the north edge, and
the bias caps lie on the VSS plate along the south edge, where ib leaves.
"""

import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (RING, STEP, TRACK, Block, Row, check_cuts, group, heads,  # noqa: E402
                     mim_unit, snap, tap_ring, tap_strip, unit_strips)

PITCH = 1.2     # MIM unit spacing on a shared plate
APART = 2.0     # MIM unit spacing between plates of different nets (capm.2b)
GAP = 2.0       # MIM edge to its tap ring
WIDE = 5.0      # fingers this wide are contacted at both ends
# Fingers a unit, few for a short extraction, each in its device's model bin
CG_FINGERS = 2      # 7.5 um, in the 15 um device's bin
CS_FINGERS = 4      # 10 um, in the 40 um device's bin
SINK_FINGERS = 2    # 20 um
PMOS_FINGERS = 2    # 20 um


class RfBalun(Block):

    NAME = "rf_balun"

    def __init__(self, schematic):
        super().__init__(schematic, self.NAME)

    # Helpers that belong in layout/devices.py

    def fingers(self, kind, x, y, finger_width, units, routes, top_gate, length, tie=None):
        """Block.finger_row for any gate length, contacting wide fingers at both ends.

        Each unit is (end, middle, gate, fingers) and runs end, middle, end and
        so on, sharing its end strips with its neighbours. routes maps each
        strip's net to "up" or "down", or sends every strip one way. With tie,
        the end dummies hold that net, and their outer strips route to it.
        """
        regions, gates = unit_strips(units)
        outer = (tie, tie) if tie else (regions[0], regions[-1])
        regions = [outer[0]] + regions + [outer[1]]
        gates = [outer[0]] + gates + [outer[1]]
        sides = ["top" if gate in (top_gate, *outer) else "bottom" for gate in gates]
        if isinstance(routes, str):
            routes = {net: routes for net in regions}
        ends = [routes[tie]] if tie else [None]
        routes = ends + [routes[net] for net in regions[1:-1]] + ends
        return Row(self.canvas, kind, x, y, finger_width, regions, gates, sides, routes,
                   finger_width >= WIDE, length=length, tie=tie)

    def place_resistor(self, name, x, y, turn=False):
        """Place a resistor with its lower left corner at x, y and return its two heads.

        turn lays it along x, heads west and east; otherwise heads are lower and upper.
        """
        cell = self.layout.cell(self.resistor_cells[name])
        rotation = db.DCplxTrans(1.0, 90.0 if turn else 0.0, False, 0.0, 0.0)
        box = cell.dbbox().transformed(rotation)
        trans = db.DCplxTrans(1.0, 90.0 if turn else 0.0, False, snap(x - box.left), snap(y - box.bottom))
        self.canvas.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        placed = [head.transformed(trans) for head in heads(self.layout, cell)]
        return sorted(placed, key=lambda head: (head.left, head.bottom))

    def turned_height(self, name):
        return self.layout.cell(self.resistor_cells[name]).dbbox().width()

    def turned_width(self, name):
        return self.layout.cell(self.resistor_cells[name]).dbbox().height()

    def landing(self, x, y, width, height):
        """A via3 array of as many cuts as fit in a box centred at x, y."""
        self.canvas.via("m3", "m4", x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def lift(self, head, y_track):
        """Stack a resistor head to fourth metal and run a trunk to a track."""
        x, y = snap(head.center().x), snap(head.center().y)
        self.stack("m1", "m4", x, y)
        self.trunk("m4", x, y, y_track - 0.4 if y > y_track else y_track + 0.4, width=0.8)
        self.land(x, y_track)

    def split(self, name, finger):
        """A replica's finger count and width, its fingers no wider than its device's."""
        width = self.devices[name][2]["w"]
        count = max(1, math.ceil(width / finger - 1e-9))
        return count, width / count

    # Parts of the block

    def tracks_at(self, base, names, sign):
        """Lay out track heights from base outwards, one pitch apart."""
        return {name: base + sign * index * STEP for index, name in enumerate(names)}

    def rf_devices(self):
        """The CG, sink and CS rows with their replicas in one substrate ring."""
        c = self.canvas
        x_ring = self.x_rf
        y_up, y_low = 3.0, -3.0

        # Lay the CG replica and the CG row above the centre line
        # Each CG unit runs RF_IN, drain_p, RF_IN, so drain_p has only inner strips.
        x = x_ring + RING + 1.0
        cg_units = group(self.devices, r"XMcg\d+")
        first = next(iter(cg_units.values()))
        cg_width = first[2]["w"] / CG_FINGERS
        count, width = self.split("XMcg_rep", cg_width)
        cg_rep = self.fingers("n", x, y_up, width, [("cg_bias", "rep_source", "cg_bias", count)], "up",
                              "cg_bias", self.devices["XMcg_rep"][2]["l"])
        x_cg_gate = x + cg_rep.length + 1.0
        # Hold the end dummies off on VSS
        # Magic gives a dummy shorted to its strips the node's whole junction on top of
        # every finger's share, which would double RF_IN's junction in the extraction.
        dummies = group(self.devices, r"XMcg_dummy\d+")
        assert len(dummies) == 2, "the CG row has a dummy at each end"
        for name, (nets, _, parameters) in dummies.items():
            assert nets[0] == "RF_IN" and len(set(nets[1:])) == 1, f"{name} is not held off"
            assert (parameters["w"], parameters["l"]) == (cg_width, first[2]["l"]), f"{name} differs from a CG finger"
        tie = nets[1]
        cg = self.fingers("n", x_cg_gate + 1.0, y_up, cg_width,
                          [("RF_IN", "drain_p", "cg_bias", CG_FINGERS)] * len(cg_units),
                          {"drain_p": "up", "RF_IN": "down", tie: "up"}, "cg_bias", first[2]["l"], tie=tie)

        # Lay the sink row, its two units in common centroid, and the sink replica
        # The row runs source1, RF_IN, source2, RF_IN, source1, so RF_IN has only inner strips.
        sinks = group(self.devices, r"XMsink\d+")
        assert len(sinks) == 2, "the sink row interleaves two units"
        (drain, gate, one_source, _), _, parameters = sinks["XMsink1"]
        two_source = sinks["XMsink2"][0][2]
        half = SINK_FINGERS // 2
        units = [(one_source, drain, gate, half), (drain, two_source, gate, SINK_FINGERS),
                 (drain, one_source, gate, half)]
        sink_width = parameters["w"] / SINK_FINGERS
        sink = self.fingers("n", cg.x + cg.length + 1.5, y_up, sink_width, units,
                            {drain: "down", one_source: "up", two_source: "up"}, gate, parameters["l"])
        x_sink_gate = sink.x + sink.length + 1.0
        count, width = self.split("XMsink_rep", sink_width)
        sink_rep = self.fingers("n", x_sink_gate + 1.0, y_up, width,
                                [("sink_bias", "sink_rep_source", "sink_bias", count)], "up", "sink_bias",
                                self.devices["XMsink_rep"][2]["l"])

        # Place the degeneration resistors beside the sink replica
        x = sink_rep.x + sink_rep.length + 1.5
        degeneration = []
        for name in group(self.devices, r"XRsink_deg\d+"):
            west, east = self.place_resistor(name, x, y_up - 0.6, turn=True)
            source = self.devices[name][0][0]
            degeneration.append((west, east, source))
            # Keep the resistors' implants 0.84 um apart (rpm.2)
            x += self.turned_width(name) + 1.2
        top = max(y_up - 0.6 + self.turned_height(name), *(row.y + row.width + row.reach
                                                           for row in (cg_rep, cg, sink, sink_rep)))

        # Lay the CS row and its replica and mirror, tops aligned below the centre line
        # Each CS unit runs VSS, drain_n, VSS and so on, so the dummies sit on VSS.
        cs_units = group(self.devices, r"XMcs\d+")
        cs_first = next(iter(cs_units.values()))
        cs_width = cs_first[2]["w"] / CS_FINGERS
        self.x_cs_gate = x_ring + RING + 1.0
        cs = self.fingers("n", self.x_cs_gate + 1.0, y_low - cs_width, cs_width,
                          [("VSS", "drain_n", "cs_gate", CS_FINGERS)] * len(cs_units),
                          {"VSS": "up", "drain_n": "down"}, "cs_gate", cs_first[2]["l"])
        rows = []
        x_row = cs.x + cs.length + 1.5
        for name, drain in (("XMref", "ib"), ("XMmir", "pbias")):
            count, width = self.split(name, cs_width)
            row = self.fingers("n", x_row, y_low - width, width, [("VSS", drain, "ib", count)],
                               {"VSS": "up", drain: "down"}, "ib", self.devices[name][2]["l"])
            rows.append(row)
            x_row += row.length + 1.5
        bottom = min(row.y - row.reach for row in [cs] + rows)

        # Guard the RF devices with a substrate ring, and lay the tracks beyond it
        right = max(x - 1.2, x_row - 1.5) + 1.0
        ring = (x_ring, bottom - 0.5 - RING, right + RING, top + 0.5 + RING)
        tap_ring(c, "p", *ring, width=RING)
        self.rf_ring = ring
        self.rf_rows = {"cg": cg, "cg_rep": cg_rep, "sink": sink, "sink_rep": sink_rep, "cs": cs,
                        "ref": rows[0], "mir": rows[1]}
        up = self.tracks_at(ring[3] + 0.9, ["drain_p", "VSS", one_source, two_source, "rep_source",
                                            "sink_rep_source", "cg_bias", "sink_bias", "pbias"], 1)
        low = self.tracks_at(ring[1] - 0.9, ["drain_n", "ib", "pbias"], -1)
        self.upper, self.lower = up, low
        self.y_rf_in, self.y_vss_low = 0.8, -0.9

        # Run every strip to its track
        rf_in = {"RF_IN": (self.y_rf_in - TRACK / 2, self.y_rf_in + TRACK / 2)}
        upper = dict(self.buses(up), **rf_in)
        lower = dict(self.buses(low), VSS=(self.y_vss_low - 0.6, self.y_vss_low + 0.6))
        for row in (cg_rep, cg, sink, sink_rep):
            row.route(upper)
        for row in [cs] + rows:
            row.route(lower)

        # Join the gates of each row and its replica
        for rows_joined, net, x_gate, y_track in (([cg, cg_rep], "cg_bias", x_cg_gate, up["cg_bias"]),
                                                  ([sink, sink_rep], "sink_bias", x_sink_gate, up["sink_bias"]),
                                                  (rows, "ib", rows[0].x + rows[0].length + 0.75, low["ib"]),
                                                  ([cs], "cs_gate", self.x_cs_gate, None)):
            ys = self.bars_to(rows_joined, net, x_gate)
            for y in ys:
                c.via("m1", "m2", x_gate - 0.3, y - 0.3, x_gate + 0.3, y + 0.3)
            if y_track is None:
                self.cs_gate_span = (min(ys) - 0.3, max(ys) + 0.3)
                c.box("m2", x_gate - 0.3, min(ys) - 0.3, x_gate + 0.3, max(ys) + 0.3)
            elif y_track > 0:
                self.drop(x_gate, min(ys) - 0.3, y_track)
            else:
                self.drop(x_gate, max(ys) + 0.3, y_track)

        # Lift the degeneration resistors to their sources and VSS
        for west, east, source in degeneration:
            self.lift(west, up[source])
            self.lift(east, up["VSS"])

        # Tap the substrate along the centre line, within 15 um of every finger (LU.2)
        tap_strip(c, "p", ring[0] + RING, ring[2] - RING, -RING / 2)

        # Tie the ring to VSS at its sides and top
        for x_side in (ring[0], ring[2] - RING):
            c.via("m1", "m3", x_side, self.y_vss_low - 0.6, x_side + RING, self.y_vss_low + 0.6)
        c.via("m1", "m2", ring[0], ring[3] - RING, ring[0] + RING, ring[3])
        self.drop(ring[0] + RING / 2, ring[3] - RING / 2, up["VSS"])

    @staticmethod
    def buses(table):
        """Track bands by net, for Row.route."""
        return {net: (y - TRACK / 2, y + TRACK / 2) for net, y in table.items()}

    def coupling_units(self):
        """The XCcouple units, their side and the span of their row along x."""
        units = group(self.devices, r"XCcouple\d+")
        assert units, "the schematic has no XCcouple units"
        nets, _, parameters = next(iter(units.values()))
        side = parameters["w"]
        for name, (unit_nets, _, unit_parameters) in units.items():
            assert unit_nets == nets, f"{name} differs in its nets from the first unit"
            assert unit_parameters["w"] == unit_parameters["l"] == side, f"{name} differs in size from the first"
        return units, nets, side, len(units) * side + (len(units) - 1) * PITCH

    def coupling_cap(self):
        """The XCcouple units in a row on the west edge, on one RF_IN plate, in their own substrate ring."""
        c = self.canvas
        units, nets, side, span = self.coupling_units()
        assert nets == ["cs_gate", "RF_IN"], "the coupling units' plates are not cs_gate over RF_IN"
        x0, y0 = 4.0, -side / 2
        # Share one bottom plate, so RF_IN joins the units without a wire
        for index in range(len(units)):
            mim_unit(c, x0 + index * (side + PITCH), y0, side, plate=False)
        c.box("m3", x0 - 0.2, y0 - 0.2, x0 + span + 0.2, y0 + side + 0.2)
        ring = (x0 - GAP - RING, y0 - GAP - RING, x0 + span + GAP + RING, y0 + side + GAP + RING)
        tap_ring(c, "p", *ring, width=RING)
        self.couple_ring = ring

        # Run RF_IN west to the edge and east to the RF devices
        c.box("m3", 0.0, -0.6, x0, 0.6)
        c.label("m3", "RF_IN", 0.5, 0.0)
        sink = self.rf_rows["sink"]
        self.track("RF_IN", self.y_rf_in, x0 + span, sink.x + sink.length)

        # Tie the ring to the lower VSS track
        x_side = ring[2] - RING
        c.via("m1", "m3", x_side, self.y_vss_low - 0.6, x_side + RING, self.y_vss_low + 0.6)

        # Bridge the top plates, and reach the CS gates on fourth metal
        y = -5.5
        for index in range(len(units) - 1):
            x_edge = x0 + index * (side + PITCH) + side
            c.box("m4", x_edge - 0.4, y - 1.5, x_edge + PITCH + 0.4, y + 1.5)
        c.box("m4", x0 + span - 3.0, y - 0.6, self.x_cs_gate + 0.6, y + 0.6)
        self.stack("m2", "m4", self.x_cs_gate, y)

    def loads(self):
        """XRload_p and XRload_n side by side between dummies, in a substrate ring."""
        c = self.canvas
        width = self.layout.cell(self.resistor_cells["XRload_p"]).dbbox().width()
        x0 = self.x_loads + 1.5
        placed = {}
        names = ["dummy_west", "XRload_p", "XRload_n", "dummy_east"]
        for index, name in enumerate(names):
            key = "XRload_p" if name.startswith("dummy") else name
            cell = self.layout.cell(self.resistor_cells[key])
            x = x0 + index * (width + 1.5)
            # The dummies take XRload_p's size
            placed[name] = self.place_resistor(key, x, -cell.dbbox().height() / 2)
        for name in names:
            placed[name].sort(key=lambda head: head.bottom)
        right = x0 + 4 * width + 3 * 1.5
        # Clear the tallest resistor by 1.5 um, so a longer load never runs under the ring
        cells = [self.layout.cell(self.resistor_cells[name]) for name in ("XRload_p", "XRload_n")]
        half = max(cell.dbbox().height() for cell in cells) / 2 + 1.5
        ring = (self.x_loads, -half, right + 1.5, half)
        tap_ring(c, "p", *ring, width=RING)
        self.loads_ring = ring

        # Tie each dummy's heads together and to the ring
        lower, upper = placed["dummy_west"]
        c.box("m1", ring[0], lower.bottom, lower.left + 0.5, upper.top)
        lower, upper = placed["dummy_east"]
        c.box("m1", lower.right - 0.5, lower.bottom, ring[2], upper.top)
        c.via("m1", "m3", ring[0], self.y_vss_low - 0.6, ring[0] + RING, self.y_vss_low + 0.6)

        # Lift the upper heads to the drains, drain_p on third metal and drain_n on fourth
        lower_p, upper_p = placed["XRload_p"]
        lower_n, upper_n = placed["XRload_n"]
        c.via("m1", "m3", upper_p.left, upper_p.bottom, upper_p.right, upper_p.top)
        x_p = upper_p.center().x
        c.box("m3", x_p - 1.0, upper_p.bottom, x_p + 1.0, self.upper["drain_p"] + TRACK / 2)
        c.via("m1", "m4", upper_n.left, upper_n.bottom, upper_n.right, upper_n.top)
        x_n = upper_n.center().x
        self.trunk("m4", x_n, upper_n.top, self.lower["drain_n"] - TRACK / 2, width=2.0)
        c.cut_array("via3", x_n, self.lower["drain_n"], 4, 2)

        # Join the lower heads to VDD
        for head in (lower_p, lower_n):
            c.via("m1", "m3", head.left, head.bottom, head.right, head.top)
        # Span both heads, which lie at different heights when the loads' lengths differ
        c.box("m3", lower_p.left, min(lower_p.bottom, lower_n.bottom),
              lower_n.right, max(lower_p.top, lower_n.top))
        self.x_vdd = x_p
        self.trunk("m4", x_p, lower_p.bottom, self.y_vdd + 1.5, width=2.0)
        self.landing(x_p, lower_p.center().y, 2.0, lower_p.height())

    def highpass(self):
        """XChp_p over XChp_n, mirrored about the centre line, in one substrate ring."""
        c = self.canvas
        side = self.devices["XChp_p"][2]["w"]
        x0 = self.width - 0.5 - RING - GAP - side
        for name, y0, net in (("XChp_p", APART / 2, "in_p"), ("XChp_n", -APART / 2 - side, "in_n")):
            assert self.devices[name][2]["w"] == side, "the high-pass caps differ"
            mim_unit(c, x0, y0, side, plate=True)
            y = y0 + side / 2
            c.box("m4", x0 + side - 1.0, y - 1.0, self.width, y + 1.0)
            c.label("m4", net, self.width - 0.5, y)
        ring = (x0 - GAP - RING, -APART / 2 - side - GAP - RING, x0 + side + GAP + RING,
                APART / 2 + side + GAP + RING)
        tap_ring(c, "p", *ring, width=RING)
        self.hp_ring = ring
        self.hp_x = x0

        # Run each drain into its cap's bottom plate
        for net, y_track, row, y0 in (("drain_p", self.upper["drain_p"], "cg", APART / 2),
                                      ("drain_n", self.lower["drain_n"], "cs", -APART / 2 - side)):
            self.track(net, y_track, self.rf_rows[row].x, x0 + 1.0)
            # Widen the plate's west edge to a track that passes beyond it
            if y_track + TRACK / 2 > y0 + side:
                c.box("m3", x0 - 0.2, y0 + side - 1.0, x0 + 1.0, y_track + TRACK / 2)
            elif y_track - TRACK / 2 < y0:
                c.box("m3", x0 - 0.2, y_track - TRACK / 2, x0 + 1.0, y0 + 1.0)

    def mirror(self):
        """The PMOS mirror units in one row under the VDD strip, the reference units at its ends."""
        c = self.canvas
        names = ["XMpref1", "XMpcg", "XMpsink", "XMpref2"]
        units = {name: (self.devices[name][0][0], self.devices[name][2]) for name in names}
        length = units["XMpref1"][1]["l"]
        width = units["XMpref1"][1]["w"]
        for name, (drain, parameters) in units.items():
            assert parameters["w"] == width and parameters["l"] == length, f"{name} differs from XMpref1"
        finger_width = width / PMOS_FINGERS
        # Each unit runs VDD, drain, VDD, so the outputs' centroids lie one finger either side of pbias's
        row_units = [("VDD", units[name][0], "pbias", PMOS_FINGERS) for name in names]
        x0 = self.x_loads + 2.5
        y0 = self.upper["pbias"] + 3.2
        drains = {units[name][0]: "down" for name in names}
        row = self.fingers("p", x0, y0, finger_width, row_units, dict(drains, VDD="up"), "pbias", length)
        buses = {net: (y - TRACK / 2, y + TRACK / 2) for net, y in self.upper.items()}
        buses["VDD"] = (self.y_vdd, self.y_vdd + 3.0)
        row.route(buses)

        # Tie the well to VDD in a ring round the row, its top on first metal
        # A strip above the row alone lies over 15 um from the fingers' far ends (LU.3).
        tap_y = y0 + finger_width + 1.3
        well_ring = (row.x - 1.0, y0 - row.reach - 1.0, row.x + row.length + 1.0, tap_y + RING)
        tap_ring(c, "n", *well_ring, width=RING, metal=("top",))
        for sx, net, route in zip(row.strip_x, row.regions, row.routes):
            if net == "VDD" and route:
                c.box("via1", sx - 0.075, tap_y + 0.175, sx + 0.075, tap_y + 0.325)
        c.box("nwell", well_ring[0] - 0.3, well_ring[1] - 0.3, well_ring[2] + 0.3, well_ring[3] + 0.5)

        # Join the gates and reach the pbias track
        x_gate = row.x - 1.2
        ys = self.bars_to([row], "pbias", x_gate)
        for y in ys:
            c.via("m1", "m2", x_gate - 0.3, y - 0.3, x_gate + 0.3, y + 0.3)
        self.drop(x_gate, max(ys) + 0.3, self.upper["pbias"])
        self.pmos_right = row.x + row.length + 1.0

    def pbias_cap(self):
        """XCpbias above the coupling cap, its bottom plate joined to the VDD strip."""
        c = self.canvas
        side = self.devices["XCpbias"][2]["w"]
        x0 = 4.0
        y0 = self.y_vdd - 0.2 - side
        assert y0 > self.couple_ring[3] + 0.5, "XCpbias over the coupling cap's ring"
        mim_unit(c, x0, y0, side, plate=True)
        c.box("m3", x0 - 0.2, y0 + side, x0 + side + 0.2, self.y_vdd)
        # Land the top plate on the pbias track east of the plate
        # Unrelated third metal keeps 1.34 um from a MIM (capm.11).
        y = self.upper["pbias"]
        x_land = x0 + side + 2.2
        # Leave the plate within its edge, and run down to the track where it lies below
        y_strap = min(max(y, y0 + 1.0), y0 + side - 1.0)
        c.box("m4", x0 + side - 1.0, y_strap - 0.6, x_land + 0.6, y_strap + 0.6)
        c.box("m4", x_land - 0.6, min(y, y_strap) - 0.6, x_land + 0.6, max(y, y_strap) + 0.6)
        self.land(x_land, y)
        self.x_pbias_start = x_land - 0.6

    def bias_resistors(self):
        """The replica resistors above the upper tracks, laid along x."""
        up = self.upper
        x0, y = self.x_rf + 0.5, up["pbias"] + 1.3
        # Keep the resistors' implants 0.84 um apart (rpm.2)
        space = 1.0
        west, east = self.place_resistor("XRrep", x0, y, turn=True)
        self.lift(west, up["rep_source"])
        self.lift(east, up["VSS"])
        y += self.turned_height("XRrep") + space
        west, east = self.place_resistor("XRsink_rep", x0 + 5.0, y, turn=True)
        self.lift(west, up["VSS"])
        self.lift(east, up["sink_rep_source"])

    def upper_tracks(self):
        """The tracks above the RF ring, each from its first to its last reach."""
        up = self.upper
        x_ring = self.rf_ring[0]
        span = {"VSS": (x_ring, self.x_channel["VSS"] + 0.6),
                "sink_source1": (self.rf_rows["sink"].x, self.rf_ring[2]),
                "sink_source2": (self.rf_rows["sink"].x, self.rf_ring[2]),
                "rep_source": (x_ring + 0.5, self.rf_rows["cg_rep"].x + self.rf_rows["cg_rep"].length),
                "sink_rep_source": (self.rf_rows["sink_rep"].x - 2.0, self.rf_ring[2]),
                "cg_bias": (x_ring + 0.5, self.pmos_right),
                "sink_bias": (self.rf_rows["sink_rep"].x - 2.0, self.pmos_right),
                "pbias": (self.x_pbias_start, self.pmos_right)}
        for net, (x0, x1) in span.items():
            self.track(net, up[net], x0, x1)

    def bias_caps(self):
        """XCref, XCsink_bias and the XCcg_bias units on one VSS plate along the south edge."""
        c = self.canvas
        y_top = self.y_caps
        names = ["XCref", "XCsink_bias"] + list(group(self.devices, r"XCcg_bias\d+"))
        x = 2.0
        tops = {}
        for name in names:
            side = self.devices[name][2]["w"]
            mim_unit(c, x, y_top - side, side, plate=False)
            tops[name] = (x, y_top - side, side)
            x += side + PITCH
        right = x - PITCH
        self.width = right + 2.0
        self.y_south = y_top - 30.0 - 3.2
        # One plate for every unit, with a bar above the units and the VSS strip below
        c.box("m3", 0.0, self.y_south, self.width, self.y_south + 3.0)
        c.box("m3", 1.8, self.y_south, right + 0.2, y_top + 1.8)
        c.label("m3", "VSS", self.width / 2, self.y_south + 1.5)
        self.y_bar = y_top + 1.0

        # Bridge the CG bias units' top plates
        cg = [name for name in names if name.startswith("XCcg_bias")]
        for left, right_name in zip(cg, cg[1:]):
            x0, y0, side = tops[left]
            c.box("m4", x0 + side - 0.4, y0 + 5.0, tops[right_name][0] + 0.4, y0 + 8.0)

        # Reach the bus tracks above, and the south edge from XCref
        bus = {"ib": y_top + 5.2, "sink_bias": y_top + 6.8, "cg_bias": y_top + 8.4}
        self.cap_bus = bus
        reach = {"XCref": "ib", "XCsink_bias": "sink_bias", cg[0]: "cg_bias"}
        starts = {}
        for name, net in reach.items():
            x0, y0, side = tops[name]
            x_tab = x0 + side - 3.0
            self.trunk("m4", x_tab, y_top - 1.0, bus[net] + 0.4, width=1.2)
            self.land(x_tab, bus[net])
            starts[net] = x_tab - 0.6
        for net, y in bus.items():
            self.track(net, y, starts[net], self.x_channel[net] + 0.6)
        x0, y0, side = tops["XCref"]
        c.box("m4", x0 + side / 2 - 1.0, self.y_south, x0 + side / 2 + 1.0, y0 + 1.0)
        c.label("m4", "ib", x0 + side / 2, self.y_south + 0.5)

    def bias_cs(self):
        """XRbias_cs along x below the lower tracks, from the CS gates to ib."""
        c = self.canvas
        west, east = self.place_resistor("XRbias_cs", self.x_cs_gate - 0.9, self.lower["pbias"] - 2.4, turn=True)
        self.head_via(west)
        x = self.x_cs_gate
        c.box("m2", x - 0.3, west.center().y, x + 0.3, self.cs_gate_span[1])
        c.box("m2", min(x - 0.3, west.left), west.bottom, max(x + 0.3, west.right), west.top)
        self.head_via(east)
        self.drop(east.center().x, east.center().y, self.lower["ib"])

    def channel(self):
        """Vertical trunks east of the RF ring joining the upper, lower and cap bus tracks."""
        x = self.rf_ring[2] + 2.9
        self.x_channel = {}
        # VSS carries the CS and sink currents, about 5 mA
        for net, width in (("VSS", 2.0), ("pbias", 0.8), ("sink_bias", 0.8), ("cg_bias", 0.8), ("ib", 0.8)):
            self.x_channel[net] = x
            x += 1.6 if width < 1.0 else 2.0 + 0.6
        self.x_loads = x + 0.4

    def join_channel(self):
        """Run each channel trunk over its tracks and land on each."""
        ch, up, low, bus = self.x_channel, self.upper, self.lower, self.cap_bus
        plan = {"VSS": [self.y_bar, self.y_vss_low, up["VSS"]],
                "pbias": [low["pbias"], up["pbias"]],
                "sink_bias": [bus["sink_bias"], up["sink_bias"]],
                "cg_bias": [bus["cg_bias"], up["cg_bias"]],
                "ib": [bus["ib"], low["ib"]]}
        for net, ys in plan.items():
            x = ch[net]
            width = 2.0 if net == "VSS" else 0.8
            self.trunk("m4", x, min(ys) - 0.4, max(ys) + 0.4, width=width)
            for y in ys:
                if net == "VSS":
                    self.landing(x, y, 2.0, 0.8 if y == up["VSS"] else 1.2)
                else:
                    self.land(x, y)

        # Lay the lower tracks
        self.track("VSS", self.y_vss_low, self.couple_ring[2] - RING, self.x_loads + RING)
        self.track("ib", low["ib"], self.rf_rows["ref"].x, ch["ib"] + 0.6)
        self.track("pbias", low["pbias"], self.rf_rows["mir"].x, ch["pbias"] + 0.6)

    def rails(self):
        """The VDD strip along the north edge, and the rings' ties to the VSS plate."""
        c = self.canvas
        c.box("m3", 0.0, self.y_vdd, self.width, self.y_vdd + 3.0)
        c.label("m3", "VDD", self.width / 2, self.y_vdd + 1.5)
        self.landing(self.x_vdd, self.y_vdd + 1.5, 2.0, 2.0)

        # Tie the high-pass ring to the plate bar below it
        ring = self.hp_ring
        for x in (ring[0], ring[2] - 3.2):
            c.via("m1", "m3", x, self.y_bar - 0.6, x + 1.2, ring[1] + RING)
        self.canvas.box("boundary", 0.0, self.y_south, self.width, self.y_vdd + 3.0)

    def build(self):
        print("layout: drawing rf_balun")
        self.draw_resistors()
        span = self.coupling_units()[3]
        self.x_rf = 4.0 + span + GAP + RING + 2.0
        self.rf_devices()
        self.coupling_cap()
        self.channel()
        # Put the VDD strip above the PMOS row's well, and the VSS plate's bar below the high-pass ring
        pmos_finger = self.devices["XMpref1"][2]["w"] / PMOS_FINGERS
        self.y_vdd = self.upper["pbias"] + 3.2 + pmos_finger + 2.8
        hp_reach = APART / 2 + self.devices["XChp_p"][2]["w"] + GAP + RING
        assert self.y_vdd > hp_reach + 1.0, "VDD strip over the high-pass ring"
        self.y_caps = min(-hp_reach + RING - 1.8, self.lower["pbias"] - 12.0)
        self.bias_caps()
        self.loads()
        self.highpass()
        self.mirror()
        self.pbias_cap()
        self.bias_resistors()
        self.upper_tracks()
        self.bias_cs()
        self.join_channel()
        self.rails()
        self.check_under_mim()
        check_cuts(self.layout, self.layout.cell(self.name))
        return self


if __name__ == "__main__":
    RfBalun.main()

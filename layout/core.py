"""Ingmix core layout

Draws ip/core.spice as build/gds/core.gds. Sizes and unit counts are read
from the schematic, so the drawing follows it. The Cex array sits on top, the
active loads, quad and range switches below it, with the Csh arrays on either
side. The positive side is drawn on the left and mirrored onto the right.
Substrate tap rings guard the quad, the loads and each Csh array. The script
refuses a layer below metal 3 under a MIM unit, and a single-cut via2, via3
or via4 outside one.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (PITCH, RING, STEP, TRACK, UNIT, Block, Row, check_cuts,  # noqa: E402
                     group, mim_unit, tap_ring, tap_strip)


class Core(Block):

    NAME = "core"

    def __init__(self, schematic):
        super().__init__(schematic, self.NAME)

    def cex_array(self):
        """Both sides' Cex on one VDD plate, in a common-centroid checkerboard.

        Each column holds one side in its upper half and the other side in
        its lower half, and the column pattern mirrors with the sides swapped
        about the centre line, so both sides share one centroid.
        """
        c = self.canvas
        count = len(group(self.devices, r"XCex_p\d+"))
        assert count == len(group(self.devices, r"XCex_n\d+")), "Cex sides differ"
        columns = 10
        rows = 2 * count // columns
        assert rows * columns == 2 * count and rows % 2 == 0, "Cex count must fill a 10-column array"
        positive_top = {0, 3, 4, 7, 8}
        width = columns * PITCH - (PITCH - UNIT)
        height = rows * PITCH - (PITCH - UNIT)
        left = -width / 2
        self.cex_left, self.cex_right, self.cex_top = left, -left, height

        # Draw the units on one plate
        for column in range(columns):
            for row in range(rows):
                mim_unit(c, left + column * PITCH, row * PITCH, UNIT, plate=False)
        c.box("m3", left - 0.5, -10.0, -left + 0.5, height + 0.5)

        # Join each half column on fourth metal and reach the gate buses
        half = rows // 2
        for column in range(columns):
            x0 = left + column * PITCH + 0.2
            x1 = x0 + UNIT - 0.4
            upper_positive = column in positive_top
            for upper in (True, False):
                positive = upper_positive == upper
                if upper:
                    y_inner = half * PITCH + 0.2
                    y_outer = height + (6.0 if positive else 3.0)
                    via_band = (height + 1.0, height + 3.0)
                else:
                    y_inner = (half - 1) * PITCH + UNIT - 0.2
                    y_outer = -6.0 if positive else -3.0
                    via_band = (-3.0, -1.0)
                c.box("m4", x0, y_inner, x1, y_outer)
                if not positive:
                    c.via("m4", "m5", x0, via_band[0], x1, via_band[1])

        # Run gate_p on fourth metal round the left, gate_n on fifth round the right
        for y in (height + 5.0, -5.0):
            c.box("m4", left - 8.0, y - 1.0, -left - 0.2, y + 1.0)
        for y in (height + 2.0, -2.0):
            c.box("m5", left + 0.2, y - 1.0, -left + 8.0, y + 1.0)
        c.box("m4", left - 8.0, -6.0, left - 5.0, height + 6.0)
        c.box("m5", -left + 5.0, -3.0, -left + 8.0, height + 3.0)
        c.label("m3", "VDD", 0.0, -9.0)

    def loads(self, y_top):
        """Two PMOS rows, the sides alternating unit by unit, one row the mirror of the other."""
        c = self.canvas
        positive = group(self.devices, r"XMload_p\d+")
        negative = group(self.devices, r"XMload_n\d+")
        assert len(positive) == len(negative)
        fingers = 4
        finger_width = next(iter(positive.values()))[2]["w"] / fingers
        per_row = len(positive)
        side_a = ("VDD", "out_p", "gate_p", fingers)
        side_b = ("VDD", "out_n", "gate_n", fingers)
        # A unit here runs source, drain, source, so its "drain" slot holds VDD
        orders = [[side_a, side_b] * (per_row // 2), [side_b, side_a] * (per_row // 2)]
        rows = []
        y_row = y_top - 1.5 - finger_width
        for index, order in enumerate(orders):
            length = Row.span(per_row * fingers)
            # Shift the lower row by one strip so the two rows' output leaders never meet
            shift = index * (Row.REGION + Row.GATE)
            # Contact the 2.4 um fingers at both ends too, for a low gate resistance behind Cex
            rows.append(self.finger_row("p", -length / 2 + shift, y_row, finger_width, order,
                                        drains_up=index == 0, top_gate="gate_p", both_ends=True))
            y_row -= finger_width + 5.5
        self.load_rows = rows
        x0, x1 = rows[0].x, rows[0].x + rows[0].length

        # Tie the well beyond the far gate bands to the VDD strips
        y_out_p = rows[0].y - 1.6
        y_out_n = y_out_p - STEP
        y_vdd = rows[1].y - 1.6
        taps = (rows[0].y + finger_width + 1.3, rows[1].y - 1.8)
        for tap_y in taps:
            tap_strip(c, "n", x0, x1, tap_y)
        well = (x0 - 1.0, rows[1].y - 2.3, x1 + 1.0, rows[0].y + finger_width + 2.3)
        c.box("nwell", *well)

        # Guard the well with a substrate ring, its sides bare where the gate bars cross
        self.load_ring = (well[0] - 1.1, well[1] - 1.1, well[2] + 1.1, well[3] + 1.1)
        tap_ring(c, "p", *self.load_ring, width=RING, metal=("top", "bottom"))
        buses = {"out_p": (y_out_p - 0.4, y_out_p + 0.4), "out_n": (y_out_n - 0.4, y_out_n + 0.4)}
        rows[0].route(dict(buses, VDD=(-10.0, -9.2)))
        rows[1].route(dict(buses, VDD=(y_vdd - 0.4, y_vdd + 0.4)))
        for row, tap_y in zip(rows, taps):
            for sx, net, route in zip(row.strip_x, row.regions, row.routes):
                if net == "VDD" and route:
                    c.box("via1", sx - 0.075, tap_y + 0.175, sx + 0.075, tap_y + 0.325)
        self.track("out_p", y_out_p, x0 - 12.0, x1 + 12.0)
        self.track("out_n", y_out_n, x0 - 12.0, x1 + 12.0)
        self.track("VDD", y_vdd, x0 - 12.0, x1 + 12.0)
        return rows, y_vdd

    def quad(self, y_top):
        """The four switches as a two-row cross-coupled common centroid.

        Each switch is two units of two fingers, one in each row, placed
        diagonally, and each row mirrors about the centre line with the
        sides swapped.
        """
        c = self.canvas
        finger_width = self.devices["XMsw_pp"][2]["w"] / 4
        unit = {"pp": ("out_p", "x_p", "lo_p", 2), "pn": ("out_n", "x_p", "lo_n", 2),
                "np": ("out_p", "x_n", "lo_n", 2), "nn": ("out_n", "x_n", "lo_p", 2)}
        plan = [[["pp", "np"], ["pn", "nn"]], [["nn", "pn"], ["np", "pp"]]]
        length = Row.span(sum(unit[name][3] for name in plan[0][0]))
        x_left, x_right = -1.0 - length, 1.0 + length + Row.REGION + Row.GATE
        span = (x_left - 25.0, x_right + 25.0)

        # Lay the upper drain tracks, the rows, the source tracks and the lower drain tracks
        upper = {"out_p": y_top - 0.8, "out_n": y_top - 0.8 - STEP}
        y0 = upper["out_n"] - 2.6 - finger_width
        middle = {"x_p": y0 - 1.6, "x_n": y0 - 1.6 - STEP}
        y1 = middle["x_n"] - 1.4 - finger_width
        lower = {"out_p": y1 - 2.4, "out_n": y1 - 2.4 - STEP}
        rows = []
        for index, (islands, y_row) in enumerate(zip(plan, (y0, y1))):
            # Shift the lower row by one strip so its source leaders pass between the upper row's
            shift = index * (Row.REGION + Row.GATE)
            for island, x in zip(islands, (x_left, 1.0)):
                # Contact each gate at both ends, lo_p near on top and lo_n near below
                row = self.finger_row("n", x + shift, y_row, finger_width, [unit[name] for name in island],
                                      drains_up=index == 0, top_gate="lo_p", both_ends=True)
                buses = dict(upper if index == 0 else lower)
                buses.update(middle)
                row.route({net: (y - 0.4, y + 0.4) for net, y in buses.items()})
                rows.append(row)
        for net, y in list(upper.items()) + list(lower.items()):
            self.track(net, y, *span)
        for net, y in middle.items():
            self.track(net, y, x_left - 1.0, x_right + 1.0)
            c.label("m3", net, x_right, y)

        # Join the LO gates, lo_p on the left and lo_n on the right
        # Each net has a near bar at one end of its fingers and a far bar at the other.
        for net, x in (("lo_p", x_left - 2.0), ("lo_n", x_right + 2.0)):
            ys = self.bars_to(rows, net, x)
            for y in ys:
                c.via("m1", "m2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
            c.box("m2", x - 0.3, min(ys) - 0.3, x + 0.3, max(ys) + 0.3)
            c.label("m2", net, x, sum(ys) / len(ys))

        # Guard the quad with a substrate ring, its sides bare where the LO bars cross
        # The ring keeps 0.14 um of first metal from the LO collectors' via pads
        clear = rows[0].reach + 0.35
        ring = (x_left - 1.1, y1 - clear - RING, x_right + 1.1, y0 + finger_width + clear + RING)
        tap_ring(c, "p", *ring, width=RING, metal=("top", "bottom"))
        self.quad_ring = ring

        # Tie the load ring to the quad ring at both of its upper corners
        for x in (ring[0], ring[2] - RING):
            c.box("m1", x, ring[3] - RING, x + RING, self.load_ring[1] + RING)

        # Reach VSS from the ring's top and bottom on both sides alike
        self.quad_taps = []
        for y_tap in (ring[1], ring[3] - RING):
            c.box("m1", x_left - 4.6, y_tap, x_right + 4.6, y_tap + RING)
            self.quad_taps += [(x_left - 4.2, y_tap + RING / 2), (x_right + 4.2, y_tap + RING / 2)]
        self.quad_rows = rows
        self.quad_span = (x_left, x_right)
        return lower["out_n"] - TRACK / 2

    def wire_loads(self):
        """Join the load gates, reach the Cex buses, and place the load resistors."""
        c = self.canvas
        rows = self.load_rows
        x0, x1 = rows[0].x, rows[0].x + rows[0].length
        # Keep the gate collectors outside the load's tap ring
        x_gate_p, x_gate_n = self.load_ring[0] - 0.7, self.load_ring[2] + 0.7
        y_stack = -11.6

        # Join each side's gate bars, near and far, and lift them to the Cex buses
        for net, x in (("gate_p", x_gate_p), ("gate_n", x_gate_n)):
            ys = self.bars_to(rows, net, x)
            for y in ys:
                c.via("m1", "m2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
            self.canvas.box("m2", x - 0.3, min(ys) - 0.3, x + 0.3, y_stack)
            self.stack("m2", "m4", x, y_stack)
        self.trunk("m4", x_gate_p, y_stack, -4.5)
        self.trunk("m4", x_gate_n, y_stack, -7.0)
        # Two via4 cuts, one above the other
        c.via("m4", "m5", x_gate_n - 0.9, -10.2, x_gate_n + 0.9, -6.8)
        self.trunk("m5", x_gate_n, -10.2, -1.5, width=1.8)

        # Place the gate-drain resistors beside the rows
        y_out_p = self.tracks["out_p"][0][0]
        y_out_n = self.tracks["out_n"][0][0]
        for prefix, x, x_gate, y_out, direction in (("XRload_p", x0 - 6.0, x_gate_p, y_out_p, -1),
                                                    ("XRload_n", x1 + 6.0, x_gate_n, y_out_n, 1)):
            for lower, upper in self.resistors(prefix, x, -12.0, direction):
                self.head_via(upper)
                c.box("m2", min(upper.left, x_gate), upper.center().y - 0.3,
                      max(upper.right, x_gate), upper.center().y + 0.3)
                self.head_via(lower)
                self.drop(lower.center().x, lower.center().y, y_out)

        # Place the bleed resistors outside the gate-drain ones, clear of the quad's tracks
        # The upper head reaches the Cex plate, VDD on third metal from y = -10 up,
        # and the lower head climbs to its side's output track, which runs out to it.
        y_plate = -9.5
        for prefix, x, net, y_out, direction in (("XRbleed_p", x0 - 20.0, "out_p", y_out_p, -1),
                                                 ("XRbleed_n", x1 + 20.0, "out_n", y_out_n, 1)):
            for lower, upper in self.resistors(prefix, x, -12.0, direction):
                self.head_via(upper)
                self.drop(upper.center().x, upper.center().y, y_plate)
                self.head_via(lower)
                x_head = lower.center().x
                x_end = x0 - 12.0 if direction < 0 else x1 + 12.0
                c.box("m3", min(x_head - 0.6, x_end), y_out - TRACK / 2,
                      max(x_head + 0.6, x_end), y_out + TRACK / 2)
                self.drop(x_head, lower.center().y, y_out)

    def pole_caps(self, y_top):
        """The two IF pole caps below the quad, facing opposite ways."""
        c = self.canvas
        y_out = {net: self.tracks[net][-1][0] for net in ("out_p", "out_n")}
        for name, x_inner, sign in (("XCpole_a", -3.0, -1), ("XCpole_b", 3.0, 1)):
            (top, bottom), _, parameters = self.devices[name]
            side = parameters["w"]
            x0 = x_inner if sign > 0 else x_inner - side
            y0 = y_top - side
            mim_unit(c, x0, y0, side, plate=True, via_pitch=1.0)
            # Give the bottom plate a tab on the inner side, clear of the capm, for its via2
            x_tab = x_inner + 0.1 * sign - 0.8
            c.box("m3", x_tab, y_top, x_tab + 1.6, y_top + 1.2)
            c.cut_array("via2", x_tab + 0.8, y_top + 0.7, 1, 2)
            self.drop(x_tab + 0.8, y_top + 0.3, y_out[bottom])
            x_top = x0 + side / 2
            self.trunk("m4", x_top, y0 + side / 2, y_out[top] + 0.4)
            self.land(x_top, y_out[top])
        return y_top - max(self.devices[name][2]["w"] for name in ("XCpole_a", "XCpole_b"))

    def switches(self, y_top):
        """Range resistors, switches and inverters below the quad, with the Csh arrays beside them."""
        c = self.canvas
        wide = (-40.0, 40.0)

        # Lay the tracks that the resistors reach upwards
        y_vss = self.track("VSS", y_top - 0.8, *wide)
        y_s = {"s_p": self.track("s_p", y_vss - STEP, -30.0, 30.0),
               "s_n": self.track("s_n", y_vss - 2 * STEP, -30.0, 30.0)}
        for net, y in y_s.items():
            c.label("m3", net, 0.0, y)
        c.label("m3", "VSS", 0.0, y_vss)
        for tap_x, tap_y in self.quad_taps:
            c.via("m1", "m2", tap_x - 0.45, tap_y - 0.25, tap_x + 0.45, tap_y + 0.25)
            self.drop(tap_x, tap_y, y_vss)
        y_caps = self.pole_caps(y_s["s_n"] - 3.5)

        # Place the resistors, positive side on the left
        y_res = y_caps - 4.0
        y_out = {net: self.tracks[net][-1][0] for net in ("out_p", "out_n")}
        for net, x in (("out_p", -38.5), ("out_n", 38.5)):
            y = y_out[net]
            c.box("m3", min(x, 0), y - TRACK / 2, max(x, 0), y + TRACK / 2)
        placed = {}
        for prefix, x in (("XRsh_p", -36.0), ("XRhold_a", -29.0), ("XRdeg_p", -22.0),
                          ("XRsh_n", 36.0), ("XRhold_b", 29.0), ("XRdeg_n", 22.0)):
            placed[prefix] = self.resistors(prefix, x, y_res, -1 if x < 0 else 1)
        for prefix, net in (("XRsh_p", "out_p"), ("XRsh_n", "out_n"), ("XRhold_a", "VSS"),
                            ("XRhold_b", "VSS"), ("XRdeg_p", "s_p"), ("XRdeg_n", "s_n")):
            for lower, upper in placed[prefix]:
                self.head_via(upper)
                self.drop(upper.center().x, upper.center().y, self.tracks[net][-1][0])
        short = min(lower.bottom for prefix in ("XRsh_p", "XRdeg_p") for lower, upper in placed[prefix])

        # Lay the switch field
        y = short - 3.0
        y_deg = {"deg_p": self.track("deg_p", y, -30.0, 30.0),
                 "deg_n": self.track("deg_n", y - STEP, -30.0, 30.0)}
        row, tap = self.switch_row("XMdeg", ("deg_p", "deg_n"), "range_high", y_deg,
                                   [placed[prefix] for prefix in ("XRdeg_p", "XRdeg_n")])
        taps = [tap]
        y = tap[1] - 1.6
        y_shunt = {"shunt_a": self.track("shunt_a", y, -43.8, 30.0),
                   "shunt_b": self.track("shunt_b", y - STEP, -30.0, 43.8)}
        row_shunt, tap = self.switch_row("XMsh", ("shunt_a", "shunt_b"), "range_low", y_shunt,
                                         [placed[prefix] for prefix in ("XRhold_a", "XRhold_b")])
        taps.append(tap)
        self.switch_rows = [row, row_shunt]
        tap_y = tap[1]

        # Lay the control tracks and the inverters
        y = tap_y - 1.6
        y_control = {"range_high": self.track("range_high", y, -20.0, 20.0),
                     "range_low": self.track("range_low", y - STEP, -20.0, 20.0),
                     "RANGE": self.track("RANGE", y - 2 * STEP, -20.0, 20.0)}
        c.label("m3", "RANGE", -19.0, y_control["RANGE"])
        # The shunt's drop keeps clear of the inverter's range_low drop at x = -7.75
        for switch, net, x_offset in ((row, "range_high", 1.5), (row_shunt, "range_low", 3.1)):
            x = switch.x - x_offset
            ys = self.bars_to([switch], net, x)
            for y_bar in ys:
                c.via("m1", "m2", x - 0.3, y_bar - 0.3, x + 0.3, y_bar + 0.3)
            self.drop(x, max(ys), y_control[net])
        y = y_control["RANGE"] - 2.0
        inverters = []
        for kind, x, rail in (("n", -8.0, "VSS"), ("p", 5.0, "VDD")):
            width = self.devices[f"XMinv_low_{kind}"][2]["w"]
            inverter = Row(c, kind, x, y - width, width, ["range_low", rail, "range_high"],
                           ["RANGE", "range_low"], ["top", "bottom"], ["up", "down", "up"])
            inverters.append(inverter)
        y_rails = {"VSS": y - 2.0 - 2.6, "VDD": y - 2.0 - 2.6}
        self.track("VSS", y_rails["VSS"], -40.0, 1.0)
        self.track("VDD", y_rails["VDD"], 1.6, 40.0)
        for inverter, rail in zip(inverters, ("VSS", "VDD")):
            buses = {"range_low": y_control["range_low"], "range_high": y_control["range_high"],
                     rail: y_rails[rail]}
            inverter.route({net: (value - 0.4, value + 0.4) for net, value in buses.items()})
            for side, net, x in (("top", "RANGE", inverter.x - 1.2), ("bottom", "range_low", inverter.x - 2.6)):
                y_bar = self.bar_to(inverter, side, x)
                c.via("m1", "m2", x - 0.3, y_bar - 0.3, x + 0.3, y_bar + 0.3)
                self.drop(x, y_bar, y_control[net])
            tap_y = inverter.y - 1.9
            tap_strip(c, "p" if rail == "VSS" else "n", inverter.x, inverter.x + inverter.length, tap_y)
            c.box("m1", inverter.x + inverter.length, tap_y, inverter.x + inverter.length + 1.2, tap_y + 0.5)
            tap = (inverter.x + inverter.length + 0.8, tap_y)
            c.via("m1", "m2", tap[0] - 0.45, tap[1], tap[0] + 0.45, tap[1] + 0.5)
            self.drop(tap[0], tap[1] + 0.25, y_rails[rail])
            if rail == "VDD":
                c.box("nwell", inverter.x - 1.0, tap_y - 0.4, inverter.x + inverter.length + 2.2, inverter.y + inverter.width + 1.2)
        for tap in taps:
            c.via("m1", "m2", tap[0] - 0.45, tap[1], tap[0] + 0.45, tap[1] + 0.5)
            self.drop(tap[0], tap[1] + 0.25, y_rails["VSS"])

        # Join the rails on fourth metal
        for net, x in (("VSS", -25.5), ("VDD", 25.5)):
            ys = [value for value, x0, x1 in self.tracks[net] if x0 <= x <= x1]
            if net == "VDD":
                # Reach the Cex plate too, or the lower load row meets VDD only through its well
                ys.append(-9.6)
            self.trunk("m4", x, min(ys) - 0.4, max(ys) + 0.4)
            for value in ys:
                self.land(x, value)
        self.placed = placed
        return y_rails["VSS"]

    def switch_row(self, name, nets, gate, tracks, heads):
        """A five-finger switch below its two tracks, with a substrate tap under it.

        heads holds the placed resistors whose lower heads drop to the track of
        the matching net. Returns the row and the tap's contact point.
        """
        c = self.canvas
        # Split the switch into an odd number of fingers
        # An even count puts the same net at both ends of the row, so both
        # dummies hang on that side. Their extra capacitance unbalanced the
        # shunt's two halves and turned the supply ripple differential.
        fingers = 5
        finger = self.devices[name][2]["w"] / fingers
        y = tracks[nets[1]] - 2.0
        # End the row at x = -0.5, clear of the VDD drops to its right
        row = self.finger_row("n", -0.5 - Row.span(fingers), y - finger, finger, [(nets[0], nets[1], gate, fingers)],
                              drains_up=True, top_gate=gate, both_ends=True)
        row.routes = [None] + ["up"] * (len(row.regions) - 2) + [None]
        row.route({net: (value - 0.4, value + 0.4) for net, value in tracks.items()})
        for placed, net in zip(heads, nets):
            for lower, upper in placed:
                self.head_via(lower)
                self.drop(lower.center().x, lower.center().y, tracks[net])
        # Keep the tap's first metal 0.14 um from the far gate bar
        tap_y = row.y - row.reach - 0.68
        tap_strip(c, "p", row.x, row.x + row.length, tap_y)
        c.box("m1", row.x + row.length, tap_y, row.x + row.length + 1.2, tap_y + 0.5)
        return row, (row.x + row.length + 0.8, tap_y)

    def csh_arrays(self):
        """Each side's Csh units in an array of its own, mirrored about the centre line."""
        c = self.canvas
        count = len(group(self.devices, r"XCsh_p\d+"))
        assert count == len(group(self.devices, r"XCsh_n\d+")), "Csh sides differ"
        columns = next(n for n in (4, 3, 2, 1) if count % n == 0)
        rows = count // columns
        width = columns * PITCH - (PITCH - UNIT)
        y_top = -14.0
        for sign, prefix in ((-1, "XRsh_p"), (1, "XRsh_n")):
            inner = 44.0 * sign
            x_left = inner - width if sign < 0 else inner
            for column in range(columns):
                for row in range(rows):
                    mim_unit(c, x_left + column * PITCH, y_top - UNIT - row * PITCH, UNIT, plate=False)
                x0 = x_left + column * PITCH + 0.2
                c.box("m4", x0, y_top - rows * PITCH + (PITCH - UNIT) + 0.2, x0 + UNIT - 0.4, y_top + 1.6)
            bottom = y_top - rows * PITCH + (PITCH - UNIT)
            c.box("m3", x_left - 0.5, bottom - 0.5, x_left + width + 0.5, y_top + 0.5)
            c.box("m4", x_left + 0.2, y_top + 0.4, x_left + width - 0.2, y_top + 1.6)

            # Guard the array with a substrate ring 1.5 um from its capm
            # Third metal keeps 1.34 um from a capm (Magic's capm.11), so the tie lands there.
            gap = 1.5
            ring = (x_left - gap - RING, bottom - gap - RING, x_left + width + gap + RING, y_top + gap + RING)
            tap_ring(c, "p", *ring, width=RING)
            x_tie = inner + (gap + RING / 2) * sign * -1
            y_vss = self.tracks["VSS"][0][0]
            assert ring[1] + 2.0 < y_vss < ring[3] - 2.0, "VSS track beside the Csh ring"
            c.via("m1", "m3", x_tie - RING / 2, y_vss - 0.6, x_tie + RING / 2, y_vss + 0.6)
            c.box("m3", min(x_tie, 40.0 * sign), y_vss - TRACK / 2, max(x_tie, 40.0 * sign), y_vss + TRACK / 2)

            # Reach the shunt resistor's lower head on fourth metal
            x_strip = inner + 0.4 * sign
            for lower, upper in self.placed[prefix]:
                x, y = lower.center().x, lower.center().y
                self.head_via(lower)
                self.stack("m2", "m4", x, y)
                c.box("m4", min(x, x_strip), y - 0.6, max(x, x_strip), y + 0.6)
                assert bottom < y < y_top, "shunt resistor head beside the Csh array"

    def join_outputs(self):
        """Join every out_p track on the left and every out_n track on the right."""
        x_load = self.load_rows[0].x
        for net, x in (("out_p", x_load - 10.0), ("out_n", -x_load + 10.0)):
            ys = [y for y, x0, x1 in self.tracks[net]]
            self.trunk("m4", x, min(ys) - 0.4, max(ys) + 0.4)
            for y in ys:
                self.land(x, y)
            self.canvas.label("m3", net, x, min(ys))

    def build(self):
        self.draw_resistors()
        self.cex_array()
        self.loads(-10.5)
        self.wire_loads()
        y = self.quad(self.tracks["VDD"][0][0] - 0.8)
        self.join_outputs()
        self.switches(y)
        self.csh_arrays()
        self.check_under_mim()
        check_cuts(self.layout, self.layout.cell("core"))
        return self


if __name__ == "__main__":
    Core.main(abstract=False)

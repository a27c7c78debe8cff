"""LEF abstract of a drawn block

Writes one MACRO of CLASS BLOCK from a drawn cell. Each port is a label on
metal in the top cell, and its PIN is the part of that label's metal that
lies within EDGE of the cell's outline, so a port away from the edge is
refused. Every other piece of metal is covered by OBS, grown by half its
layer's spacing and cut back around the pins.
"""

import klayout.db as db

# LEF name, drawing layer, label layer and spacing of each metal
METALS = [("li1", (67, 20), (67, 5), 0.17), ("met1", (68, 20), (68, 5), 0.14),
          ("met2", (69, 20), (69, 5), 0.14), ("met3", (70, 20), (70, 5), 0.3),
          ("met4", (71, 20), (71, 5), 0.3), ("met5", (72, 20), (72, 5), 1.6)]
EDGE = 2.0      # depth of a pin from the cell's edge
USES = {"VDD": "POWER", "VSS": "GROUND"}


def outline(layout, cell):
    """The cell's outline: its boundary shape if drawn, else its bounding box."""
    index = layout.find_layer(235, 4)
    if index is not None and not cell.bbox_per_layer(index).empty():
        return cell.bbox_per_layer(index)
    return cell.bbox()


def pins(layout, cell, box):
    """Every port as net -> [(LEF layer, box in database units)]."""
    dbu = layout.dbu
    band = db.Region(box) - db.Region(box.enlarged(-int(round(EDGE / dbu)), -int(round(EDGE / dbu))))
    found = {}
    for name, drawing, label, _ in METALS:
        drawn_index, label_index = layout.find_layer(*drawing), layout.find_layer(*label)
        if drawn_index is None or label_index is None:
            continue
        metal = db.Region(cell.begin_shapes_rec(drawn_index)).merged()
        for shape in cell.shapes(label_index).each():
            if not shape.is_text():
                continue
            net, point = shape.text_string, shape.text_pos
            piece = metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            if piece.is_empty():
                raise ValueError(f"port {net} has no {name} under its label at {point.to_dtype(dbu)}")
            edge = piece & band
            if edge.is_empty():
                raise ValueError(f"port {net} at {point.to_dtype(dbu)} does not reach the cell edge")
            found.setdefault(net, []).extend((name, rect) for rect in rectangles(edge))
    return found


def rectangles(region):
    """A Manhattan region cut into boxes."""
    return [polygon.bbox() for polygon in region.decompose_trapezoids_to_region().each()]


def write_lef(layout, cell, path):
    """Write the LEF abstract of cell to path and return the pins found."""
    dbu = layout.dbu
    box = outline(layout, cell)
    ports = pins(layout, cell, box)
    if not ports:
        raise ValueError(f"{cell.name} has no labelled port")

    def rect(item):
        return (f"RECT {item.left * dbu:.3f} {item.bottom * dbu:.3f} "
                f"{item.right * dbu:.3f} {item.top * dbu:.3f} ;")

    lines = ["VERSION 5.7 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;",
             f"MACRO {cell.name}", "  CLASS BLOCK ;", f"  FOREIGN {cell.name} ;",
             f"  ORIGIN {-box.left * dbu:.3f} {-box.bottom * dbu:.3f} ;",
             f"  SIZE {box.width() * dbu:.3f} BY {box.height() * dbu:.3f} ;"]
    for net in sorted(ports):
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {USES.get(net, 'ANALOG')} ;", "    PORT"]
        for layer in dict.fromkeys(name for name, _ in ports[net]):
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        {rect(item)}" for name, item in ports[net] if name == layer]
        lines += ["    END", f"  END {net}"]

    # Cover the rest of the metal, cut back from the pins by one spacing
    lines.append("  OBS")
    for name, drawing, _, space in METALS:
        index = layout.find_layer(*drawing)
        if index is None:
            continue
        grow = int(round(space / 2 / dbu))
        region = db.Region(cell.begin_shapes_rec(index)).merged().sized(grow) & db.Region(box)
        keep = db.Region()
        for net_pins in ports.values():
            for layer, item in net_pins:
                if layer == name:
                    keep.insert(item.enlarged(2 * grow, 2 * grow))
        region = (region - keep).merged()
        if region.is_empty():
            continue
        lines.append(f"    LAYER {name} ;")
        lines += [f"      {rect(item)}" for item in rectangles(region)]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    print(f"layout: wrote {path} with {len(ports)} pins")
    return ports

import sys

import klayout.db as db

MARKER = (27, 0)
PIN = (27, 2)
PIN_TEXT = (27, 25)
DEVICE_TEXT = (63, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_TEXT = (134, 25)
LEADS = {"IND_LA": "LA", "IND_LB": "LB"}

# pins reach 1 um either side of the marker edge, as the kit's PCell draws them
PIN_HALF = 1.0
DEVICE = "inductor2"


class MarksError(Exception):
    pass


def layer(layout, pair):
    return layout.layer(db.LayerInfo(*pair))


def mark_spiral(layout, cell, labels):
    dbu = layout.dbu
    found = sorted(text.string for _, text in labels)
    if found != sorted(LEADS):
        raise MarksError(f"cell {cell.name}: lead labels {found}, expected one each of {sorted(LEADS)}")

    marker = db.Region(cell.shapes(layer(layout, MARKER))).merged()
    if marker.count() != 1:
        raise MarksError(f"cell {cell.name}: {marker.count()} IND marker pieces beside its lead labels, expected 1")
    edges = marker.edges()
    metal = db.Region(cell.begin_shapes_rec(layer(layout, TOPMETAL2))).merged()
    reach = marker.bbox().width() + marker.bbox().height()
    half = int(round(PIN_HALF / dbu))

    for shape, text in labels:
        point = text.trans.disp
        spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        name = LEADS[text.string]
        if not edges.interacting(spot).count():
            raise MarksError(f"cell {cell.name}: label {text.string} at {point} is not on the IND marker edge")
        lead = metal.interacting(spot)
        if lead.count() != 1:
            raise MarksError(f"cell {cell.name}: label {text.string} at {point} lies on {lead.count()} TopMetal2 pieces, expected 1")
        band = db.Region(db.Box(point.x - reach, point.y - half, point.x + reach, point.y + half))
        pin = (lead & band).interacting(spot)
        if pin.count() != 1 or not pin[0].is_box():
            raise MarksError(f"cell {cell.name}: lead {text.string} is no straight strip across the marker edge")
        box = pin.bbox()
        if (pin - marker).is_empty() or (pin & marker).is_empty():
            raise MarksError(f"cell {cell.name}: lead {text.string} does not cross the marker edge")
        cell.shapes(layer(layout, PIN)).insert(box)
        cell.shapes(layer(layout, PIN_TEXT)).insert(db.Text(name, db.Trans(point)))

        # drop the lead label so that no TopMetal2 text names the lead net
        shape.delete()

    centre = marker.bbox().center()
    if not marker.interacting(db.Region(db.Box(centre.x - 1, centre.y - 1, centre.x + 1, centre.y + 1))).count():
        raise MarksError(f"cell {cell.name}: the marker centre {centre} is outside the marker")
    cell.shapes(layer(layout, DEVICE_TEXT)).insert(db.Text(DEVICE, db.Trans(centre)))


def main(argv):
    if len(argv) != 3:
        raise MarksError("usage: marks.py IN.gds OUT.gds")
    source, target = argv[1], argv[2]
    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        raise MarksError(f"cannot read {source}: {error}")

    text_layer = layout.find_layer(db.LayerInfo(*TOPMETAL2_TEXT))
    marker_layer = layout.find_layer(db.LayerInfo(*MARKER))
    spirals = 0
    for cell in layout.each_cell():
        labels = []
        if text_layer is not None:
            for shape in cell.shapes(text_layer).each():
                if shape.is_text() and shape.text.string in LEADS:
                    labels.append((shape, shape.text))
        has_marker = marker_layer is not None and not cell.shapes(marker_layer).is_empty()
        if has_marker and not labels:
            raise MarksError(f"cell {cell.name}: IND marker without lead labels")
        if labels:
            mark_spiral(layout, cell, labels)
            spirals += 1
    if spirals == 0:
        raise MarksError(f"{source}: no spiral (no IND_LA/IND_LB labels on TopMetal2)")

    layout.write(target)
    print(f"marks.py: {spirals} spirals marked in {target}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MarksError as error:
        print(f"marks.py: {error}", file=sys.stderr)
        sys.exit(1)

"""Small GDS files built at test time with klayout."""
import klayout.db as db


def gds(tmp_path, shapes, name="block"):
    """shapes: (layer, x1, y1, x2, y2) in um, inserted in the order given."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for (layer, datatype), x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path

import os

import klayout.db as kdb
import numpy as np
from laygo2.object.physical import Instance, Pin, Rect, Text

LABEL_SIZE = 100


def _box(xy):
    (x0, y0), (x1, y1) = np.sort(np.asarray(xy), axis=0)
    return kdb.Box(int(x0), int(y0), int(x1), int(y1))


def _rect_box(rect):
    (x0, y0), (x1, y1) = np.sort(np.asarray(rect.xy), axis=0)
    return kdb.Box(int(x0 - rect.hextension), int(y0 - rect.vextension),
                   int(x1 + rect.hextension), int(y1 + rect.vextension))


def _via_cell(layout, tech, name):
    via = tech.vias[name]
    cell = layout.create_cell(name)
    half = via["size"] // 2
    cell.shapes(layout.layer(*tech.layer(via["cut"]))).insert(kdb.Box(-half, -half, half, half))
    for side in ("bottom", "top"):
        width, height = via[f"{side}_pad"]
        cell.shapes(layout.layer(*tech.layer(via[side]))).insert(
            kdb.Box(-width // 2, -height // 2, width // 2, height // 2))
    return cell


TRANSFORMS = {"R0": kdb.Trans.R0, "MX": kdb.Trans.M0, "MY": kdb.Trans.M90, "R180": kdb.Trans.R180}


def export(design, tech, devices_gds, path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.read(devices_gds)
    top = layout.create_cell(design.cellname)
    vias = {}

    for name, item in design.items():
        if isinstance(item, Rect):
            layer = layout.layer(*tech.layer(*item.layer))
            top.shapes(layer).insert(_rect_box(item))
        elif isinstance(item, Pin):
            box = _box(item.xy)
            name_layer = item.layer[0]
            top.shapes(layout.layer(*tech.layer(name_layer, "pin"))).insert(box)
            top.shapes(layout.layer(*tech.layer(name_layer, "drawing"))).insert(box)
            text = kdb.Text(item.netname or item.name, box.center().x, box.center().y)
            text.size = LABEL_SIZE
            top.shapes(layout.layer(*tech.layer(name_layer, "label"))).insert(text)
        elif isinstance(item, Text):
            x, y = np.asarray(item.xy).reshape(-1, 2)[0]
            top.shapes(layout.layer(*tech.layer(*item.layer))).insert(kdb.Text(item.text, int(x), int(y)))
        elif isinstance(item, Instance):
            if item.cellname in tech.vias:
                if item.cellname not in vias:
                    vias[item.cellname] = _via_cell(layout, tech, item.cellname)
                cell = vias[item.cellname]
            else:
                cell = layout.cell(item.cellname)
                if cell is None:
                    raise ValueError(f"{item.name}: cell {item.cellname} is not in {devices_gds}")
            x, y = (int(value) for value in item.xy)
            top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(TRANSFORMS[item.transform], x, y)))
        else:
            raise ValueError(f"{name}: cannot export a {type(item).__name__}")

    # keep only what the top cell uses
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell_rec(cell.cell_index())

    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    temporary = f"{path}.part"
    layout.write(temporary, options)
    os.replace(temporary, path)
    return top.bbox()

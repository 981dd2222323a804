"""Write cell geometry to GDS with klayout.db (no PCells)."""
import klayout.db as kdb

from rift.rules.table import LAYERS
from rift.views.files import atomic_path

# Layers the Magic view carries only as a Magic type (no GDS layer of its own)
MAGIC_ONLY = {"pwell"}


def _layer(layout, name):
    layer, datatype = LAYERS[name]
    return layout.layer(layer, datatype)


def add_cell(layout, geo):
    """Insert one CellGeometry into `layout`, merging each layer's rectangles."""
    cell = layout.create_cell(geo.name)
    by_layer = {}
    for s in geo.shapes:
        if s.layer in MAGIC_ONLY:
            continue
        by_layer.setdefault(s.layer, kdb.Region()).insert(kdb.Box(*s.box))
    for name, region in sorted(by_layer.items()):
        # licons and mcons stay separate cuts; everything else is merged
        shapes = region if name in ("licon1", "mcon") else region.merged()
        cell.shapes(_layer(layout, name)).insert(shapes)
    for lab in sorted(geo.labels, key=lambda l: l.index):
        text_layer, pin_layer = {
            "li1": ("li1.label", "li1.pin"), "met1": ("met1.label", "met1.pin"),
            "nwell": ("nwell.label", "nwell.pin"), "pwell": ("pwell.label", "pwell.pin"),
        }[lab.layer]
        box = kdb.Box(*lab.box)
        cell.shapes(_layer(layout, pin_layer)).insert(box)
        cell.shapes(_layer(layout, text_layer)).insert(kdb.Text(lab.net, kdb.Trans(box.center())))
    return cell


def new_layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout


def write_atomic(layout, path, top=None):
    """Write to a temporary file first so a failed run leaves no half GDS behind;
    with `top` (a cell), only that cell and the cells below it."""
    with atomic_path(path, suffix=".gds") as tmp:
        if top is None:
            layout.write(tmp)
        else:
            options = kdb.SaveLayoutOptions()
            options.select_cell(top.cell_index())
            layout.write(tmp, options)

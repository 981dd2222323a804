"""The Magic view must be the same layout as the klayout.db GDS: Magic streams
each .mag to GDS and every drawn layer is XORed against the library GDS.
Any difference fails with the cell, the layer and the box."""
import argparse
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb

from rift.checks.pdk import CheckError, MAGICRC, require_file, require_kit, run, tech_file
from rift.rules.table import LAYERS

# Every layer the drawer writes that is not a pin or text layer.
DRAWN = ["nwell", "diff", "tap", "poly", "licon1", "npc", "nsdm", "psdm",
         "li1", "mcon", "met1", "areaid.standardc", "areaid.diode"]


LABELS = [name for name in LAYERS if name.endswith(".label")]


def magic_to_gds(mag_dir, cells, workdir):
    """Stream each .mag to its own GDS (Magic writes only the loaded cell's tree)."""
    script = Path(workdir) / "mag2gds.tcl"
    lines, outputs = [], {}
    for cell in cells:
        require_file(Path(mag_dir) / f"{cell}.mag", "Magic view")
        outputs[cell] = Path(workdir).resolve() / f"{cell}.magic.gds"
        lines += [f"load {Path(mag_dir).resolve() / cell}", f"gds write {outputs[cell]}"]
    lines.append("quit -noprompt")
    script.write_text("\n".join(lines) + "\n")
    rc = tech_file(MAGICRC)
    proc = run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd=workdir,
               log=Path(workdir) / "mag2gds.log")
    missing = [c for c, p in outputs.items() if not p.is_file()]
    if missing:
        raise CheckError(f"{proc.log}: Magic wrote no GDS for {', '.join(missing)}")
    return outputs


def xor_cells(reference_gds, magic_gds_by_cell, cells):
    """[(cell, layer, box_um)] for every region where the two GDS differ."""
    ref = kdb.Layout()
    ref.read(str(require_file(reference_gds, "GDS file")))
    diffs = []
    for cell in cells:
        mag = kdb.Layout()
        mag.read(str(magic_gds_by_cell[cell]))
        rc, mc = ref.cell(cell), mag.cell(cell)
        if rc is None or mc is None:
            raise CheckError(f"{reference_gds if rc is None else magic_gds_by_cell[cell]}: no cell {cell}")
        for layer in DRAWN:
            ln, dt = LAYERS[layer]
            a = kdb.Region(rc.begin_shapes_rec(ref.layer(ln, dt))).merged()
            b = kdb.Region(mc.begin_shapes_rec(mag.layer(ln, dt))).merged()
            for poly in (a ^ b).merged().each():
                box = poly.bbox().to_dtype(ref.dbu)
                diffs.append((cell, layer, (box.left, box.bottom, box.right, box.top)))
        for layer in LABELS:
            ln, dt = LAYERS[layer]
            texts_ref, texts_mag = _texts(ref, rc, ln, dt), _texts(mag, mc, ln, dt)
            for text in sorted(texts_ref ^ texts_mag):
                where = "GDS only" if text in texts_ref else "Magic only"
                diffs.append((cell, f"{layer} text '{text}' ({where})", (0, 0, 0, 0)))
    return diffs


def _texts(layout, cell, ln, dt):
    return {s.text_string for s in cell.shapes(layout.layer(ln, dt)).each() if s.is_text()}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("gds")
    ap.add_argument("mag_dir")
    ap.add_argument("cells", nargs="+")
    args = ap.parse_args(argv)
    try:
        require_kit()
        require_file(args.gds, "GDS file")   # before Magic spends its time
        with tempfile.TemporaryDirectory() as tmp:
            outputs = magic_to_gds(args.mag_dir, args.cells, tmp)
            diffs = xor_cells(args.gds, outputs, args.cells)
    except CheckError as err:
        sys.exit(f"error: {err}")
    for cell, layer, box in diffs:
        print(f"{cell}: {layer} differs at ({box[0]:.3f}, {box[1]:.3f}; {box[2]:.3f}, {box[3]:.3f})")
    print(f"xor: {len(diffs)} difference(s) in {len(args.cells)} cell(s)")
    return 1 if diffs else 0


if __name__ == "__main__":
    sys.exit(main())

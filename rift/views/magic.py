"""Write each cell's Magic view: a Tcl script of paint, label and port
commands made from the same CellGeometry the GDS comes from, which Magic runs
to save the .mag.

Implants, NPC, the diode marker and areaid.standardc have no paint type of
their own in Magic; they are written as MASKHINTS_* properties so Magic's GDS
output carries exactly the drawn shapes (checked by the XOR check).
"""
import argparse
import os

from rift.cells import SHORT_NAMES, describe, UnknownCell
from rift.checks.pdk import CheckError, MAGICRC, require_kit, run as pdk_run, tech_file
from rift.layout.geometry import build, LayoutError
from rift.rules.table import TEMPLATE
from rift.views.files import concerning, one_line_errors, staged_folder

MAGIC_UNIT = 5   # nm per internal unit at magscale 1 2
MASK_HINTS = {"nsdm": "NSDM", "psdm": "PSDM", "npc": "NPC", "areaid.standardc": "STDCELL"}
# Paint order matters: Magic composes types, so wells and diffusion go first,
# poly over diffusion makes the transistors, and contacts go last so li1 and
# met1 painted afterwards cannot split them.
PAINT_ORDER = ["nwell", "pwell", "ndiff", "pdiff", "psd", "nsd", "ndiode", "poly",
               "li", "m1", "ndc", "pdc", "psc", "nsc", "ndiodec", "pc", "mcon"]
MAG_LABEL_LAYER = {"li1": "locali", "met1": "metal1", "nwell": "nwell", "pwell": "pwell"}


def um(v):
    return f"{v / 1000:.3f}um"


def box_cmd(box):
    return "box values " + " ".join(um(v) for v in box)


def cell_tcl(geo, cell, mag_path):
    lines = [f"load {geo.name} -silent", "snap internal", "select top cell", "erase *"]
    for mtype in PAINT_ORDER:
        for s in geo.shapes:
            if s.mag == mtype:
                lines += [box_cmd(s.box), f"paint {mtype}"]
    unknown = {s.mag for s in geo.shapes if s.mag and s.mag not in PAINT_ORDER}
    if unknown:
        raise LayoutError(f"{geo.name}: no paint order for Magic types {sorted(unknown)}")
    for lab in sorted(geo.labels, key=lambda l: l.index):
        lines += [box_cmd(lab.box),
                  f"label {lab.net} FreeSans 0.1um 0 0 0 c {MAG_LABEL_LAYER[lab.layer]}",
                  f"port make {lab.index}",
                  f"port {lab.index} class {'bidirectional' if lab.direction == 'inout' else lab.direction}",
                  f"port {lab.index} use {lab.use}"]
    w = geo.width // MAGIC_UNIT
    h = 2 * TEMPLATE["tracks"] * TEMPLATE["track_pitch"] // (2 * MAGIC_UNIT)
    lines += [f"property FIXED_BBOX {{0 0 {w} {h}}}",
              f"property LEFclass {{{cell.lef_class}}}",
              f"property LEFsite {TEMPLATE['site']}",
              "property LEFsymmetry {X Y}",
              f"save {mag_path}"]
    return "\n".join(lines) + "\n"


def mask_hint_lines(geo):
    """MASKHINTS_* property lines in Magic's internal units. They go into the
    saved .mag text rather than through the 'property' command, which takes
    at most 200 arguments: too few for the NPC of a 4-bit bank."""
    lines = []
    for layer, hint in MASK_HINTS.items():
        coords = [v // MAGIC_UNIT for s in geo.on(layer) for v in s.box]
        if coords:
            lines.append(f"string MASKHINTS_{hint} {' '.join(map(str, coords))}")
    return lines


def add_mask_hints(mag_path, geo):
    text = open(mag_path).read()
    if "<< properties >>\n" not in text or not text.endswith("<< end >>\n"):
        raise RuntimeError(f"{mag_path}: Magic wrote no properties section")
    body = text[: -len("<< end >>\n")]
    open(mag_path, "w").write(body + "\n".join(mask_hint_lines(geo)) + "\n<< end >>\n")


def magic_command(script):
    # the kit's rc file finds its tech file through $PDK_ROOT: without it Magic
    # falls back to the path the kit was built at, so PDK_ROOT must be set
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(tech_file(MAGICRC)),
            script]


def write_mags(names, out_dir):
    """Write every .mag into a temporary folder first, then move them in, so a
    failure leaves no half-written view behind. Cells and the PDK are checked
    before any cell is drawn."""
    cells = [describe(n) for n in names]
    with staged_folder(out_dir) as tmp:
        script = os.path.join(tmp, "write.tcl")
        command = magic_command(script)
        geos = {}
        with open(script, "w") as f:
            for cell in cells:
                print(f"[mag] {cell.full_name}", flush=True)
                geos[cell.full_name] = build(cell)
                f.write(cell_tcl(geos[cell.full_name], cell, os.path.join(tmp, cell.full_name)))
            f.write("quit -noprompt\n")
        run = pdk_run(command, cwd=tmp, log=os.path.join(tmp, "magic.log"))
        os.remove(script)
        produced = {name: os.path.join(tmp, name + ".mag") for name in geos}
        missing = [name for name, p in produced.items() if not os.path.isfile(p)]
        if run.returncode or missing:
            tail = run.stdout.strip().splitlines()[-1:] or ["no output"]
            # the log goes with the staging folder: its last line is the clue
            raise CheckError(f"{out_dir}: Magic did not write {', '.join(missing) or 'every view'} "
                             f"(exit {run.returncode}; last line: {tail[0]})")
        os.remove(run.log)
        for name, path in produced.items():
            add_mask_hints(path, geos[name])


@one_line_errors(LayoutError, UnknownCell, CheckError)
def main(argv=None):
    ap = argparse.ArgumentParser(description="Write the Magic .mag views of rift12t cells")
    ap.add_argument("out_dir")
    ap.add_argument("--cells", nargs="*", default=SHORT_NAMES)
    args = ap.parse_args(argv)
    require_kit()
    with concerning(args.out_dir, LayoutError, UnknownCell):
        write_mags(args.cells, args.out_dir)


if __name__ == "__main__":
    main()

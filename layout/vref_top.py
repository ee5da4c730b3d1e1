# --------------------------------------------------------------------------------------------------
# vref_top.py: the reference's arrays placed and routed into vref.gds
# --------------------------------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout import floorplan  # noqa: E402
from layout.floorplan import FloorplanError  # noqa: E402

TOP = "vref"

# -- Layers ----------------------------------------------------------------------------------------

MET2       = (69, 20)
VIA2       = (69, 44)
MET3       = (70, 20)
MET3_LABEL = (70, 5)
MET3_PIN   = (70, 16)


def box(x0, y0, x1, y1):
    return db.Box(x0, y0, x1, y1)


# -- Arrays ----------------------------------------------------------------------------------------

# every cell of the array's GDS read into the top's layout; a name already there is refused, since KLayout
# would add the second cell's shapes to the first
def read_array(layout, folder, array):
    path = Path(folder) / f"{array.name}.gds"
    if not path.is_file():
        raise FloorplanError(f"array {array.name}: no GDS {path}")
    alone = db.Layout()
    alone.read(str(path))
    for cell in alone.each_cell():
        if layout.has_cell(cell.name):
            raise FloorplanError(f"array {array.name}: cell {cell.name} of {path} is already in the top")
    tops = list(alone.top_cells())
    if [cell.name for cell in tops] != [array.name]:
        raise FloorplanError(f"array {array.name}: {path} has top cells {[cell.name for cell in tops]}")
    bbox = tops[0].bbox()
    if (bbox.left, bbox.bottom, bbox.right, bbox.top) != (0, 0, array.width, array.height):
        raise FloorplanError(f"array {array.name}: GDS extent {bbox} is not the LEF's 0 0 {array.width} "
                             f"{array.height} nm")
    layout.read(str(path))
    return layout.cell(array.name)


# -- Drawing ---------------------------------------------------------------------------------------

def draw(plan, folder, target):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    met2, via2, met3 = (layout.layer(*pair) for pair in (MET2, VIA2, MET3))
    label, pin = layout.layer(*MET3_LABEL), layout.layer(*MET3_PIN)

    # arrays
    for placed in plan.placed:
        cell = read_array(layout, folder, placed.array)
        if placed.mirrored:
            trans = db.Trans(db.Trans.M90, placed.x + placed.array.width, placed.y)
        else:
            trans = db.Trans(db.Trans.R0, placed.x, placed.y)
        top.insert(db.CellInstArray(cell.cell_index(), trans))

    # stubs and their vias
    for stub in plan.stubs:
        half = stub.height // 2
        top.shapes(met2).insert(box(stub.x0, stub.y - half, stub.x1, stub.y + half))
        top.shapes(met2).insert(box(stub.track - floorplan.PAD_X_NM, stub.y - floorplan.PAD_Y_NM,
                                    stub.track + floorplan.PAD_X_NM, stub.y + floorplan.PAD_Y_NM))
        cut = floorplan.VIA2_NM // 2
        top.shapes(via2).insert(box(stub.track - cut, stub.y - cut, stub.track + cut, stub.y + cut))

    # tracks; the ports labelled on theirs
    half = floorplan.TRACK_WIDTH_NM // 2
    for net, (x, y0, y1) in plan.tracks.items():
        top.shapes(met3).insert(box(x - half, y0, x + half, y1))
        if net in floorplan.PORTS:
            top.shapes(pin).insert(box(x - half, y0, x + half, y1))
            top.shapes(label).insert(db.Text(net, db.Trans(x, (y0 + y1) // 2)))

    Path(target).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))


def main(argv):
    if len(argv) != 3:
        print("usage: vref_top.py MAP ARRAYS GDS", file=sys.stderr)
        return 2
    map_path, folder, target = argv
    try:
        plan = floorplan.plan_from(map_path, folder)
        draw(plan, folder, target)
    except FloorplanError as error:
        print(f"vref_top: {error}", file=sys.stderr)
        return 1
    width, height = plan.size
    print(f"vref_top: wrote {target}, {width / 1000:.3f} x {height / 1000:.3f} um, {len(plan.placed)} arrays, "
          f"{len(plan.tracks)} tracks")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

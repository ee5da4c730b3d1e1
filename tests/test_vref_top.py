# --------------------------------------------------------------------------------------------------
# test_vref_top.py: the drawn block against its floorplan
# --------------------------------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from layout import floorplan, vref_top  # noqa: E402
from layout.floorplan import FloorplanError  # noqa: E402

ARRAYS  = ROOT / "build" / "arrays"
BLOCK   = ROOT / "build" / "gds" / "vref.gds"
PICTURE = ROOT / "doc" / "vref_floorplan.png"


@pytest.fixture(scope="module")
def block():
    assert BLOCK.is_file(), f"{BLOCK} is missing: run make views"
    layout = db.Layout()
    layout.read(str(BLOCK))
    return layout


@pytest.fixture(scope="module")
def plan():
    return floorplan.plan_from(floorplan.MAP, ARRAYS)


def region(layout, cell, pair, deep=True):
    index = layout.layer(*pair)
    shapes = cell.begin_shapes_rec(index) if deep else cell.shapes(index)
    return db.Region(shapes).merged()


# -- Block -----------------------------------------------------------------------------------------

def test_the_block_places_each_mapped_array_once_where_the_plan_puts_it(block, plan):
    top = block.top_cell()
    assert top.name == "vref"
    found = {}
    for instance in top.each_inst():
        name = instance.cell.name
        assert name not in found, name
        found[name] = instance
    wanted = {placed.array.name: placed for placed in plan.placed}
    assert set(found) == set(wanted)
    for name, instance in found.items():
        placed, outline = wanted[name], instance.bbox()
        assert instance.trans.is_mirror() == placed.mirrored, name
        assert (outline.left, outline.bottom) == (placed.x, placed.y), name
        assert (outline.width(), outline.height()) == (placed.array.width, placed.array.height), name


def test_the_ports_are_labelled_on_their_met3_tracks_in_the_top_cell(block):
    top = block.top_cell()
    met3 = region(block, top, vref_top.MET3, deep=False)
    labels = {}
    for shape in top.shapes(block.layer(*vref_top.MET3_LABEL)).each():
        labels[shape.text.string] = db.Point(shape.text.x, shape.text.y)
    assert set(labels) == {"vdd", "vss", "vref"}
    for net, point in labels.items():
        assert met3.interacting(db.Region(db.Box(point, point).enlarged(1))).count() == 1, net


# No net crosses over an array: the top's met2 and met3 stay out of every outline, but for the stubs' ends,
# which meet the arrays' own stubs on the outline's edge
def test_no_top_level_metal_lies_over_an_array(block):
    top = block.top_cell()
    outlines = db.Region()
    for instance in top.each_inst():
        outlines.insert(instance.bbox())
    for pair in (vref_top.MET2, vref_top.MET3, vref_top.VIA2):
        inside = region(block, top, pair, deep=False) & outlines
        assert inside.is_empty(), (pair, [str(box) for box in inside.each()][:3])


def test_every_array_outline_keeps_its_gap(block, plan):
    top = block.top_cell()
    wells = region(block, top, (64, 20))
    assert wells.space_check(floorplan.WELL_SPACE_NM).is_empty()
    outlines = [instance.bbox() for instance in top.each_inst()]
    for index, one in enumerate(outlines):
        for other in outlines[index + 1:]:
            assert not one.overlaps(other) and not one.touches(other), (one, other)


# -- Refusals --------------------------------------------------------------------------------------

def copies(tmp_path):
    folder = tmp_path / "arrays"
    shutil.copytree(ARRAYS, folder)
    return folder


def test_a_missing_gds_is_refused_by_name(tmp_path, plan):
    folder = copies(tmp_path)
    (folder / "vref_bias.gds").unlink()
    with pytest.raises(FloorplanError, match="array vref_bias: no GDS"):
        vref_top.draw(plan, folder, tmp_path / "vref.gds")


# vref_bias's GDS in a copy, changed
def edited_bias(tmp_path, change):
    folder = copies(tmp_path)
    layout = db.Layout()
    layout.read(str(folder / "vref_bias.gds"))
    change(layout)
    layout.write(str(folder / "vref_bias.gds"))
    return folder


def rename_dummy(layout):
    layout.cell("vref_bias__dummy").name = "vref_mirror__dummy"


def widen_marker(layout):
    layout.cell("vref_bias").shapes(layout.layer(75, 20)).insert(db.Box(0, 0, 70000, 1000))


@pytest.mark.parametrize("change, said", [
    (rename_dummy, "cell vref_mirror__dummy"),
    (widen_marker, "array vref_bias: GDS extent"),
], ids=["cell already in the top", "larger than its LEF"])
def test_a_gds_unlike_its_array_is_refused(tmp_path, plan, change, said):
    folder = edited_bias(tmp_path, change)
    with pytest.raises(FloorplanError, match=said):
        vref_top.draw(plan, folder, tmp_path / "vref.gds")


def test_the_script_refuses_a_mapped_array_left_out_of_the_floorplan(tmp_path):
    broken = tmp_path / "map.toml"
    broken.write_text(floorplan.MAP.read_text().replace('right    = ["vref_bias", ', 'right    = ['))
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "vref_top.py"), str(broken), str(ARRAYS),
                          str(tmp_path / "vref.gds")], capture_output=True, text=True)
    assert run.returncode == 1
    assert "vref_top: " in run.stderr and "vref_bias" in run.stderr, run.stderr
    assert not (tmp_path / "vref.gds").exists()


# -- Picture ---------------------------------------------------------------------------------------

def test_the_floorplan_picture_is_a_small_png():
    data = PICTURE.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 200_000


def test_the_picture_of_a_missing_block_fails(tmp_path):
    from layout import vref_picture

    assert vref_picture.main([str(tmp_path / "vref.gds"), str(tmp_path / "vref.png")]) == 1
    assert not (tmp_path / "vref.png").exists()


# A bound under the picture's size refuses it and leaves no file behind
def test_a_picture_over_its_bound_is_refused(tmp_path, monkeypatch):
    from layout import vref_picture

    monkeypatch.setattr(vref_picture, "MOST_BYTES", 1000)
    assert vref_picture.main([str(BLOCK), str(tmp_path / "vref.png")]) == 1
    assert not (tmp_path / "vref.png").exists()
    monkeypatch.setattr(vref_picture, "MOST_BYTES", 200_000)
    assert vref_picture.main([str(BLOCK), str(tmp_path / "vref.png")]) == 0
    assert (tmp_path / "vref.png").stat().st_size > 1000


# The committed picture is the block as built now, so a moved array shows up here first
def test_the_committed_picture_is_the_block_as_built(tmp_path):
    from layout import vref_picture

    assert vref_picture.main([str(BLOCK), str(tmp_path / "vref.png")]) == 0
    assert (tmp_path / "vref.png").read_bytes() == PICTURE.read_bytes(), "run make picture"

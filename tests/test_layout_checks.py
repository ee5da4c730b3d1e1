# --------------------------------------------------------------------------------------------------
# test_layout_checks.py: the layout checks on small drawn arrays
# --------------------------------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from checks import layout as checks  # noqa: E402

NAME  = "tarr"
PITCH = (1000, 600)  # dbu of 1 nm: 1.000 x 0.600 um
MODEL = "sky130_fd_pr__nfet_g5v0d10v5"

# 4 x 4 slots, bottom row first: A and B sit exactly half a pitch off centre in x and y, C on it
GRID = ["....",
        ".AC.",
        ".CB.",
        "...."]


# -- Drawing ---------------------------------------------------------------------------------------

def unit_cell(layout, device, shift=(0, 0)):
    cell = layout.create_cell(f"{NAME}__{device}")
    dx, dy = shift

    # The outline marker keeps every unit's box equal when a gate is moved
    cell.shapes(layout.layer(75, 20)).insert(db.Box(0, 0, *PITCH))
    cell.shapes(layout.layer(*checks.DIFF)).insert(db.Box(200 + dx, 150 + dy, 800 + dx, 450 + dy))
    cell.shapes(layout.layer(*checks.POLY)).insert(db.Box(400 + dx, 100 + dy, 600 + dx, 500 + dy))
    return cell


# A ring 0.3 um wide whose outer edge lies `reach` outside the 4 x 4 slots: its hole keeps the tiler's 0.6 um
def ring(layout, top, gap=0, licon=True, label="vss", label_spot=None, implant=checks.PSDM, reach=900, well=False):
    def shapes(pair):
        return top.shapes(layout.layer(*pair))

    width, height = 4 * PITCH[0], 4 * PITCH[1]
    outer = db.Box(-reach, -reach, width + reach, height + reach)
    inner = outer.enlarged(-300, -300)
    tap = db.Region(outer) - db.Region(inner)
    if gap:
        tap -= db.Region(db.Box(-reach, 1000, -reach + 300, 1000 + gap))
    shapes(checks.TAP).insert(tap)
    shapes(implant).insert(db.Region(outer.enlarged(100, 100)) - db.Region(inner.enlarged(-100, -100)))
    if well:
        shapes(checks.NWELL).insert(db.Region(outer.enlarged(300, 300)) - db.Region(inner.enlarged(-300, -300)))

    # Unbroken straps over the whole ring
    strap = db.Region(outer) - db.Region(inner)
    shapes(checks.LI1).insert(strap)
    shapes(checks.MET1).insert(strap)
    if licon:
        shapes(checks.LICON).insert(db.Box(-reach + 100, 200, -reach + 200, 300))
    shapes(checks.MCON).insert(db.Box(-reach + 100, 500, -reach + 200, 600))
    if label:
        x, y = label_spot or (-reach + 150, 2000)
        shapes(checks.MET1_LABEL).insert(db.Text(label, db.Trans(db.Vector(x, y))))


def outer_ring(layout, top, label="vdd", implant=checks.NSDM, well=True, **options):
    ring(layout, top, label=label, implant=implant, well=well, reach=1600, **options)


def draw(folder, grid=GRID, shifts=None, extra=None, ring_options=None, name=NAME):
    shifts = shifts or {}
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    cells = {}
    for r, row in enumerate(grid):
        for c, letter in enumerate(row):
            if letter == " ":
                continue
            device = "dummy" if letter == "." else letter
            if device not in cells:
                cells[device] = unit_cell(layout, device, shifts.get(device, (0, 0)))
            top.insert(db.CellInstArray(cells[device].cell_index(), db.Trans(db.Vector(c * PITCH[0], r * PITCH[1]))))
    if ring_options is not False:
        ring(layout, top, **(ring_options or {}))
    if extra:
        extra(layout, top, cells)
    layout.write(str(folder / f"{name}.gds"))
    lef(folder, top, name)


# Each met1 label of the top cell becomes a pin 0.1 um square under it, as the compiler pins its trunks
def lef(folder, top, name=NAME):
    spots = {}
    layout = top.layout()
    for shape in top.shapes(layout.layer(*checks.MET1_LABEL)).each():
        spots.setdefault(shape.text_string, []).append((shape.text_pos.x / 1000, shape.text_pos.y / 1000))
    text = ["VERSION 5.8 ;", f"MACRO {name}"]
    for net, places in spots.items():
        text += [f"    PIN {net}", "        PORT", "            LAYER met1 ;"]
        text += [f"                RECT {x - 0.05:.3f} {y - 0.05:.3f} {x + 0.05:.3f} {y + 0.05:.3f} ;" for x, y in places]
        text += ["        END", f"    END {net}"]
    text += [f"END {name}", "END LIBRARY"]
    (folder / f"{name}.lef").write_text("\n".join(text) + "\n")


def spice(folder, counts=None, name=NAME, bulk="vss", model=MODEL, lines=None, ports=()):
    counts = counts or {"A": 1, "B": 1, "C": 2, "dummy": 12}
    text = [f"* {name}: drawn by the test", f".subckt {name} g oa ob oc {' '.join(sorted([bulk, *ports]))}"]
    for device, count in counts.items():
        for u in range(count):
            drain = {"A": "oa", "B": "ob", "C": "oc"}.get(device, bulk)
            text.append(f"X{device}_{u} {drain} g {bulk} {bulk} {model} w=0.6 l=0.2 mult=1 m=1")
    text.extend(lines or [])
    text.append(".ends")
    (folder / f"{name}.spice").write_text("\n".join(text) + "\n")


def results(folder):
    return {check: (passed, detail) for _, check, passed, detail in checks.judge(folder, NAME)}


def failure(folder, check):
    passed, detail = results(folder)[check]
    assert not passed, detail
    return detail


@pytest.fixture
def folder(tmp_path):
    spice(tmp_path)
    return tmp_path


# -- Centroid --------------------------------------------------------------------------------------

def test_half_a_pitch_off_passes(folder):
    draw(folder)
    passed, detail = results(folder)["centroid"]
    assert passed, detail
    assert "A x -0.500 um (-0.5000 pitch), y -0.300 um (-0.5000 pitch)" in detail


def test_one_grid_step_past_half_a_pitch_in_x_fails(folder):
    draw(folder, shifts={"A": (-5, 0)})
    detail = failure(folder, "centroid")
    assert detail == "off centroid: A x -0.505 um (-0.5050 pitch), y -0.300 um (-0.5000 pitch)"


def test_one_grid_step_past_half_a_pitch_in_y_fails(folder):
    draw(folder, shifts={"B": (0, 5)})
    detail = failure(folder, "centroid")
    assert detail == "off centroid: B x +0.500 um (+0.5000 pitch), y +0.305 um (+0.5083 pitch)"


def test_a_step_towards_the_centre_passes(folder):
    draw(folder, shifts={"A": (5, 5)})
    assert results(folder)["centroid"][0]


@pytest.mark.parametrize("shifts, first", [({"A": (-5, 0), "B": (15, 0)}, "B"),
                                           ({"A": (-15, 0), "B": (5, 0)}, "A")])
def test_the_worst_device_is_named_first(folder, shifts, first):
    draw(folder, shifts=shifts)
    detail = failure(folder, "centroid")
    named = re.findall(r"(?:^off centroid: |; )([A-Z]) x", detail)
    assert named[0] == first and len(named) == 2


@pytest.mark.parametrize("shifts, worst", [({"A": (5, 5), "B": (-15, -15)}, "A"),
                                           ({"A": (15, 15), "B": (-5, -5)}, "B")])
def test_the_worst_device_is_reported_when_all_pass(folder, shifts, worst):
    draw(folder, shifts=shifts)
    passed, detail = results(folder)["centroid"]
    assert passed
    assert detail.startswith(f"worst {worst} x")


def test_an_uneven_pitch_fails(folder):
    def shifted(layout, top, cells):
        for instance in list(top.each_inst()):
            if instance.trans.disp.x == 3 * PITCH[0]:
                instance.transform(db.Trans(db.Vector(5, 0)))
    draw(folder, extra=shifted)
    detail = failure(folder, "centroid")
    assert "not on one pitch" in detail


# -- Dummy ends ------------------------------------------------------------------------------------

def test_every_end_a_dummy_passes(folder):
    draw(folder)
    assert results(folder)["ends"] == (True, "4 rows x 4 columns, every end a dummy")


def test_a_row_that_ends_in_an_active_unit_fails(folder):
    draw(folder, grid=["....", "AAC.", ".CB.", "...."])
    spice(folder, counts={"A": 2, "B": 1, "C": 2, "dummy": 11})
    detail = failure(folder, "ends")
    assert detail == "row 1 ends in A"


def test_a_column_that_ends_in_an_active_unit_fails(folder):
    draw(folder, grid=["....", ".AC.", ".CB.", "..B."])
    detail = failure(folder, "ends")
    assert detail == "column 2 ends in B"


def test_an_empty_slot_fails(folder):
    draw(folder, grid=["... ", ".AC.", ".CB.", "...."])
    detail = failure(folder, "ends")
    assert "empty slot" in detail


# -- Guard ring ------------------------------------------------------------------------------------

def test_a_closed_and_tied_ring_passes(folder):
    draw(folder)
    assert results(folder)["ring"] == (True, "closed ptap ring, one hole holding 16 units, tied to pin vss")


def test_a_one_grid_tap_gap_under_unbroken_li1_and_met1_fails(folder):
    draw(folder, ring_options={"gap": 5})
    assert failure(folder, "ring") == "no tap region with a hole: no closed ring"


UNTIED = "the ring reaches no pin vss: not strapped to its net's trunk"


def test_metal_over_the_tap_without_contacts_proves_nothing(folder):
    draw(folder, ring_options={"licon": False})
    assert failure(folder, "ring") == UNTIED


def test_a_ring_whose_metal_reaches_no_pin_of_its_net_fails(folder):
    def island(layout, top, cells):
        top.shapes(layout.layer(*checks.MET1)).insert(db.Box(-2000, 0, -1500, 500))
    draw(folder, ring_options={"label_spot": (-1750, 250)}, extra=island)
    assert failure(folder, "ring") == UNTIED


# The ring keeps a vss label of its own, but the pin lies on a trunk that no metal of the ring reaches
def test_a_label_on_the_ring_without_a_strap_to_the_pin_fails(folder):
    def trunk(layout, top, cells):
        top.shapes(layout.layer(*checks.MET1)).insert(db.Box(-2000, 0, -1500, 500))
    draw(folder, extra=trunk)
    (folder / f"{NAME}.lef").write_text((folder / f"{NAME}.lef").read_text().replace(
        "RECT -0.800 1.950 -0.700 2.050", "RECT -2.000 0.000 -1.500 0.500"))
    assert failure(folder, "ring") == UNTIED


def island(net):
    def edit(layout, top, cells):
        top.shapes(layout.layer(*checks.MET1)).insert(db.Box(-2000, 0, -1500, 500))
        top.shapes(layout.layer(*checks.MET1_LABEL)).insert(db.Text(net, db.Trans(db.Vector(-1750, 250))))
    return edit


def test_a_pin_of_another_net_on_the_ring_fails(folder):
    draw(folder, ring_options={"label": "vdd"}, extra=island("vss"))
    assert failure(folder, "ring") == "the ring reaches pins ['vdd'] of other nets"


def test_a_lef_without_the_ring_net_pin_fails(folder):
    draw(folder, ring_options={"label": "vdd"})
    assert failure(folder, "ring") == "the LEF names no pin vss, the ring's net"


# A met1 island left of the ring, joined to the ring's left side by met2 and two vias
def met2_strap(label=None):
    def edit(layout, top, cells):
        top.shapes(layout.layer(*checks.MET1)).insert(db.Box(-2400, 0, -2100, 500))
        if label:
            top.shapes(layout.layer(*checks.MET1_LABEL)).insert(db.Text(label, db.Trans(db.Vector(-2250, 250))))
        for x in (-2300, -850):
            top.shapes(layout.layer(*checks.VIA1)).insert(db.Box(x, 200, x + 150, 350))
        top.shapes(layout.layer(*checks.MET2)).insert(db.Box(-2350, 150, -650, 400))
    return edit


def test_a_met2_strap_to_another_net_fails(folder):
    draw(folder, extra=met2_strap("g"))
    assert failure(folder, "ring") == "the ring reaches pins ['g'] of other nets"


def test_a_met2_strap_to_the_pin_ties_the_ring(folder):
    draw(folder, extra=met2_strap())
    (folder / f"{NAME}.lef").write_text((folder / f"{NAME}.lef").read_text().replace(
        "RECT -0.800 1.950 -0.700 2.050", "RECT -2.400 0.000 -2.100 0.500"))
    assert results(folder)["ring"][0]


# -- Hole clearance --------------------------------------------------------------------------------

def test_a_hole_at_the_tiler_clearance_passes(folder):
    draw(folder, ring_options={"reach": 900})
    assert results(folder)["ring"][0]


def test_a_hole_5_nm_short_of_the_tiler_clearance_fails(folder):
    draw(folder, ring_options={"reach": 895})
    assert failure(folder, "ring") == "the ring's hole is 0.595 um from the units on the left: the tiler keeps 0.600 um"


def test_a_tooth_of_the_ring_into_the_hole_fails(folder):
    def tooth(layout, top, cells):
        top.shapes(layout.layer(*checks.TAP)).insert(db.Box(-650, 1000, -300, 1100))
        top.shapes(layout.layer(*checks.PSDM)).insert(db.Box(-650, 900, -200, 1200))
    draw(folder, extra=tooth)
    assert failure(folder, "ring") == "a part of the ring comes within 0.600 um of the units"


def test_a_unit_outside_the_hole_fails(folder):
    def outside(layout, top, cells):
        top.insert(db.CellInstArray(cells["dummy"].cell_index(), db.Trans(db.Vector(0, -2 * PITCH[1]))))
    draw(folder, extra=outside)
    detail = failure(folder, "ring")
    assert "not in the ring's hole" in detail


def test_a_ring_in_the_wrong_implant_fails(folder):
    draw(folder, ring_options={"implant": checks.NSDM})
    detail = failure(folder, "ring")
    assert detail == "the inner ring is a ntap ring: the body takes ptap"


def test_a_ring_under_neither_implant_fails(folder):
    draw(folder, ring_options={"implant": (1, 0)})
    detail = failure(folder, "ring")
    assert detail == "a tap ring is not wholly under one implant"


# -- n-tap ring of a pfet array --------------------------------------------------------------------

PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def well(layout, top, cells):
    top.shapes(layout.layer(*checks.NWELL)).insert(db.Box(-1200, -1200, 4 * PITCH[0] + 1200, 4 * PITCH[1] + 1200))


@pytest.fixture
def pfolder(tmp_path):
    spice(tmp_path, bulk="vdd", model=PFET)
    return tmp_path


def test_a_closed_ntap_ring_in_its_well_passes(pfolder):
    draw(pfolder, ring_options={"implant": checks.NSDM, "label": "vdd"}, extra=well)
    assert results(pfolder)["ring"] == (True, "closed ntap ring, one hole holding 16 units, tied to pin vdd")


def test_a_tap_gap_in_an_ntap_ring_fails(pfolder):
    draw(pfolder, ring_options={"implant": checks.NSDM, "label": "vdd", "gap": 5}, extra=well)
    assert failure(pfolder, "ring") == "no tap region with a hole: no closed ring"


def test_an_ntap_ring_outside_its_well_fails(pfolder):
    draw(pfolder, ring_options={"implant": checks.NSDM, "label": "vdd"})
    assert failure(pfolder, "ring") == "an ntap ring lies partly outside the n-well"


# M1 of the reference sits alone in an n-well on vref, its source and body
def test_an_ntap_ring_on_a_net_other_than_vdd_passes(tmp_path):
    spice(tmp_path, bulk="vref", model=PFET)
    draw(tmp_path, ring_options={"implant": checks.NSDM, "label": "vref"}, extra=well)
    assert results(tmp_path)["ring"] == (True, "closed ntap ring, one hole holding 16 units, tied to pin vref")


def test_an_ntap_ring_on_vdd_around_a_body_on_vref_fails(tmp_path):
    spice(tmp_path, bulk="vref", model=PFET)
    def elsewhere(layout, top, cells):
        well(layout, top, cells)
        island("vref")(layout, top, cells)
    draw(tmp_path, ring_options={"implant": checks.NSDM, "label": "vdd"}, extra=elsewhere)
    assert failure(tmp_path, "ring") == "the ring reaches pins ['vdd'] of other nets"


def test_a_ptap_ring_around_pfets_fails(pfolder):
    draw(pfolder, ring_options={"label": "vdd"}, extra=well)
    assert failure(pfolder, "ring") == "the inner ring is a ptap ring: the body takes ntap"


# -- Double guard ----------------------------------------------------------------------------------

@pytest.fixture
def dfolder(tmp_path):
    spice(tmp_path, ports=("vdd",))
    return tmp_path


def double(**options):
    return lambda layout, top, cells: outer_ring(layout, top, **options)


def test_a_ptap_ring_inside_an_ntap_ring_passes(dfolder):
    draw(dfolder, extra=double())
    assert results(dfolder)["ring"] == (
        True, "closed ptap ring, one hole holding 16 units, tied to pin vss; closed ntap ring around it in an n-well, "
              "tied to pin vdd")


def test_a_tap_gap_in_the_outer_ring_fails(dfolder):
    draw(dfolder, extra=double(gap=5))
    assert failure(dfolder, "ring") == "1 closed tap rings: expected 2, as port vdd reaches no unit"


def test_a_tap_gap_in_the_inner_ring_fails(dfolder):
    draw(dfolder, ring_options={"gap": 5}, extra=double())
    assert failure(dfolder, "ring") == "1 closed tap rings: expected 2, as port vdd reaches no unit"


def test_an_outer_ring_where_every_port_reaches_a_unit_fails(folder):
    draw(folder, extra=double())
    assert failure(folder, "ring") == "2 closed tap rings: expected 1, as every port reaches a unit"


def test_two_ports_that_reach_no_unit_fail(tmp_path):
    spice(tmp_path, ports=("vdd", "vcc"))
    draw(tmp_path, extra=double())
    assert failure(tmp_path, "ring") == "ports ['vcc', 'vdd'] reach no unit: at most one, the outer ring's net"


def test_an_outer_ring_tied_to_the_inner_ring_net_fails(dfolder):
    draw(dfolder, extra=double(label="vss"))
    assert failure(dfolder, "ring") == "the outer ring is tied to vss, the inner ring's net"


def test_an_outer_ring_tied_to_another_net_fails(dfolder):
    draw(dfolder, extra=double(label="vcc"))
    assert failure(dfolder, "ring") == "the outer ring is tied to vcc, not to vdd, the port that no unit reaches"


def test_an_outer_ptap_ring_fails(dfolder):
    draw(dfolder, extra=double(implant=checks.PSDM, well=False))
    assert failure(dfolder, "ring") == "rings ptap inside ptap: a double guard is a ptap ring inside an ntap ring"


def test_an_outer_ring_without_its_well_fails(dfolder):
    draw(dfolder, extra=double(well=False))
    assert failure(dfolder, "ring") == "an ntap ring lies partly outside the n-well"


def test_three_rings_fail(dfolder):
    def two_more(layout, top, cells):
        outer_ring(layout, top)
        top.shapes(layout.layer(*checks.TAP)).insert(db.Region(db.Box(-3000, -3000, 8000, 6000)) - db.Region(db.Box(-2800, -2800, 7800, 5800)))
    draw(dfolder, extra=two_more)
    assert failure(dfolder, "ring") == "3 closed tap rings: expected 2, as port vdd reaches no unit"


# -- Unit counts -----------------------------------------------------------------------------------

def test_equal_counts_pass(folder):
    draw(folder)
    assert results(folder)["counts"] == (True, "gates equal subcircuit lines: A 1, B 1, C 2, dummy 12")


def test_one_unit_too_many_in_the_gds_fails(folder):
    draw(folder, grid=["....", ".AC.", ".CB.", "...."])
    spice(folder, counts={"A": 1, "B": 1, "C": 1, "dummy": 12})
    detail = failure(folder, "counts")
    assert detail == "C 2 in GDS, 1 in SPICE"


def test_one_line_too_many_in_the_subcircuit_fails(folder):
    draw(folder)
    spice(folder, counts={"A": 1, "B": 2, "C": 2, "dummy": 12})
    detail = failure(folder, "counts")
    assert detail == "B 1 in GDS, 2 in SPICE"


def test_m_counts_as_units(folder):
    draw(folder)
    spice(folder, counts={"A": 1, "B": 1, "C": 1, "dummy": 12})
    text = (folder / f"{NAME}.spice").read_text().replace("XC_0 oc g vss vss " + MODEL + " w=0.6 l=0.2 mult=1 m=1",
                                                          "XC_0 oc g vss vss " + MODEL + " w=0.6 l=0.2 mult=1 m=2")
    (folder / f"{NAME}.spice").write_text(text)
    assert results(folder)["counts"][0]


# -- Missing and garbled inputs --------------------------------------------------------------------

def all_fail(folder, words):
    found = results(folder)
    assert set(found) == set(checks.CHECKS)
    for passed, detail in found.values():
        assert not passed and words in detail


def test_a_missing_gds_fails(folder):
    all_fail(folder, "unreadable GDS")


def test_a_garbled_gds_fails(folder):
    (folder / f"{NAME}.gds").write_bytes(b"\x00\x06\x00\x02garbage" * 8)
    all_fail(folder, "unreadable GDS")


def test_a_missing_spice_fails(folder):
    draw(folder)
    (folder / f"{NAME}.spice").unlink()
    all_fail(folder, "unreadable SPICE")


def test_an_unparsed_spice_line_fails(folder):
    draw(folder)
    spice(folder, lines=["R1 a b 1k"])
    all_fail(folder, "unparsed line")


def test_a_subcircuit_without_its_end_fails(folder):
    draw(folder)
    path = folder / f"{NAME}.spice"
    path.write_text(path.read_text().replace(".ends\n", ""))
    all_fail(folder, "no complete .subckt")


def test_a_missing_lef_fails_the_ring_check(folder):
    draw(folder)
    (folder / f"{NAME}.lef").unlink()
    assert "unreadable LEF" in failure(folder, "ring")


@pytest.mark.parametrize("old, new, said", [
    ("LAYER met1 ;", "LAYER met1 ;\n            SPACING 0.1 ;", "unparsed line in pin vss"),
    ("RECT -0.800 1.950 -0.700 2.050 ;", "RECT -0.800 1.950 -0.700 ;", "unparsed line in pin vss"),
    ("RECT -0.800 1.950 -0.700 2.050 ;", "RECT -0.800 1.950 -0.700 x ;", "unparsed RECT"),
    ("RECT -0.800 1.950 -0.700 2.050 ;", "RECT -0.700 1.950 -0.800 2.050 ;", "empty RECT of pin vss"),
    ("LAYER met1 ;", "LAYER li1 ;", "pin vss on layer li1"),
    ("    END vss\n", "", "unparsed line in pin vss: END tarr"),
    ("    END vss\nEND tarr\nEND LIBRARY\n", "", "pin vss has no END"),
    ("MACRO tarr", "MACRO other", "macro other, expected tarr"),
    ("                RECT -0.800 1.950 -0.700 2.050 ;\n", "", "pin vss has no RECT"),
    ("    END vss\n", "    END vss\n    PIN vss\n        PORT\n        END\n    END vss\n", "pin vss named twice"),
], ids=["spacing", "short_rect", "word_in_rect", "empty_rect", "li1", "macro_end_in_pin", "cut_short", "macro",
                             "no_rect", "twice"])
def test_a_garbled_lef_fails_the_ring_check(folder, old, new, said):
    draw(folder)
    path = folder / f"{NAME}.lef"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    assert said in failure(folder, "ring")
    assert all(passed for check, (passed, _) in results(folder).items() if check != "ring")


def test_a_lef_without_pins_fails_the_ring_check(folder):
    draw(folder)
    (folder / f"{NAME}.lef").write_text(f"VERSION 5.8 ;\nMACRO {NAME}\nEND {NAME}\n")
    assert failure(folder, "ring").endswith("macro tarr names no pins")


def test_an_empty_array_fails(folder):
    draw(folder, grid=[])
    all_fail(folder, "places no units")


def test_an_array_of_dummies_only_fails(folder):
    draw(folder, grid=["....", "....", "....", "...."])
    all_fail(folder, "places dummies only")


def test_an_unknown_cell_name_fails(folder):
    def stranger(layout, top, cells):
        cell = layout.create_cell("other")
        cell.shapes(layout.layer(*checks.POLY)).insert(db.Box(0, 0, 10, 10))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    draw(folder, extra=stranger)
    all_fail(folder, "unknown cell other")


def test_a_wrong_top_cell_fails(folder):
    draw(folder, name="other")
    (folder / "other.gds").rename(folder / f"{NAME}.gds")
    all_fail(folder, "expected only tarr")


def test_an_arrayed_instance_fails(folder):
    def arrayed(layout, top, cells):
        top.insert(db.CellInstArray(cells["dummy"].cell_index(), db.Trans(db.Vector(0, 10 * PITCH[1])),
                                    db.Vector(PITCH[0], 0), db.Vector(0, PITCH[1]), 2, 1))
    draw(folder, extra=arrayed)
    all_fail(folder, "arrayed")


# -- Command line ----------------------------------------------------------------------------------

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "checks.layout", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_a_good_folder_exits_0(folder):
    draw(folder)
    done = run(folder)
    assert done.returncode == 0, done.stdout
    assert done.stdout.splitlines()[-1] == "check-layout: PASS, 1 array"


def test_a_failing_check_exits_1(folder):
    draw(folder, shifts={"A": (-5, 0)})
    done = run(folder)
    assert done.returncode == 1
    assert "off centroid: A x -0.505 um" in done.stdout
    assert done.stdout.splitlines()[-1] == "check-layout: FAIL, 1 of 4 checks"


def test_a_missing_folder_exits_1(tmp_path):
    done = run(tmp_path / "none")
    assert done.returncode == 1 and "FAIL, no folder" in done.stdout


def test_an_empty_folder_exits_1(tmp_path):
    done = run(tmp_path)
    assert done.returncode == 1 and "FAIL, no arrays" in done.stdout


# -- Hand calculation on nmirror1234 ---------------------------------------------------------------

# Worked from the report's slot grid, top row first, 4 columns and 7 rows, pitch 20.880 x 6.300 um.
# Centre at column 1.5, row 3. MA sits in column 1: (1 - 1.5) x 20.880 = -10.440 um. MC sits in
# columns 2, 2, 1: (5/3 - 1.5) x 20.880 = +3.480 um. MB and MD pair off about the centre. Every
# device's rows average 3, so every y offset is 0.
HAND = {"MA": (-10.440, 0.0), "MB": (0.0, 0.0), "MC": (3.480, 0.0), "MD": (0.0, 0.0)}
HAND_GRID = ["....", ".DC.", ".BD.", ".AC.", ".DB.", ".CD.", "...."]
BUILT = ROOT / "build" / "arrays"


def test_the_centroid_of_nmirror1234_matches_the_hand_calculation():
    report = (BUILT / "nmirror1234.report.md").read_text()
    grid = re.search(r"```\n(.*?)```", report, re.S).group(1).split()
    assert grid == HAND_GRID
    assert "The slot pitch is 20.880 um in x and 6.300 um in y." in report

    array = checks.Array("nmirror1234", BUILT / "nmirror1234.gds")
    found = checks.centroid_offsets(array)
    assert set(found) == set(HAND)
    for device, (x, y) in HAND.items():
        dx, dy = (float(array.um(v)) for v in found[device])
        assert abs(dx - x) < 0.0005 and abs(dy - y) < 0.0005, (device, dx, dy)


def test_the_report_table_matches_the_hand_calculation():
    report = (BUILT / "nmirror1234.report.md").read_text()
    rows = re.findall(r"^\| (M\w+) \| \w \| \d+ \| (\S+) \| (\S+) \| (\S+) \| (\S+) \|$", report, re.M)
    assert {device for device, *_ in rows} == set(HAND)
    for device, x, y, x_pitch, y_pitch in rows:
        assert abs(float(x) - HAND[device][0]) < 0.0005 and abs(float(y) - HAND[device][1]) < 0.0005
        assert abs(float(x_pitch) * 20.880 - HAND[device][0]) < 0.005
        assert abs(float(y_pitch) * 6.300 - HAND[device][1]) < 0.005


# The outline's second source is klayout's box of the top cell: 89.385 x 46.720 um
def test_the_report_outline_and_area_match_the_gds():
    report = (BUILT / "nmirror1234.report.md").read_text()
    array = checks.Array("nmirror1234", BUILT / "nmirror1234.gds")
    box = array.top.bbox()
    width, height = float(array.um(box.width())), float(array.um(box.height()))
    assert (box.left, box.bottom) == (0, 0)
    assert f"| outline | {width:.3f} um x {height:.3f} um |" in report
    assert f"| area | {width * height:.1f} um² |" in report
    assert "| area | 4176.1 um² |" in report


# The second source is the n-well drawn in the GDS, 0.3 um inside the outline on every side
def test_the_report_well_clearance_matches_the_gds():
    report = (BUILT / "vref_top.report.md").read_text()
    array = checks.Array("vref_top", BUILT / "vref_top.gds")
    box = array.top.bbox()
    well = db.Region(array.top.begin_shapes_rec(array.layout.layer(*checks.NWELL))).bbox()
    sides = {well.left - box.left, box.right - well.right, well.bottom - box.bottom, box.top - well.top}
    assert len(sides) == 1
    assert f"| n-well to outline | {float(array.um(sides.pop())):.3f} um on every side |" in report


# 1 + 2 + 3 + 4 = 10 units in 7 x 4 = 28 slots leaves 18 dummies
def test_the_report_counts_match_the_gds():
    report = (BUILT / "nmirror1234.report.md").read_text()
    assert "| units | 10 of 2.5 um / 20 um, 1 gate(s) each |" in report
    assert "| dummies | 18 |" in report
    array = checks.Array("nmirror1234", BUILT / "nmirror1234.gds")
    devices = [unit.device for unit in array.units]
    assert len(devices) - devices.count("dummy") == 10 and devices.count("dummy") == 18


# -- Edits of the built nmirror1234 ----------------------------------------------------------------

def gap_in_ring(index):
    def edit(layout, top):
        tap = layout.layer(*checks.TAP)
        rings = sorted((p for p in db.Region(top.shapes(tap)).merged().each() if p.holes()), key=lambda p: p.area())
        ring = rings[index]
        hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
        left = db.Box(ring.bbox().left, hole.center().y, hole.left, hole.center().y + 5)
        kept = db.Region(top.shapes(tap)) - db.Region(left)
        top.shapes(tap).clear()
        top.shapes(tap).insert(kept)
    return edit


def no_top_licon(layout, top):
    top.shapes(layout.layer(*checks.LICON)).clear()


def no_vss_label(layout, top):
    shapes = top.shapes(layout.layer(*checks.MET1_LABEL))
    kept = [s.text for s in shapes.each() if s.text_string != "vss"]
    shapes.clear()
    for text in kept:
        shapes.insert(text)


def one_md_fewer(layout, top):
    next(i for i in top.each_inst() if i.cell.name == "nmirror1234__MD").delete()


def body_ring(layout, top):
    tap = layout.layer(*checks.TAP)
    rings = sorted((p for p in db.Region(top.shapes(tap)).merged().each() if p.holes()), key=lambda p: p.area())
    return db.Polygon(list(rings[0].each_point_hole(0))).bbox(), rings[0].bbox()


# The met1 strap from the ring's left side to the vss trunk: it crosses the hole's left edge inside its height
def no_strap(layout, top):
    hole, _ = body_ring(layout, top)
    shapes = top.shapes(layout.layer(*checks.MET1))
    straps = [s for s in shapes.each() if s.bbox().left < hole.left < s.bbox().right
              and hole.bottom < s.bbox().bottom and s.bbox().top < hole.top]
    assert len(straps) == 1
    shapes.erase(straps[0])


# Tap, contacts, metal and implant of the ring's right side moved left; the top and bottom sides keep it closed
def right_side_in(distance):
    def edit(layout, top):
        hole, ring = body_ring(layout, top)
        moved = 0
        for pair in (checks.TAP, checks.LICON, checks.LI1, checks.MCON, checks.MET1, checks.PSDM):
            shapes = top.shapes(layout.layer(*pair))
            for shape in list(shapes.each()):
                box = shape.bbox()
                if box.left >= hole.right - 200 and box.right <= ring.right + 200 and hole.bottom <= box.bottom:
                    shapes.transform(shape, db.Trans(db.Vector(-distance, 0)))
                    moved += 1
        assert moved > 4
    return edit


# A met2 strap from the ring over the trunks to g's trunk, with a via at each end
def strap_to_g(layout, top):
    _, ring = body_ring(layout, top)
    pin = checks.read_pins(BUILT / "nmirror1234.lef", "nmirror1234", layout.dbu)["g"][0][1]
    y = pin.top - 1000
    via = lambda x: db.Box(x, y, x + 150, y + 150)
    top.shapes(layout.layer(*checks.VIA1)).insert(via(ring.left + 130))
    top.shapes(layout.layer(*checks.VIA1)).insert(via(pin.left + 70))
    top.shapes(layout.layer(*checks.MET2)).insert(db.Box(ring.left + 75, y - 55, pin.right, y + 205))


@pytest.mark.parametrize("edit, failing", [
    (gap_in_ring(0),        {"ring": "no closed ring"}),
    (no_top_licon,          {"ring": "the ring reaches no pin vss"}),
    (no_vss_label,          {}),
    (no_strap,              {"ring": "the ring reaches no pin vss: not strapped to its net's trunk"}),
    (right_side_in(500),    {"ring": "the ring's hole is 0.100 um from the units on the right"}),
    (right_side_in(5),      {"ring": "the ring's hole is 0.595 um from the units on the right"}),
    (strap_to_g,            {"ring": "the ring reaches pins ['g'] of other nets"}),
    (one_md_fewer,          {"centroid": "off centroid: MD", "ends": "empty slot", "counts": "MD 3 in GDS, 4 in SPICE"}),
], ids=["gap", "no_licon", "no_vss_label", "no_strap", "right_side_in_500nm", "right_side_in_5nm", "strap_to_g",
        "one_md_fewer"])
def test_an_edit_of_the_built_array_fails_its_check(tmp_path, edit, failing):
    shutil.copy(BUILT / "nmirror1234.spice", tmp_path)
    shutil.copy(BUILT / "nmirror1234.lef", tmp_path)
    drawn = db.Layout()
    drawn.read(str(BUILT / "nmirror1234.gds"))
    edit(drawn, drawn.top_cell())
    drawn.write(str(tmp_path / "nmirror1234.gds"))
    for _, check, passed, detail in checks.judge(tmp_path, "nmirror1234"):
        if check in failing:
            assert not passed and failing[check] in detail, (check, detail)
        else:
            assert passed, (check, detail)


def test_the_built_array_copied_whole_passes(tmp_path):
    for suffix in ("gds", "spice", "lef"):
        shutil.copy(BUILT / f"nmirror1234.{suffix}", tmp_path)
    for _, check, passed, detail in checks.judge(tmp_path, "nmirror1234"):
        assert passed, (check, detail)


# -- The other built arrays ------------------------------------------------------------------------

NEW_ARRAYS = ["pmirror1234", "native_quad", "nstack12", "native_pair_double",
              *sorted(path.stem for path in (ROOT / "arrays").glob("vref_*.toml"))]


@pytest.mark.parametrize("name", NEW_ARRAYS)
def test_every_built_array_passes_every_check(name):
    for _, check, passed, detail in checks.judge(BUILT, name):
        assert passed, (name, check, detail)


# The LEF's SIZE must hold all that the array draws, its n-well included
@pytest.mark.parametrize("name", ["nmirror1234", *NEW_ARRAYS])
def test_the_lef_size_holds_everything_drawn(name):
    size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", (BUILT / f"{name}.lef").read_text(), re.M)
    array = checks.Array(name, BUILT / f"{name}.gds")
    box = array.top.dbbox()
    assert (box.left, box.bottom) == (0, 0)
    assert (round(box.right, 3), round(box.top, 3)) == (float(size.group(1)), float(size.group(2)))


def edited(tmp_path, name, edit):
    shutil.copy(BUILT / f"{name}.spice", tmp_path)
    shutil.copy(BUILT / f"{name}.lef", tmp_path)
    drawn = db.Layout()
    drawn.read(str(BUILT / f"{name}.gds"))
    edit(drawn, drawn.top_cell())
    drawn.write(str(tmp_path / f"{name}.gds"))
    return {check: (passed, detail) for _, check, passed, detail in checks.judge(tmp_path, name)}


def no_nwell(layout, top):
    top.shapes(layout.layer(*checks.NWELL)).clear()


def relabel(old, new):
    def edit(layout, top):
        shapes = top.shapes(layout.layer(*checks.MET1_LABEL))
        texts = [s.text for s in shapes.each()]
        shapes.clear()
        for text in texts:
            if text.string == old:
                text.string = new
            shapes.insert(text)
    return edit


@pytest.mark.parametrize("name, edit, said", [
    ("pmirror1234",        gap_in_ring(0),        "no closed ring"),
    ("pmirror1234",        no_nwell,              "an ntap ring lies partly outside the n-well"),
    ("native_pair_double", gap_in_ring(0),        "1 closed tap rings: expected 2, as port vdd reaches no unit"),
    ("native_pair_double", gap_in_ring(1),        "1 closed tap rings: expected 2, as port vdd reaches no unit"),
    ("native_pair_double", no_nwell,              "an ntap ring lies partly outside the n-well"),
    ("native_pair_double", relabel("vdd", "vss"), "the outer ring reaches labels ['vss'] of other nets"),
    ("vref_top",           relabel("vref", "vdd"), "the ring reaches labels ['vdd'] of other nets"),
    ("vref_top",           no_nwell,              "an ntap ring lies partly outside the n-well"),
])
def test_an_edit_of_a_built_ring_fails_the_ring_check(tmp_path, name, edit, said):
    passed, detail = edited(tmp_path, name, edit)["ring"]
    assert not passed and said in detail, detail


# -- Folded stacks ---------------------------------------------------------------------------------

# st2 at L = 20 um stacked four deep, unfolded and in two and four strips, as spotmatch draws it
@pytest.mark.parametrize("fold", [1, 2, 4])
def test_a_folded_array_from_spotmatch_passes_every_check(tmp_path, fold):
    binary = ROOT / "target" / "release" / "spotmatch"
    assert binary.is_file(), f"{binary}: not built"
    text = (ROOT / "tests" / "cases" / "specs" / "st2.toml").read_text()
    text = text.replace("l = 10.0", "l = 20.0").replace("stack = 2\n", f"stack = 4\nfold = {fold}\n", 1)
    (tmp_path / "st4.toml").write_text(text)
    run = subprocess.run([str(binary), "build", "st4.toml", "-o", "out"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    found = {check: (passed, detail) for _, check, passed, detail in checks.judge(tmp_path / "out", "st2")}
    assert set(found) == {"centroid", "ends", "ring", "counts"}
    for check, (passed, detail) in found.items():
        assert passed, f"{check}: {detail}"
    assert "MA 4, MB 8, dummy" in found["counts"][1]

# --------------------------------------------------------------------------------------------------
# test_floorplan.py: stand-in arrays placed about the routing channel
# --------------------------------------------------------------------------------------------------

import shutil
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from layout import floorplan  # noqa: E402
from layout.floorplan import Array, FloorplanError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "floorplan"

# rows of the stand-ins as committed
WELL_ROW  = "0.300 um on every side"
LEFT_ROW  = 'left     = ["alpha", "beta"]'
GAMMA_ROW = '    { schematic = "MG", array = "gamma" },\n'


@pytest.fixture
def folder(tmp_path):
    shutil.copytree(CASES, tmp_path / "arrays")
    return tmp_path / "arrays"


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


def plan(folder):
    return floorplan.plan_from(folder / "map.toml", folder)


def placed(result):
    return {item.array.name: (item.x, item.y, item.mirrored) for item in result.placed}


def between(result, lower, upper):
    found = {item.array.name: item for item in result.placed}
    return found[upper].y - found[lower].y - found[lower].array.height


def well(folder, name, distance):
    row = "no n-well" if distance is None else f"{distance:.3f} um on every side"
    edit(folder / f"{name}.report.md", WELL_ROW, row)


# a LEF's met2 stub on the left edge about its centre, nm
def stub(centre, length, height=260):
    return f"RECT 0.000 {(centre - height // 2) / 1000:.3f} {length} {(centre + height // 2) / 1000:.3f} ;"


def stubs(result):
    return {(item.net, item.array, item.column, item.y, item.height, item.x0, item.x1, item.track)
            for item in result.stubs}


# -- Reading ---------------------------------------------------------------------------------------

def test_a_stand_in_with_a_well_reads_as_written():
    assert floorplan.read_array(CASES, "alpha") == Array("alpha", 10000, 4000, 300,
                                                         {"vdd": (1500, 260), "vref": (2500, 260)})


# gamma's second vss rectangle starts 4 um in, so it is no stub
def test_a_stand_in_without_a_well_reads_its_left_edge_stubs_alone():
    assert floorplan.read_array(CASES, "gamma") == Array("gamma", 12000, 6000, None,
                                                         {"vss": (1000, 260), "vref": (4000, 260)})


# -- Gaps ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("alpha, beta, gap", [
    # 2.0 - 0.3 - 0.3 = 1.4 um
    (0.300, 0.300, 1400),
    # 2.0 - 0.3 - 0.5 = 1.2 um
    (0.300, 0.500, 1200),
    # 2.0 - 0.302 - 0.3 = 1.398 um, up to the 5 nm grid: 1.4 um
    (0.302, 0.300, 1400),
    # 2.0 - 0.6 - 0.695 = 0.705 um, one grid step above 0.7 um
    (0.600, 0.695, 705),
    # 0.65 + 0.65 = 1.3 um, so 2.0 - 1.3 = 0.7 um exactly
    (0.650, 0.650, 700),
    # 0.655 + 0.65 = 1.305 um, past 1.3 um: 0.695 um stays 0.7 um
    (0.655, 0.650, 700),
    # 0.8 + 0.6 = 1.4 um, past 1.3 um: 0.6 um stays 0.7 um
    (0.800, 0.600, 700),
])
def test_the_gap_between_two_wells_follows_their_distances_to_the_outlines(folder, alpha, beta, gap):
    well(folder, "alpha", alpha)
    well(folder, "beta", beta)
    result = plan(folder)
    assert between(result, "alpha", "beta") == gap
    assert placed(result)["beta"] == (2000, 4000 + gap, True)


def test_two_arrays_without_wells_keep_0_7_um(folder):
    well(folder, "alpha", None)
    well(folder, "beta", None)
    assert between(plan(folder), "alpha", "beta") == 700


@pytest.mark.parametrize("without", ["alpha", "beta"])
def test_a_well_against_no_well_keeps_0_7_um(folder, without):
    well(folder, without, None)
    assert between(plan(folder), "alpha", "beta") == 700


# 2.0 - 0.3 - 0.5 = 1.2 um either way; alpha is 4 um tall and beta 3 um
@pytest.mark.parametrize("lower, upper", [("alpha", "beta"), ("beta", "alpha")])
def test_the_two_orders_give_one_gap_and_swap_the_placements(folder, lower, upper):
    well(folder, "beta", 0.5)
    edit(folder / "map.toml", LEFT_ROW, f'left     = ["{lower}", "{upper}"]')
    result = plan(folder)
    heights = {"alpha": 4000, "beta": 3000}
    assert between(result, lower, upper) == 1200
    assert placed(result)[lower][1] == 0
    assert placed(result)[upper][1] == heights[lower] + 1200
    assert result.size[1] == 4000 + 1200 + 3000


# -- Refusals --------------------------------------------------------------------------------------

@pytest.mark.parametrize("name, old, new, said", [
    ("beta.report.md",  None,                     None,                     "array beta: no placement report"),
    ("gamma.lef",       None,                     None,                     "array gamma: no LEF"),
    ("alpha.report.md", "10.000 um x 4.000 um",   "10.005 um x 4.000 um",   "array alpha: LEF size"),
    ("alpha.report.md", "10.000 um x 4.000 um",   "10.000 um x 4.005 um",   "array alpha: LEF size"),
    ("beta.report.md",  WELL_ROW,                 "0.3 um",                 "array beta: .*n-well row '0.3 um'"),
    ("beta.report.md",  WELL_ROW,                 "0.300 um on two sides",  "array beta: .*n-well row"),
    ("beta.report.md",  f"| n-well to outline | {WELL_ROW} |\n",
     "",                                                                    "array beta: .*no n-well row"),
    ("gamma.lef",       "SIZE 12.000 BY 6.000 ;", "SIZE 12.000 6.000 ;",    "array gamma: .*has no SIZE"),
    ("beta.lef",        stub(2000, "2.100"),      stub(2000, "2.100").replace("0.000", "0.100"),
     "array beta: pin vss has 0 met2 stubs"),
    ("alpha.lef",       stub(2500, "2.100"),      stub(2500, "2.100") + "\n" + stub(3500, "2.100"),
     "array alpha: pin vref has 2 met2 stubs"),
    ("map.toml",        GAMMA_ROW,                GAMMA_ROW + '    { schematic = "MD", array = "delta" },\n',
     "array delta of the device rows has no place"),
    ("map.toml",        GAMMA_ROW,                "",                       "array gamma of the floorplan maps no device"),
])
def test_a_missing_or_garbled_input_fails_by_name(folder, name, old, new, said):
    if old is None:
        (folder / name).unlink()
    else:
        edit(folder / name, old, new)
    with pytest.raises(FloorplanError, match=said):
        plan(folder)


# read_floorplan refuses both by name, and read_map hands its refusal on as the floorplanner's own
@pytest.mark.parametrize("old, new", [
    ('right    = ["gamma"]', 'right    = ["gamma", "alpha"]'),
    (LEFT_ROW,               'left     = ["alpha", "beta", "alpha"]'),
])
def test_an_array_the_map_names_twice_fails_by_name(folder, old, new):
    edit(folder / "map.toml", old, new)
    with pytest.raises(FloorplanError, match="array alpha"):
        plan(folder)


# -- Channel ---------------------------------------------------------------------------------------

# The first track's centre is 0.3 + 0.33 / 2 = 0.465 um into the channel and each next 0.33 + 0.3 = 0.63 um
# on, so the channel is 1.89 + 0.3 = 2.19 um wide; alpha, the widest of the left column, puts its left
# edge at 10 um
def test_tracks_stand_from_the_channels_left_edge(folder):
    result = plan(folder)
    assert result.channel == (10000, 12190)
    assert {net: x for net, (x, _, _) in result.tracks.items()} == {"vdd": 10465, "vss": 11095, "vref": 11725}
    assert placed(result) == {"alpha": (0, 0, True), "beta": (2000, 5400, True), "gamma": (12190, 0, False)}
    assert result.size == (12190 + 12000, 5400 + 3000) and result.shift == 0


# vss wide keeps 0.93 um on each side: 0.63 + 0.93 + 0.165 = 1.725 um, vref 1.89 + 0.93 + 0.165 = 2.985 um,
# and the channel 3.15 + 0.3 = 3.45 um
def test_a_wide_track_keeps_two_spaces_each_side(folder):
    edit(folder / "map.toml", "wide     = []", 'wide     = ["vss"]')
    result = plan(folder)
    assert result.channel == (10000, 13450)
    assert {net: x for net, (x, _, _) in result.tracks.items()} == {"vdd": 10465, "vss": 11725, "vref": 12985}


# The via2 pad is 0.2 + 2 x 0.085 um (via2.5) by 0.2 + 2 x 0.04 um (via2.4)
def test_the_via_pad_is_0_37_by_0_28_um():
    assert (2 * floorplan.PAD_X_NM, 2 * floorplan.PAD_Y_NM) == (370, 280)


# Left stubs run from the channel's edge at 10 um to their track + 0.185 um, right stubs from their track
# - 0.185 um to the channel's edge at 12.19 um; beta stands 4 + 1.4 um up
def test_stubs_run_from_the_outline_to_the_far_side_of_their_via_pad(folder):
    assert stubs(plan(folder)) == {
        ("vdd",  "alpha", "left",  1500, 260, 10000, 10650, 10465),
        ("vref", "alpha", "left",  2500, 260, 10000, 11910, 11725),
        ("vdd",  "beta",  "left",  6400, 260, 10000, 10650, 10465),
        ("vss",  "beta",  "left",  7400, 260, 10000, 11280, 11095),
        ("vss",  "gamma", "right", 1000, 260, 10910, 12190, 11095),
        ("vref", "gamma", "right", 4000, 260, 11540, 12190, 11725),
    }


# Each end is 0.1 um of via and 0.065 um of met3 (m3.4) past the via's centre: vdd 1.5 to 6.4 um, vss 1.0
# to 7.4 um, vref 2.5 to 4.0 um
def test_a_track_runs_from_its_lowest_via_to_its_highest(folder):
    assert plan(folder).tracks == {"vdd": (10465, 1335, 6565), "vss": (11095, 835, 7565),
                                   "vref": (11725, 2335, 4165)}


# Both vref vias at 2.5 um give 0.33 um of track; m3.6 wants 0.24 um² / 0.33 um = 0.727 um, 0.73 um on the
# grid, centred: 2.5 -/+ 0.365 um
def test_two_pins_at_one_height_get_the_least_track(folder):
    edit(folder / "gamma.lef", stub(4000, "2.100"), stub(2500, "2.100"))
    x, y0, y1 = plan(folder).tracks["vref"]
    assert (x, y0, y1) == (11725, 2135, 2865)
    assert (y1 - y0) * floorplan.TRACK_WIDTH_NM >= floorplan.MET3_AREA_NM2


# Vias 0.4 um apart give 0.4 + 0.33 = 0.73 um, the least length, so nothing is added
def test_a_track_of_the_least_length_is_left_as_it_is(folder):
    edit(folder / "gamma.lef", stub(4000, "2.100"), stub(2900, "2.100"))
    assert plan(folder).tracks["vref"] == (11725, 2335, 3065)


# Vias 0.395 um apart give 2.335 to 3.06 um, 0.725 um, so the track is widened about its middle, 2.6975 um;
# centred to the nm it would end 2 nm off the grid, so it runs 2.33 to 3.06 um
def test_a_stretched_track_stays_on_the_grid(folder):
    edit(folder / "gamma.lef", stub(4000, "2.100"), stub(2895, "2.100"))
    _, y0, y1 = plan(folder).tracks["vref"]
    assert (y0, y1) == (2330, 3060)
    assert y0 % floorplan.GRID_NM == 0 and y1 % floorplan.GRID_NM == 0


# -- The right column's climb ----------------------------------------------------------------------

# gamma's vss stub starts at 10.91 um, under alpha's vref stub, which ends at 11.91 um; two pad halves and
# m2.2 want 0.14 + 0.14 + 0.14 = 0.42 um between their centres at 2.5 um and gamma's, moved here, or half a
# taller stub in place of its pad half
@pytest.mark.parametrize("centre, height, climb", [
    # 0.1 um above: 0.42 - 0.1 = 0.32 um
    (2600, 260, 320),
    # 0.1 um below: 0.1 + 0.42 = 0.52 um
    (2400, 260, 520),
    # 1 um tall, 0.22 um below: 0.22 + 0.14 + 0.14 + 0.5 = 1.0 um, the planner's 200th and last step
    (2280, 1000, 1000),
])
def test_the_right_column_climbs_the_least_step_that_parts_two_stubs(folder, centre, height, climb):
    edit(folder / "gamma.lef", stub(1000, "1.500"), stub(centre, "1.500", height))
    result = plan(folder)
    assert result.shift == climb
    assert placed(result)["gamma"] == (12190, climb, False)
    assert ("vss", "gamma", "right", centre + climb, height, 10910, 12190, 11095) in stubs(result)
    left = next(item for item in result.stubs if (item.net, item.array) == ("vref", "alpha"))
    right = next(item for item in result.stubs if (item.net, item.array) == ("vss", "gamma"))
    assert not floorplan.meets(left, right)
    assert floorplan.meets(left, replace(right, y=right.y - floorplan.GRID_NM))


# 1 um tall, 0.225 um below wants 1.005 um, one step past the planner's 1.0 um
def test_stubs_no_climb_can_part_fail_naming_both(folder):
    edit(folder / "gamma.lef", stub(1000, "1.500"), stub(2275, "1.500", 1000))
    with pytest.raises(FloorplanError, match="stub vref of alpha meets stub vss of gamma"):
        plan(folder)

# --------------------------------------------------------------------------------------------------
# test_route.py: the floorplan reader and the channel's capacitance
# --------------------------------------------------------------------------------------------------

import os
import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import route  # noqa: E402
from analysis.route import Floorplan, RouteError  # noqa: E402

PLAN     = ROOT / "tests" / "cases" / "route" / "floorplan.toml"
SETTLING = ("vp", "vc", "a", "x", "g2", "g4", "g6", "vref", "n3")
NUMBER   = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# PDK_ROOT unset fails by KeyError, never a skip
TECH = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"


def plan(left, right, tracks, wide=()):
    return Floorplan(tuple(left), tuple(right), tuple(tracks), frozenset(wide))


def array(width, height, **pins):
    return {"outline": (width, height), "pins": pins}


# -- Figures against the kit's tech file -----------------------------------------------------------

# values of the first line of the tech file that starts with `head`, which is the first extract style's
def first(text, head, count):
    found = re.search(rf"^\s*{head}((?:\s+{NUMBER}){{{count}}})\s*$", text, re.M)
    assert found, f"no '{head}' line in the tech file"
    return [float(value) for value in found.group(1).split()]


def agrees(figure, hand):
    return abs(figure - hand) <= 0.05 * hand


def test_a_missing_tech_line_fails():
    with pytest.raises(AssertionError, match="defaultareacap"):
        first("defaultperimeter allm3 metal3 40.99\n", r"defaultareacap\s+allm3\s+metal3", 1)


# A 0.3 um met3 wire alone: its area and both edges
def test_met3_alone_is_the_tech_files_area_and_perimeter():
    text = TECH.read_text()
    area, = first(text, r"defaultareacap\s+allm3\s+metal3", 1)
    perimeter, = first(text, r"defaultperimeter\s+allm3\s+metal3", 1)
    hand = (area * 0.3 + 2 * perimeter) * 1e-3
    assert agrees(route.MET3_ALONE_FF_UM, hand), (route.MET3_ALONE_FF_UM, hand)
    assert not agrees(2 * route.MET3_ALONE_FF_UM, hand)


# A 0.14 um met2 wire between two others 0.14 um away: its area and the sidewall to each
def test_met2_at_minimum_pitch_is_the_tech_files_area_and_sidewall():
    text = TECH.read_text()
    area, = first(text, r"defaultareacap\s+allm2\s+metal2", 1)
    sidewall, offset = first(text, r"defaultsidewall\s+allm2\s+metal2", 2)
    hand = (area * 0.14 + 2 * sidewall / (0.14 + offset)) * 1e-3
    assert agrees(route.MET2_PITCH_FF_UM, hand), (route.MET2_PITCH_FF_UM, hand)
    assert not agrees(2 * route.MET2_PITCH_FF_UM, hand)


# -- Hand-worked plans -----------------------------------------------------------------------------

# Worked by hand: gamma stands 20 + 2 um up the left column, so n runs from beta's pin at 17 um to gamma's at
# 23 um; the one 0.33 um track's centre is 0.465 um into a 0.93 um channel, so each stub is 0.465 um; ground is
# 0.086 x 6 + 0.232 x 0.93 = 0.73176 fF and no neighbour couples
def test_one_net_between_facing_arrays_is_the_hand_figure():
    found = route.estimate(plan(["alpha", "gamma"], ["beta"], ["n"]),
                           {"alpha": array(10, 20), "gamma": array(6, 4, n=1.0), "beta": array(8, 30, n=17.0)},
                           {"n": 0.5})
    n = found.nodes["n"]
    assert found.channel_width_um == pytest.approx(0.93)
    assert n.channel_um == pytest.approx(6.0) and n.stub_um == pytest.approx(0.93)
    assert n.ground_ff == pytest.approx(0.73176) and n.coupling_ff == 0.0
    assert n.total_ff == pytest.approx(0.73176) and n.neighbour is None

    # block: alpha 10 wide over gamma, 20 + 2 + 4 um tall, beside the channel and beta, 8 x 30 um
    assert found.block_um == pytest.approx((10 + 0.93 + 8, 30))


# Worked by hand: n wide keeps 0.93 um each side, so n's centre is at 1.095 um, m's at 2.355 um in a 2.82 um
# channel; m's stubs are 2.355 um on the left and 0.465 um on the right
def test_stubs_reach_each_tracks_centre_from_its_own_side():
    found = route.estimate(plan(["alpha"], ["beta"], ["n", "m"], wide=["n"]),
                           {"alpha": array(10, 20, n=2.0, m=2.0), "beta": array(10, 20, n=12.0, m=12.0)},
                           {"n": 0.5, "m": 0.5})
    assert found.channel_width_um == pytest.approx(2.82)
    assert found.nodes["n"].stub_um == pytest.approx(1.095 + 1.725)
    assert found.nodes["m"].stub_um == pytest.approx(2.355 + 0.465)


def test_only_tracked_nodes_with_a_swing_get_an_estimate():
    found = route.estimate(plan(["alpha"], ["beta"], ["n", "m"]),
                           {"alpha": array(10, 20, n=2.0, m=2.0, own=5.0), "beta": array(10, 20, n=12.0, m=12.0)},
                           {"n": 0.5, "own": 0.2, "elsewhere": 1.0})
    assert set(found.nodes) == {"n"}


# -- Coupling --------------------------------------------------------------------------------------

# n and m side by side over 10 um
def pair(swings, wide=()):
    arrays = {"alpha": array(10, 20, n=2.0, m=2.0), "beta": array(10, 20, n=12.0, m=12.0)}
    return route.estimate(plan(["alpha"], ["beta"], ["n", "m"], wide), arrays, swings).nodes


def test_a_still_neighbour_couples_at_minimum_space_over_the_overlap():
    n = pair({"n": 0.5})["n"]
    assert n.coupling_ff == pytest.approx((0.219 - 0.086) / 2 * 10)
    assert n.neighbour == "m" and n.neighbours == {"m": n.coupling_ff}


@pytest.mark.parametrize("n_swing, m_swing", [(0.5, -1.0), (-0.5, 1.0)])
def test_a_neighbour_moving_the_other_way_counts_with_both_swings(n_swing, m_swing):
    still = pair({"n": n_swing})["n"].coupling_ff
    found = pair({"n": n_swing, "m": m_swing})
    assert found["n"].coupling_ff == pytest.approx(still * (1 + 1.0 / 0.5))
    assert found["m"].coupling_ff == pytest.approx(still * (1 + 0.5 / 1.0))


@pytest.mark.parametrize("n_swing, m_swing", [(0.5, 1.0), (-0.5, -1.0)])
def test_a_neighbour_moving_the_same_way_counts_once(n_swing, m_swing):
    still = pair({"n": n_swing})["n"].coupling_ff
    assert pair({"n": n_swing, "m": m_swing})["n"].coupling_ff == pytest.approx(still)


def test_a_wide_net_couples_less_by_the_sidewall_scaling():
    narrow = pair({"n": 0.5})["n"].coupling_ff
    wide = pair({"n": 0.5}, wide=["n"])["n"].coupling_ff
    assert wide == pytest.approx(narrow * (0.3 + 0.40) / (0.93 + 0.40))


# n in the middle overlaps one neighbour over 10 um and the other over 4 um
@pytest.mark.parametrize("long_side, short_side", [("l", "r"), ("r", "l")])
def test_the_largest_neighbour_is_picked(long_side, short_side):
    pins = {"n": (2.0, 12.0), long_side: (2.0, 12.0), short_side: (8.0, 12.0)}
    arrays = {"alpha": array(10, 20, **{net: low for net, (low, _) in pins.items()}),
              "beta": array(10, 20, **{net: high for net, (_, high) in pins.items()})}
    n = route.estimate(plan(["alpha"], ["beta"], ["l", "n", "r"]), arrays, {"n": 0.5}).nodes["n"]
    side = (0.219 - 0.086) / 2
    assert n.neighbour == long_side
    assert n.neighbours[long_side] == pytest.approx(side * 10) and n.neighbours[short_side] == pytest.approx(side * 4)
    assert n.coupling_ff == pytest.approx(side * 14)


# -- Refusals of the estimate ----------------------------------------------------------------------

def pair_arrays():
    return {"alpha": array(10, 20, n=2.0, m=2.0), "beta": array(10, 20, n=12.0, m=12.0)}


@pytest.mark.parametrize("edit, said", [
    (lambda arrays: arrays.pop("beta"),                                  "array beta"),
    (lambda arrays: arrays.update(delta=array(5, 5, n=1.0)),            "array delta"),
    (lambda arrays: arrays["beta"]["pins"].update(q=3.0),                "net q"),
    (lambda arrays: arrays["beta"]["pins"].pop("m"),                     "track m"),
    (lambda arrays: arrays["beta"].update(outline=(10, -20)),            "array beta"),
    (lambda arrays: arrays["beta"].update(outline=(10,)),                "array beta"),
    (lambda arrays: arrays["beta"]["pins"].update(n=20.5),               "pin n"),
    (lambda arrays: arrays["beta"]["pins"].update(n=-0.5),               "pin n"),
    (lambda arrays: arrays["beta"]["pins"].update(n="12"),               "pin n"),
    (lambda arrays: arrays["beta"].pop("pins"),                          "array beta"),
])
def test_a_missing_or_garbled_array_fails(edit, said):
    arrays = pair_arrays()
    arrays["alpha"]["pins"]["q"] = 4.0
    edit(arrays)
    with pytest.raises(RouteError, match=said):
        route.estimate(plan(["alpha"], ["beta"], ["n", "m"]), arrays, {"n": 0.5})


def test_a_pin_at_the_outlines_top_edge_is_within():
    arrays = pair_arrays()
    arrays["beta"]["pins"]["n"] = 20.0
    assert route.estimate(plan(["alpha"], ["beta"], ["n", "m"]), arrays, {"n": 0.5}).nodes["n"].channel_um == 18.0


@pytest.mark.parametrize("swing", [0.0, "0.5", float("nan"), True])
def test_a_garbled_swing_fails(swing):
    with pytest.raises(RouteError, match="swing of n"):
        route.estimate(plan(["alpha"], ["beta"], ["n", "m"]), pair_arrays(), {"n": swing})


# -- Floorplan -------------------------------------------------------------------------------------

def test_the_stand_in_floorplan_reads():
    assert route.read_floorplan(PLAN) == Floorplan(("alpha", "gamma"), ("beta",), ("n", "m"), frozenset(["m"]),
                                                   frozenset(["alpha", "gamma"]))


@pytest.mark.parametrize("old, new, said", [
    ("[floorplan]",                  "[plan]",                                "no \\[floorplan\\] table"),
    ("[floorplan]\n",                "floorplan = 3\n[other]\n",              "floorplan is not a table"),
    ('wide     = ["m"]\n',             "",                                       "no key 'wide'"),
    ('right    = ["beta"]',            'right    = "beta"',                      "key 'right'"),
    ('tracks   = ["n", "m"]',          'tracks   = ["n", 3]',                    "key 'tracks'"),
    ('tracks   = ["n", "m"]',          'tracks   = ["n", ""]',                   "key 'tracks'"),
    ('wide     = ["m"]',               'wide     = ["m"]\nwidth    = 3',         "unknown key 'width'"),
    ('right    = ["beta"]',            'right    = ["beta", "alpha"]',           "array alpha"),
    ('left     = ["alpha", "gamma"]',  'left     = ["alpha", "gamma", "alpha"]', "array alpha"),
    ('tracks   = ["n", "m"]',          'tracks   = ["n", "m", "n"]',             "track n"),
    ('wide     = ["m"]',               'wide     = ["q"]',                       "wide net q"),
    ('left     = ["alpha", "gamma"]',  'left     = ["alpha", "gamma"',           "Unclosed array"),
    ('mirrored = ["alpha", "gamma"]\n', "",                                      "no key 'mirrored'"),
    ('mirrored = ["alpha", "gamma"]',  'mirrored = ["alpha"]',                   "array gamma of the left column"),
    ('mirrored = ["alpha", "gamma"]',  'mirrored = ["alpha", "gamma", "beta"]',  "mirrored array beta"),
])
def test_a_garbled_floorplan_fails_naming_the_file_and_the_offender(tmp_path, old, new, said):
    text = PLAN.read_text()
    assert old in text, old
    path = tmp_path / "floorplan.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(RouteError, match=rf"floorplan\.toml: .*{said}"):
        route.read_floorplan(path)


def test_a_missing_floorplan_file_fails(tmp_path):
    with pytest.raises(RouteError, match="floorplan.toml"):
        route.read_floorplan(tmp_path / "floorplan.toml")


# -- The reference's floorplan ---------------------------------------------------------------------

def test_the_committed_floorplan_places_every_array_once_and_parts_the_settling_nodes():
    floorplan = route.read_floorplan()
    devices = {row["array"] for row in tomllib.loads(route.MAP.read_text())["devices"]}
    for name in devices:
        assert (name in floorplan.left) + (name in floorplan.right) == 1, name
    assert set(floorplan.left + floorplan.right) == devices
    for one, other in zip(floorplan.tracks, floorplan.tracks[1:]):
        assert not (one in SETTLING and other in SETTLING), (one, other)


# The map's comment says its column orders give vp the shortest route of all; the swings' signs alone
# matter for the coupling, so unit swings stand in for the analysis's
def test_the_committed_column_orders_give_vp_its_shortest_route():
    from itertools import permutations

    from analysis import capacitance

    stored = capacitance.load()
    placed = {array: {"outline": tuple(table["outline"]), "pins": table["pins"]} for array, table in stored.items()}
    swings = {node: (-1.0 if node in ("vp", "vc") else 1.0) for node in SETTLING}
    plan = route.read_floorplan()
    committed = route.estimate(plan, placed, swings).nodes["vp"].total_ff
    for left in permutations(plan.left):
        for right in permutations(plan.right):
            other = Floorplan(left, right, plan.tracks, plan.wide)
            assert route.estimate(other, placed, swings).nodes["vp"].total_ff >= committed - 1e-9, (left, right)


# -- Extracted route -------------------------------------------------------------------------------

def stored_arrays():
    return {"alpha": {"n": {"ground": 3.0, "well": 1.0, "coupling": {"m": 2.0, "inner": 0.5}}},
            "beta":  {"n": {"ground": 1.0, "well": 0.0, "coupling": {"m": 1.0}},
                      "m": {"ground": 4.0, "well": 0.0, "coupling": {"n": 3.0}}}}


def block_table(n_to_m=4.0):
    return {"n": {"to": {"supplies": 6.0, "m": n_to_m, "inner": 0.5}},
            "m": {"to": {"supplies": 5.0, "n": n_to_m}}}


# Worked by hand: n has 5 fF to the supplies in its arrays and 6 in the block, 3 fF to m in its arrays and
# 4 in the block, so the route adds 1 + 1 = 2 fF; m falls 1.0 V while n rises 0.5 V, so the coupling counts
# 1 + 1.0 / 0.5 = 3 times and the total is 1 + 3 = 4 fF
def test_the_extracted_route_is_the_block_less_its_arrays():
    found = route.extracted(block_table(), stored_arrays(), {"n": 0.5, "m": -1.0})["n"]
    assert found.still_ff == pytest.approx(2.0)
    assert found.total_ff == pytest.approx(4.0)
    assert found.neighbour == "m" and found.neighbours["m"] == pytest.approx(3.0)


def test_a_neighbour_moving_the_same_way_counts_once_in_the_block():
    found = route.extracted(block_table(), stored_arrays(), {"n": 0.5, "m": 1.0})["n"]
    assert found.total_ff == pytest.approx(found.still_ff)


# The arrays hold 3 fF of n to m and none to p, so the block adds 3 and 2 fF in one case, 0.5 and 5 fF in the
# other
@pytest.mark.parametrize("to_m, to_p, largest", [(6.0, 2.0, "m"), (3.5, 5.0, "p")])
def test_the_largest_added_neighbour_is_picked(to_m, to_p, largest):
    table = {"n": {"to": {"supplies": 5.0, "m": to_m, "p": to_p, "inner": 0.5}}}
    found = route.extracted(table, stored_arrays(), {"n": 0.5})["n"]
    assert found.neighbour == largest


@pytest.mark.parametrize("edit, said", [
    (lambda table, stored: table.pop("n"),                  "node n is not in the block"),
    (lambda table, stored: table["n"].pop("to"),            "node n is not in the block"),
    (lambda table, stored: [nets.pop("n") for nets in stored.values()], "node n is in no extracted array"),
])
def test_a_node_missing_from_either_side_fails(edit, said):
    table, stored = block_table(), stored_arrays()
    edit(table, stored)
    with pytest.raises(RouteError, match=said):
        route.extracted(table, stored, {"n": 0.5})


@pytest.mark.parametrize("swing", [0.0, "0.5", float("nan")])
def test_a_garbled_swing_of_the_extracted_route_fails(swing):
    with pytest.raises(RouteError, match="swing of n"):
        route.extracted(block_table(), stored_arrays(), {"n": swing})


# The estimate and the block's extraction are two ways to the route on vp; within 35 % of each other, a
# factor of 2 either way fails
def test_the_extracted_route_on_vp_is_the_estimate_within_a_third():
    from analysis import block, capacitance

    stored = capacitance.load()
    table = block.load()
    assert not block.stale(table, stored)
    placed = {array: {"outline": tuple(entry["outline"]), "pins": entry["pins"]} for array, entry in stored.items()}
    swings = {node: (-1.0 if node in ("vp", "vc") else 1.0) for node in SETTLING}
    estimate = route.estimate(route.read_floorplan(), placed, swings).nodes["vp"].total_ff
    drawn = route.extracted(table, stored, swings)["vp"].total_ff
    assert 0.65 < drawn / estimate < 1.35, (drawn, estimate)
    assert not 0.65 < 2 * drawn / estimate < 1.35
    assert not 0.65 < drawn / (2 * estimate) < 1.35

# --------------------------------------------------------------------------------------------------
# test_analysis.py: fits, relations, choices and the sizing file
# --------------------------------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest
import sympy as sp

from analysis import benches, budgets, fit, model, placement, relations, sizing, sweep

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases" / "analysis"
SIZING   = ROOT / "analysis" / "sizing.toml"
REBUILT  = ROOT / "build" / "analysis" / "out" / "sizing.toml"
REPORT   = ROOT / "analysis" / "report.md"
SWEEPS   = ROOT / "build" / "analysis" / "sweeps"


def curve_rows(vgs, ids, vth=0.8):
    return np.column_stack([vgs, ids, np.full(len(vgs), vth)])


def write_sweep(path, lines):
    path.write_text("\n".join(["# sweep test"] + lines) + "\n")
    return path


def exponential(temp=27.0, m=1.5, vth=0.5, i0=1e-7, k=0.125, step=0.005, start=0.0, stop=1.0):
    vgs = np.arange(start, stop, step)
    ids = k * i0 * np.exp((vgs - vth) / (m * fit.thermal_voltage(temp)))
    return vgs, ids


# -- Fit of equation (2) ---------------------------------------------------------------------------

def test_fit_returns_the_curve_it_was_made_from():
    vgs, ids = exponential(m=1.5, vth=0.5, i0=1e-7)
    curve = fit.fit_curve(curve_rows(vgs, ids, 0.5), 0.125, 27.0)
    for window in curve.windows:
        assert window.m == pytest.approx(1.5, rel=1e-6)
        assert window.i0 == pytest.approx(1e-7, rel=1e-6)
    assert curve.residual < 1e-6


# dense curve, `keep` points from 1 pA to 10 pA
def thinned(keep):
    vgs, ids = exponential(step=0.002, start=-0.3, stop=1.2)
    decade = np.flatnonzero((ids >= 1e-12) & (ids <= 1e-11))
    drop = np.setdiff1d(decade, decade[np.linspace(0, len(decade) - 1, keep).round().astype(int)])
    keep_mask = np.ones(len(vgs), bool)
    keep_mask[drop] = False
    return curve_rows(vgs[keep_mask], ids[keep_mask])


def test_fit_takes_the_minimum_points_a_window_and_refuses_one_fewer():
    fit.fit_curve(thinned(fit.MIN_POINTS), 0.125, 27.0)
    with pytest.raises(fit.FitError, match="points in the decade around 3.16e-12"):
        fit.fit_curve(thinned(fit.MIN_POINTS - 1), 0.125, 27.0)


def test_fit_refuses_a_sweep_that_never_reaches_the_range():
    vgs = np.arange(0, 0.2, 0.005)
    ids = np.full(len(vgs), 1e-14) + vgs * 1e-14
    with pytest.raises(fit.FitError, match="between 1 pA and 10 nA"):
        fit.fit_curve(curve_rows(vgs, ids), 0.125, 27.0)


def test_fit_refuses_a_missing_file(tmp_path):
    with pytest.raises(fit.FitError, match="no such sweep"):
        fit.read(tmp_path / "tt.csv")


def test_fit_refuses_an_unparsed_line(tmp_path):
    name = "nfet_g5v0d10v5:2.5:20:0:0.5"
    path = write_sweep(tmp_path / "tt.csv", [f"{name},27,0.5000,1e-9,0.8", f"{name},27,0.5O50,1.1e-9,0.8"])
    with pytest.raises(fit.FitError, match=r"tt.csv:3: cannot parse"):
        fit.read(path)


def test_fit_refuses_a_short_line_and_a_bad_probe_name(tmp_path):
    path = write_sweep(tmp_path / "tt.csv", ["nfet_g5v0d10v5:2.5:20:0:0.5,27,0.5,1e-9"])
    with pytest.raises(fit.FitError, match="cannot parse"):
        fit.read(path)
    path = write_sweep(tmp_path / "ss.csv", ["nfet_g5v0d10v5:2.5:20,27,0.5,1e-9,0.8"])
    with pytest.raises(fit.FitError, match="cannot parse"):
        fit.read(path)


def test_fit_refuses_not_a_number_and_an_empty_sweep(tmp_path):
    path = write_sweep(tmp_path / "tt.csv", ["nfet_g5v0d10v5:2.5:20:0:0.5,27,0.5,nan,0.8"])
    with pytest.raises(fit.FitError, match="not a number"):
        fit.read(path)
    with pytest.raises(fit.FitError, match="no sweep rows"):
        fit.read(write_sweep(tmp_path / "ff.csv", []))


def test_swept_curve_refuses_a_current_that_does_not_rise():
    vgs, ids = exponential()
    ids = ids.copy()
    ids[len(ids) // 2] = ids[len(ids) // 2 - 2]
    with pytest.raises(model.ModelError, match="does not rise"):
        model.measured_vgs(curve_rows(vgs, ids), np.array([1e-10]), "test")


# -- Fit held at the window edges ------------------------------------------------------------------

NFET_LIMIT = fit.RESIDUAL_LIMITS["nfet_g5v0d10v5:2.5:20"]


# an exact curve and its fit, the swept current near `edge` scaled so that the fit misses it by `error` there
def missed_at(edge, error, step=0.005):
    vgs, ids = exponential(step=step)
    rows = curve_rows(vgs, ids, 0.5)
    curve = fit.fit_curve(rows, 0.125, 27.0)
    crossing = vgs[np.flatnonzero(ids >= edge)[0]]
    near = np.abs(vgs - crossing) <= 4 * step
    missed = rows.copy()
    missed[near, 1] /= 1 + error
    return curve, missed


LOWER_EDGES = (10 ** -12.0, 10 ** -11.5)
UPPER_EDGES = (10 ** -8.5, 10 ** -8.0)


@pytest.mark.parametrize("edge", LOWER_EDGES + UPPER_EDGES)
@pytest.mark.parametrize("sign", [1, -1])
def test_edge_check_holds_just_inside_the_residual_and_fails_just_past(edge, sign):
    curve, missed = missed_at(edge, sign * (NFET_LIMIT - 0.001))
    assert fit.hold_edges(curve, missed, NFET_LIMIT, "nfet") == pytest.approx(NFET_LIMIT - 0.001, rel=1e-6)

    curve, missed = missed_at(edge, sign * (NFET_LIMIT + 0.001))
    center = edge * math.sqrt(10) if edge in LOWER_EDGES else edge / math.sqrt(10)
    missed_by = re.escape(f"{sign * (NFET_LIMIT + 0.001) * 100:+.2f} % at the edge {edge:.3g} A")
    with pytest.raises(fit.FitError, match=rf"nfet at 27 C, window around {center:.3g} A: .* {missed_by}"):
        fit.hold_edges(curve, missed, NFET_LIMIT, "nfet")


def test_edge_check_returns_the_worst_edge_in_either_order():
    vgs, ids = exponential()
    rows = curve_rows(vgs, ids, 0.5)
    curve = fit.fit_curve(rows, 0.125, 27.0)
    for low, high in ((0.01, 0.015), (0.015, 0.01)):
        missed = rows.copy()
        for edge, error in ((LOWER_EDGES[0], low), (UPPER_EDGES[-1], high)):
            crossing = vgs[np.flatnonzero(ids >= edge)[0]]
            missed[np.abs(vgs - crossing) <= 0.02, 1] /= 1 + error
        assert fit.hold_edges(curve, missed, NFET_LIMIT) == pytest.approx(0.015, rel=1e-6)


def test_edge_check_holds_the_residual_inside_the_window_too():
    vgs, ids = exponential()
    bowed = ids * np.exp(0.4 * (np.log(ids / 1e-10) / np.log(10)) ** 2 / 10)
    rows = curve_rows(vgs, bowed, 0.5)
    curve = fit.fit_curve(rows, 0.125, 27.0)
    inside = curve.windows[0].residual
    assert inside > 0.005
    with pytest.raises(fit.FitError, match=r"window around 3.16e-12 A: .* inside the window, past"):
        fit.hold_edges(curve, rows, inside - 0.001)


# the exact curve with one step of `decades` across `edge`, a tenth of a decade of it below the edge
def stepped_across(edge, decades):
    vgs, ids = exponential()
    low, high = edge * 10 ** -0.1, edge * 10 ** (decades - 0.1)
    keep = (ids < low) | (ids > high)
    ends = np.array([low, high])
    ends_vgs = 0.5 + 1.5 * fit.thermal_voltage(27.0) * np.log(ends / (0.125 * 1e-7))
    order = np.argsort(np.concatenate([vgs[keep], ends_vgs]))
    return curve_rows(np.concatenate([vgs[keep], ends_vgs])[order], np.concatenate([ids[keep], ends])[order], 0.5)


def test_edge_check_refuses_a_garbled_or_short_sweep():
    vgs, ids = exponential()
    rows = curve_rows(vgs, ids, 0.5)
    curve = fit.fit_curve(rows, 0.125, 27.0)

    # not a number beside an edge
    garbled = rows.copy()
    garbled[np.flatnonzero(ids >= 1e-12)[0], 1] = float("nan")
    with pytest.raises(fit.FitError, match="not a number"):
        fit.hold_edges(curve, garbled, NFET_LIMIT)

    # the sweep stops short of the last upper edge
    short = rows[ids < 0.99e-8]
    with pytest.raises(fit.FitError, match=r"window around 3.16e-09 A: no swept point on both sides of the edge 1e-08"):
        fit.hold_edges(curve, short, NFET_LIMIT)

    # a step of just under and just over a quarter decade across an edge
    fit.hold_edges(curve, stepped_across(1e-10, fit.EDGE_GAP - 0.001), NFET_LIMIT)
    with pytest.raises(fit.FitError, match=r"window around 3.16e-11 A: too few swept points about the edge 1e-10 A"):
        fit.hold_edges(curve, stepped_across(1e-10, fit.EDGE_GAP + 0.001), NFET_LIMIT)

    # no window, no limit, or a unit without one
    with pytest.raises(fit.FitError, match="no fitted window"):
        fit.hold_edges(fit.Curve(27.0, 0.125, []), rows, NFET_LIMIT)
    with pytest.raises(fit.FitError, match="no residual limit"):
        fit.hold_edges(curve, rows, float("nan"))
    with pytest.raises(fit.FitError, match="nokit_nfet:2.5:20: no residual limit"):
        fit.residual_limit(sweep.Probe("nokit_nfet", 2.5, 20.0, 0.0))


def test_fit_of_a_sweep_fails_on_a_curve_its_fit_misses():
    name = "nfet_g5v0d10v5:2.5:20:0:0.5"
    vgs, ids = exponential()
    bent = np.where(ids > 3e-9, ids * (3e-9 / ids) ** 0.3, ids)
    probe, low = sweep.parse_name(name), sweep.parse_name("nfet_g5v0d10v5:2.5:20:0:0.002")
    fitted = fit.fit_sweep(fit.Sweep("tt", {(probe, 27): curve_rows(vgs, ids, 0.5), (low, 27): curve_rows(vgs, bent)},
                                     {}))
    assert list(fitted) == [(probe, 27)]
    with pytest.raises(fit.FitError, match=rf"{name} at 27 C, window around"):
        fit.fit_sweep(fit.Sweep("tt", {(probe, 27): curve_rows(vgs, bent, 0.5)}, {}))


# -- Worst corner, box TC, loop choice -------------------------------------------------------------

def test_worst_picks_the_greatest_in_either_order():
    assert sizing.worst({"tt": 80.0, "ss": 120.0, "ff": 95.0}) == "ss"
    assert sizing.worst({"tt": 120.0, "ss": 80.0, "ff": 95.0}) == "tt"
    assert sizing.worst({"tt": 80.0, "ss": 95.0, "ff": 120.0}) == "ff"
    assert sizing.worst({"ff": 120.0, "ss": 95.0, "tt": 80.0}) == "ff"


def test_worst_refuses_an_empty_or_missing_figure():
    with pytest.raises(ValueError):
        sizing.worst({})
    with pytest.raises(ValueError, match="ss"):
        sizing.worst({"tt": 80.0, "ss": float("nan")})
    with pytest.raises(ValueError, match="ff"):
        sizing.worst({"tt": 80.0, "ff": None})


def test_box_tc_of_a_known_bow():
    temps = np.arange(-20.0, 80.0 + 1e-9, 2.0)
    vref = 0.9 - 2e-6 * (temps - 30.0) ** 2
    # max 0.9 at 30 C, min 0.9 - 2e-6 * 50^2 = 0.895 at 80 C
    expected = 0.005 / (np.mean(vref) * 100.0) * 1e6
    assert model.box_tc(temps, vref) == pytest.approx(expected, rel=1e-12)
    assert model.box_tc(temps, vref[::-1]) == pytest.approx(expected, rel=1e-12)
    assert 55.0 < expected < 56.0


def loop_choice(iq, spread, stack=1):
    group = model.Group("nfet_05v0_nvt", 2.5, 20.0, {"M9": 1}, stack)
    loop = model.Group("nfet_g5v0d10v5", 2.5, 20.0, {"M8": 2, "M10": 1})
    return sizing.LoopChoice(loop, group, iq, iq / sizing.BRANCHES / spread, spread)


def test_loop_band_holds_its_edges_in_either_order():
    low, high = sizing.IQ_BAND
    inside_low = loop_choice(low, 300.0, 1)
    inside_high = loop_choice(high, 200.0, 2)
    below = loop_choice(low * 0.999, 100.0, 3)
    above = loop_choice(high * 1.001, 100.0, 4)
    assert sizing.in_band([below, inside_low, inside_high, above]) == [inside_low, inside_high]
    assert sizing.in_band([above, inside_high, inside_low, below]) == [inside_high, inside_low]
    with pytest.raises(ValueError, match="band"):
        sizing.in_band([below, above])


# 40 mV per e of current, body factor 0.3, one offset a unit, no VDS term
class StubKit:
    def __init__(self, offsets):
        self.offsets = offsets
        self.vt = np.array([0.025])
        self.temps = np.array([27.0])

    def diode(self, key, current, vsb=0.0):
        return self.offsets[key] + 0.04 * np.log(np.asarray(current) / 1e-11)

    def vgs(self, key, current, vsb=0.0, vds=None):
        return self.diode(key, current) + 0.3 * np.asarray(vsb)


MIRROR_UNIT  = ("pfet_g5v0d10v5", 2.5, 8.0)
CASCODE_UNIT = ("pfet_g5v0d10v5", 5.0, 4.0)
NARROW       = ("pfet_g5v0d10v5", 0.42, 20.0)
WIDE         = ("pfet_g5v0d10v5", 2.5, 8.0)


def stub_headroom(bias_over_cascode):
    offsets = {sizing.unit_key(MIRROR_UNIT): 0.8, sizing.unit_key(CASCODE_UNIT): 0.7,
               sizing.unit_key(NARROW, 4): 0.7 + bias_over_cascode, sizing.unit_key(NARROW, 8): 0.9,
               sizing.unit_key(WIDE, 6): 0.9}
    mirror = sizing.mirror_group(MIRROR_UNIT, 2)
    design = model.Design(None, None, None, None, mirror)
    nodes = {"a": np.array([0.5]), "g2": np.array([0.6]), "g4": np.array([0.55]), "g6": np.array([0.5])}
    solution = model.Solution(np.array([1e-11]), np.array([0.9]), nodes)
    return {"tt": StubKit(offsets)}, design, {"tt": solution}


def test_headroom_keeps_the_least_area_at_four_vt_and_refuses_just_under(monkeypatch):
    monkeypatch.setattr(sizing, "CASCODE_UNITS", (CASCODE_UNIT,))

    # VSD is (VSG of MCB - VSG of the cascode) / 1.3; 4 VT is 100 mV, so 130.1 mV over keeps 4.003 VT
    for options in ([(WIDE, 6), (NARROW, 4), (NARROW, 8)], [(NARROW, 8), (NARROW, 4), (WIDE, 6)]):
        monkeypatch.setattr(sizing, "CASCODE_BIAS_OPTIONS", tuple(options))
        kits, design, solutions = stub_headroom(0.1301)
        cascode, least = sizing.choose_cascode(kits, design, solutions)
        assert (cascode.bias_unit, cascode.bias_stack) == (NARROW, 4)
        assert least == pytest.approx(0.1301 / 1.3 / 0.025, rel=1e-6)

        # 129.9 mV keeps 3.997 VT: the next least area, eight narrow units, is taken
        kits, design, solutions = stub_headroom(0.1299)
        cascode, least = sizing.choose_cascode(kits, design, solutions)
        assert (cascode.bias_unit, cascode.bias_stack) == (NARROW, 8)
        assert least >= sizing.HEADROOM_VT


# places a mirror of at least `least` units a device
class FakePlacer:
    def __init__(self, least):
        self.least = least

    def places(self, name, group):
        return min(group.counts.values()) >= self.least


def test_mirror_takes_the_fewest_units_that_place_then_the_longest_that_meets_tau():
    kit = StubKit({sizing.unit_key(unit): 0.8 for unit in sizing.MIRROR_UNITS})

    # six 2.5/20 units give tau 3.6 ms at 10 pA and 40 mV, under 3.8 ms
    group, tau = sizing.choose_mirror(kit, 1e-11, FakePlacer(1))
    assert (group.l, group.counts["M15"]) == (20.0, 1) and tau == pytest.approx(3.57e-3, rel=0.01)

    # doubled, 2.5/20 gives 7.1 ms, so 2.5/8 (2.9 ms) is taken
    group, tau = sizing.choose_mirror(kit, 1e-11, FakePlacer(2))
    assert (group.l, group.counts["M15"]) == (8.0, 2) and tau <= sizing.TAU_LIMIT
    with pytest.raises(placement.PlacementError, match="no mirror"):
        sizing.choose_mirror(kit, 1e-11, FakePlacer(5))


def test_headroom_takes_the_worst_corner_in_either_order(monkeypatch):
    monkeypatch.setattr(sizing, "CASCODE_UNITS", (CASCODE_UNIT,))
    monkeypatch.setattr(sizing, "CASCODE_BIAS_OPTIONS", ((NARROW, 4), (NARROW, 8)))
    over, design, solution = stub_headroom(0.1301)
    under, _, _ = stub_headroom(0.1299)
    for corners in (("ss", "tt"), ("tt", "ss")):
        for first, second in ((over, under), (under, over)):
            kits = {corners[0]: first["tt"], corners[1]: second["tt"]}
            solutions = {corner: solution["tt"] for corner in corners}
            cascode, _ = sizing.choose_cascode(kits, design, solutions)
            assert cascode.bias_stack == 8, (corners, first is over)


def test_headroom_reads_every_mirror_and_cascode_device(monkeypatch):
    kits, design, solutions = stub_headroom(0.2)
    cascode = model.Cascode(CASCODE_UNIT, NARROW, 4)
    found = sizing.branches(kits["tt"], design, cascode, sizing.LOW_SUPPLY, solutions["tt"])
    assert set(found.mirror) == set(sizing.MIRROR_NAMES)
    assert set(found.cascode) == set(sizing.CASCODE_NAMES)
    for device in sizing.MIRROR_NAMES:
        assert float(found.mirror[device][0]) == pytest.approx(0.2 / 1.3, rel=1e-6)

    # the output under vref keeps the least cascode VSD: 2.5 V less the mirror's VSD and 0.9 V
    assert float(found.cascode["MC13"][0]) == pytest.approx(2.5 - 0.2 / 1.3 - 0.9, rel=1e-6)
    assert sizing.least_vt(found, kits["tt"]) == pytest.approx(0.2 / 1.3 / 0.025, rel=1e-6)

    # a cascode stronger than its bias leaves no solution, never a pass
    kits, design, solutions = stub_headroom(-0.01)
    found = sizing.branches(kits["tt"], design, cascode, sizing.LOW_SUPPLY, solutions["tt"])
    assert math.isnan(sizing.least_vt(found, kits["tt"]))
    monkeypatch.setattr(sizing, "CASCODE_UNITS", (CASCODE_UNIT,))
    monkeypatch.setattr(sizing, "CASCODE_BIAS_OPTIONS", ((NARROW, 4),))
    with pytest.raises(ValueError, match="no cascode bias"):
        sizing.choose_cascode(kits, design, solutions)


def test_alive_bound_refuses_a_sweep_without_dead_rows():
    with pytest.raises(ValueError, match="ss: the sweep holds no dead-branch rows"):
        budgets.alive_table({"ss": fit.Sweep("ss", {}, {})}, {}, None)


# -- Core bench's live check ----------------------------------------------------------------------

def test_core_run_off_the_live_state_fails():
    temps = np.arange(-20.0, 80.0 + 1e-9, 2.0)
    live = 1e-11 * np.exp(0.08 * (temps + 20))
    benches.check_live(live, "core")

    negative = live.copy()
    negative[20] = -1e-8
    with pytest.raises(sweep.SweepError, match="not positive"):
        benches.check_live(negative, "core")

    # a factor just under e^0.5 between steps passes, just over it fails
    steady = 1e-11 * np.exp(0.499 * np.arange(len(temps)))
    benches.check_live(steady, "core")
    with pytest.raises(sweep.SweepError, match="left the live state"):
        benches.check_live(1e-11 * np.exp(0.501 * np.arange(len(temps))), "core")
    jump = live.copy()
    jump[25:] *= math.exp(0.51)
    with pytest.raises(sweep.SweepError, match="left the live state"):
        benches.check_live(jump, "core")
    with pytest.raises(sweep.SweepError, match="no loop current"):
        benches.check_live([float("nan")] * 3, "core")


# -- Relations -------------------------------------------------------------------------------------

def test_paper_bias_current_solves_equation_three():
    # with M8 and M10 alike, equation (4) is the root of VGS10 = VGS9 + VGS8
    alike = {relations.m["M10"]: relations.m["M8"], relations.I0["M10"]: relations.I0["M8"],
             relations.VTH["M10"]: relations.VTH["M8"]}
    equation = relations.bias_current()
    residual = (equation.lhs - equation.rhs).subs(alike).subs(relations.I_BIAS, relations.bias_current_paper())
    assert sp.simplify(sp.expand_log(residual, force=True)) == 0


def test_reference_voltage_reduces_to_equation_six():
    pair = ("M2", "M3", "M4", "M5", "M6", "M7")
    m_p, i0_p, vth_p = sp.symbols("m_p I0_p VTH_p", positive=True)
    alike = {}
    for name in pair:
        alike[relations.m[name]] = m_p
        alike[relations.I0[name]] = i0_p
        alike[relations.VTH[name]] = vth_p
    vref = relations.reference_voltage().subs(alike)
    k = relations.K
    expected = (relations.vgs("M1", relations.I_BIAS)
                + m_p * relations.VT * sp.log(24 * k["M2"] * k["M4"] * k["M6"] / (k["M3"] * k["M5"] * k["M7"])))
    assert sp.simplify(sp.expand_log(vref - expected, force=True)) == 0


def test_reference_slope_of_an_ideal_ptat_term():
    # Every threshold, m and I0 flat in temperature, and one m for all: VREF is VTH1 - VTH9 plus a multiple of
    # VT, and with equal thresholds its slope is VREF over T.
    values = {name: (1e-7, 1.5, 0.5, 0.125, {"log_i0": 0.0, "m": 0.0, "vth": 0.0}) for name in relations.DEVICES}
    vref = relations.evaluate(relations.reference_in_full(), values, 27.0)
    slope = relations.evaluate(relations.reference_slope(), values, 27.0)
    assert slope == pytest.approx(vref / 300.15, rel=1e-9)
    assert slope > 0


# -- Against ngspice -------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tt_sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweeps")
    path = sweep.run_corner("tt", folder / "tt")
    return fit.read(path)


def operating_point(folder, probe, vgs):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "device_op.sp", folder / "device_op.sp")
    sign = probe.polarity
    (folder / "params.sp").write_text("\n".join([
        f".lib {sweep.library()} tt",
        ".temp 27",
        f".param sign={sign} vgs={vgs:.6f} vds={sweep.VDS}",
        f"Xdut d g 0 0 sky130_fd_pr__{probe.device} w={probe.w:g} l={probe.l:g}",
        "",
    ]))
    run = subprocess.run(["ngspice", "-b", "device_op.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    found = re.search(r"^id\s*=\s*([-+0-9.eE]+)", run.stdout, re.MULTILINE)
    assert found, run.stdout
    return float(found.group(1))


@pytest.mark.parametrize("device", ["nfet_g5v0d10v5", "nfet_05v0_nvt", "pfet_g5v0d10v5"])
def test_fitted_current_against_an_operating_point(tt_sweep, tmp_path, device):
    probe = sweep.Probe(device, 2.5, 20.0, 0.0)
    curve = fit.fit_curve(tt_sweep.curves[(probe, 27)], probe.w / probe.l, 27, probe.name)
    window = next(w for w in curve.windows if w.center == pytest.approx(10 ** -9.5))

    # off the sweep's 5 mV grid, at the window's centre current
    vgs = window.vth + window.m * fit.thermal_voltage(27) * math.log(window.center / (probe.w / probe.l * window.i0))
    vgs = round(vgs / sweep.VGS_STEP) * sweep.VGS_STEP + 0.0021
    predicted = float(window.current(vgs, probe.w / probe.l, 27))
    measured = operating_point(tmp_path / device, probe, vgs)
    assert predicted == pytest.approx(measured, rel=0.02)


# -- Fits of the analysis's sweeps -----------------------------------------------------------------

@pytest.fixture(scope="module")
def built_fits():
    sweeps = {}
    for corner in sizing.CORNERS:
        path = SWEEPS / f"{corner}.csv"
        assert path.is_file(), f"{path} is missing: run make analysis-check"
        sweeps[corner] = fit.read(path)
    return sweeps, {corner: fit.fit_sweep(data) for corner, data in sweeps.items()}


def test_built_fits_hold_their_residual_at_every_window_edge(built_fits):
    sweeps, fits = built_fits
    for corner, curves in fits.items():
        assert {probe.key for probe, _ in curves} == set(fit.RESIDUAL_LIMITS), corner
        for (probe, temp), curve in curves.items():
            limit = fit.RESIDUAL_LIMITS[probe.key]
            worst = fit.hold_edges(curve, sweeps[corner].curves[(probe, temp)], limit, probe.name)
            assert worst == curve.edge <= limit, (corner, probe.name, temp)
            assert curve.residual <= limit, (corner, probe.name, temp)


# The native's threshold crosses zero between 27 and 80 C. Taken as its magnitude, it puts I0 up 4.4 times from
# 55 to 80 C at ff. With its sign no step passes 7 %.
NATIVE_I0_STEP = 1.15


def test_native_threshold_keeps_its_sign_and_i0_runs_smoothly(built_fits):
    _, fits = built_fits
    for w in (1.0, 2.5):
        probe = sweep.Probe("nfet_05v0_nvt", w, 20.0, 0.0)
        assert fits["ff"][(probe, 80)].vth < -0.02, w
        assert fits["ff"][(probe, -20)].vth > 0.05, w
    for corner in sizing.CORNERS:
        for w in (0.42, 1.0, 2.5):
            probe = sweep.Probe("nfet_05v0_nvt", w, 20.0, 0.0)
            for low, high in zip(sweep.TEMPERATURES, sweep.TEMPERATURES[1:]):
                for cold, hot in zip(fits[corner][(probe, low)].windows, fits[corner][(probe, high)].windows):
                    step = hot.i0 / cold.i0
                    assert 1 / NATIVE_I0_STEP < step < NATIVE_I0_STEP, (corner, w, low, high, cold.center)


def committed_design():
    data = tomllib.loads(SIZING.read_text())["group"]

    def group(name):
        entry = data[name]
        counts = {key: value for key, value in entry["counts"].items() if key != "MCS"}
        return model.Group(entry["device"], float(entry["unit"]["w"]), float(entry["unit"]["l"]), counts,
                           entry["stack"])

    return model.Design(group("loop"), group("bias"), group("pairs"), group("top"), group("mirror"))


def test_loop_current_against_the_loop_alone_in_ngspice(tt_sweep, tmp_path):
    design = committed_design()
    temps = np.array(benches.LOOP_TEMPERATURES, float)
    tables, _ = model.build_tables(tt_sweep, temps)
    kit = model.Kit("tt", tables, temps)
    predicted = model.Solver(kit, design, 3.3).solve_loop()[0]
    measured = benches.run_loop(design, "tt", tmp_path / "loop")
    for k, temp in enumerate(benches.LOOP_TEMPERATURES):
        assert predicted[k] == pytest.approx(measured[temp][0], rel=0.10), temp


# -- Sizing file -----------------------------------------------------------------------------------

def committed_groups():
    data = tomllib.loads(SIZING.read_text())["group"]
    return {name: (entry["array"], model.Group(entry["device"], float(entry["unit"]["w"]), float(entry["unit"]["l"]),
                                               entry["counts"], entry["stack"], entry.get("fold", 1)))
            for name, entry in data.items()}


def committed_cascode():
    groups = committed_groups()
    unit = next(group for name, (_, group) in groups.items() if name.startswith("cascode") and name[-1].isdigit())
    bias = groups["cascode_bias"][1]
    return model.Cascode((unit.device, unit.w, unit.l), (bias.device, bias.w, bias.l), bias.stack)


def test_sizing_file_holds_every_group_with_a_model_bin():
    from analysis.kit import has_bin
    groups = committed_groups()
    cascodes = {name for name in groups if name.startswith("cascode") and name != "cascode_bias"}
    assert set(groups) - cascodes == {"loop", "bias", "pairs", "top", "mirror", "cascode_bias", "startup", "leak"}
    assert cascodes == {f"cascode{k}" for k in range(1, len(cascodes) + 1)}
    devices = set()
    for name, (array, group) in groups.items():
        assert array == f"vref_{name}"
        assert has_bin(group.device, group.w, group.l)
        for device, count in group.counts.items():
            assert isinstance(count, int) and count >= 1
            assert device not in devices
            devices.add(device)
    names = ["M%d" % k for k in range(1, 17)] + list(sizing.CASCODE_NAMES) + ["MCB", "MCS"]
    assert devices == set(names) | {"MS1", "MS2", "MS3", "MS4"}


def test_every_group_of_the_sizing_places(tmp_path):
    placer = placement.Placer(tmp_path)
    for name, (array, group) in committed_groups().items():
        assert placer.places(array, group), name


def test_placer_refuses_six_single_units_and_places_them_doubled(tmp_path):
    placer = placement.Placer(tmp_path)
    assert not placer.places("vref_mirror", sizing.mirror_group(MIRROR_UNIT, 1))
    assert placer.places("vref_mirror", sizing.mirror_group(MIRROR_UNIT, 2))
    assert placer.places("vref_cascode1", model.Group(*CASCODE_UNIT, {"MC11": 1, "MC12": 1, "MC13": 1}))


def test_placer_fails_without_spotmatch_or_on_a_spec_it_refuses(tmp_path, monkeypatch):
    with pytest.raises(placement.PlacementError, match="unknown device"):
        placement.Placer(tmp_path / "a").places("vref_odd", model.Group("nokit_nfet", 2.5, 20.0, {"M10": 1}))
    monkeypatch.setenv("SPOTMATCH", str(tmp_path / "no_such_spotmatch"))
    with pytest.raises(placement.PlacementError, match="no spotmatch"):
        placement.Placer(tmp_path / "b").places("vref_mirror", sizing.mirror_group(MIRROR_UNIT, 2))


# -- Folds ------------------------------------------------------------------------------------------

def test_fold_takes_the_least_area_within_three_to_one_in_either_order():
    wide, square, squarer = (1, 300.0, 10.0), (2, 60.0, 21.0), (5, 40.0, 40.0)
    for outlines in ([wide, square, squarer], [squarer, square, wide]):
        assert placement.choose_fold(outlines) == square
    assert placement.choose_fold([(2, 30.0, 10.0), (4, 20.0, 20.0)]) == (2, 30.0, 10.0)
    assert placement.choose_fold([(2, 30.01, 10.0), (4, 20.0, 20.0)]) == (4, 20.0, 20.0)


def test_fold_of_no_outlines_fails():
    with pytest.raises(placement.PlacementError, match="no outline"):
        placement.choose_fold([])


def test_fold_ties_go_to_fewer_strips_and_none_within_takes_the_squarest():
    assert placement.choose_fold([(4, 20.0, 10.0), (2, 10.0, 20.0)]) == (2, 10.0, 20.0)
    assert placement.choose_fold([(1, 100.0, 10.0), (2, 70.0, 20.0)]) == (2, 70.0, 20.0)
    assert placement.choose_fold([(2, 70.0, 20.0), (1, 100.0, 10.0)]) == (2, 70.0, 20.0)


def test_placer_gives_an_outline_for_each_fold_that_divides_and_draws(tmp_path):
    placer = placement.Placer(tmp_path)
    stack = model.Group("pfet_g5v0d10v5", 0.42, 20.0, {"MCB": 1}, 10)
    outlines = placer.outlines("vref_cascode_bias", stack)
    assert [fold for fold, _, _ in outlines] == [1, 2, 5, 10]
    widths = [width for _, width, _ in outlines]
    assert widths == sorted(widths, reverse=True)

    # A fold whose strips are shorter than the tiler draws is no candidate
    short = model.Group("nfet_g5v0d10v5", 2.5, 1.0, {"M10": 1}, 2)
    assert [fold for fold, _, _ in placer.outlines("vref_short", short)] == [1]


def test_placer_outlines_fail_on_a_refused_or_garbled_placement(tmp_path, monkeypatch):
    with pytest.raises(placement.PlacementError, match="unknown device"):
        placement.Placer(tmp_path / "a").outlines("vref_odd", model.Group("nokit_nfet", 2.5, 20.0, {"M9": 1}, 2))
    fake = tmp_path / "spotmatch"
    fake.write_text("#!/bin/sh\necho 'vref_bias: 3 x 3 slots, pitch 1.000 x 1.000 um'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("SPOTMATCH", str(fake))
    with pytest.raises(placement.PlacementError, match="exited with 0"):
        placement.Placer(tmp_path / "b").outlines("vref_bias", model.Group("nfet_05v0_nvt", 1.0, 20.0, {"M9": 1}, 2))


def test_every_stacked_group_of_the_sizing_takes_the_fold_the_placer_chooses(tmp_path):
    placer = placement.Placer(tmp_path)
    stacked = 0
    for name, (array, group) in committed_groups().items():
        if group.stack == 1:
            assert group.fold == 1, name
            continue
        fold, _, _ = placement.choose_fold(placer.outlines(array, model.Group(group.device, group.w, group.l,
                                                                              group.counts, group.stack)))
        assert group.fold == fold, name
        stacked += 1
    assert stacked == 3


def test_sizing_file_alive_bound_lies_between_dead_and_live():
    alive = tomllib.loads(SIZING.read_text())["alive"]
    assert alive["dead_max_a"] < alive["bound_a"] < alive["live_min_a"]


def test_rebuilt_sizing_matches_the_committed_one():
    # make analysis-check writes the rebuilt file; a missing one fails here
    assert REBUILT.is_file(), f"{REBUILT} is missing: run make analysis-check"
    committed = tomllib.loads(SIZING.read_text())["group"]
    rebuilt = tomllib.loads(REBUILT.read_text())["group"]
    assert rebuilt == committed


# The schematic's comparison reads the committed figures, so they are the analysis's
def test_rebuilt_predictions_match_the_committed_ones():
    assert REBUILT.is_file(), f"{REBUILT} is missing: run make analysis-check"
    committed = tomllib.loads(SIZING.read_text())["predicted"]
    rebuilt = tomllib.loads(REBUILT.read_text())["predicted"]
    assert set(rebuilt) == set(committed)
    for key, value in committed.items():
        assert rebuilt[key] == pytest.approx(value, rel=1e-3), key


def test_rebuilt_report_matches_the_committed_one():
    rebuilt = REBUILT.with_name("report.md")
    assert rebuilt.is_file(), f"{rebuilt} is missing: run make analysis-check"
    assert rebuilt.read_text() == REPORT.read_text()


# -- Headroom and line against ngspice -------------------------------------------------------------

@pytest.fixture(scope="module")
def cold_core(tmp_path_factory):
    path = ROOT / "build" / "analysis" / "sweeps" / "ss.csv"
    assert path.is_file(), f"{path} is missing: run make analysis-check"
    temps = np.array(sweep.TEMPERATURES, float)
    tables, _ = model.build_tables(fit.read(path), temps)
    kit = model.Kit("ss", tables, temps)
    design, cascode = committed_design(), committed_cascode()
    solution, found = sizing.cascoded(kit, design, cascode, sizing.LOW_SUPPLY)
    guess = {"a": float(solution.nodes["a"][0]), "x": float(solution.nodes["x"][0]),
             "vp": sizing.LOW_SUPPLY - float(found.vsg[0]), "vc": sizing.LOW_SUPPLY - float(found.bias[0])}
    folder = tmp_path_factory.mktemp("cascoded")
    measured = benches.run_real_core(design, cascode, "ss", -20, folder, guess)
    return kit, design, cascode, found, measured


def test_mirror_vsd_against_the_cascoded_core_in_ngspice(cold_core):
    kit, design, cascode, found, measured = cold_core
    for device in sizing.MIRROR_NAMES:
        assert float(found.mirror[device][0]) == pytest.approx(measured["mirror"][device], rel=0.10), device
    assert min(measured["mirror"].values()) >= sizing.HEADROOM_VT * float(kit.vt[0]) * 0.95


def test_line_against_the_cascoded_core_in_ngspice(cold_core):
    kit, design, cascode, found, measured = cold_core
    low = sizing.cascoded(kit, design, cascode, sizing.LOW_SUPPLY)[0].vref[0]
    high = sizing.cascoded(kit, design, cascode, sizing.HIGH_SUPPLY)[0].vref[0]
    line = abs(high - low) / ((high + low) / 2 * (sizing.HIGH_SUPPLY - sizing.LOW_SUPPLY)) * 100

    # The model reads about 27 % low here, since M11 also carries M8's substrate current at high VDS; 35 % still
    # catches the 1.7 times of the uncascoded reading.
    assert line == pytest.approx(measured["line"]["end"], rel=0.35)


def test_line_figures_of_a_known_sweep_and_a_broken_one():
    supply = np.arange(2.5, 5.5 + 1e-9, 0.5)
    vref = np.array([0.90, 0.91, 0.905, 0.90, 0.90, 0.90, 0.903])
    figures = benches.line_figures(supply, vref)
    mean = float(np.mean(vref))
    assert figures["end"] == pytest.approx(0.003 / (mean * 3) * 100)
    assert figures["range"] == pytest.approx(0.01 / (mean * 3) * 100)
    assert benches.line_figures(supply, vref[::-1])["range"] == pytest.approx(figures["range"])
    with pytest.raises(sweep.SweepError):
        benches.line_figures(supply, np.where(vref > 0.905, np.nan, vref))

# --------------------------------------------------------------------------------------------------
# test_vref_benches.py: the reference's decks on stand-in cells
# --------------------------------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from test_mirror_bench import MissingFigure, figure, figures, run_deck

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES   = Path(__file__).resolve().parent / "cases" / "vref"
DECKS   = ("iq", "tc", "line", "mc", "psrr", "startup")

# Guard bounds of every deck
VREF_LOW  = 0.4       # V
VREF_HIGH = 2.5       # V
IQ_ALIVE  = 25.25e-12 # A

# The decks' sweeps
TEMPS    = np.arange(-20.0, 80.0 + 1.0, 2.0)
SUPPLIES = np.linspace(2.5, 5.5, 61)


# -- Stand-in cell ---------------------------------------------------------------------------------

# vref(T, vdd) = v0 + slope (T - 27) + curve (T - t_turn)^2 + line (vdd - 3.3), iq from vdd to vss,
# and the two start-up pfets each carrying its own current
def stand_in(v0=0.9, slope=0.0, curve=0.0, t_turn=30.0, line=0.0, iq=10e-9, sense=40e-12, inject=10e-12,
             ports="vdd vss vref", startup=True, vdd=True):
    params = {
        "v0": v0, "slope": slope, "curve": curve, "t_turn": t_turn, "line": line,
        "iq": iq, "sense": sense, "inject": inject,
    }
    text = ".param " + " ".join(f"{name}={value:.12e}" for name, value in params.items()) + "\n"
    text += (CASES / "vref_standin.sp").read_text()
    text = text.replace(".subckt vref vdd vss vref", f".subckt vref {ports}")
    if not startup:
        text = "\n".join(line for line in text.splitlines()
                         if not re.match(r"(?i)^(xms\d|isense|iinject)\b", line)) + "\n"
    if not vdd:
        text = text.replace(".param vdd=3.3\n", "")
    return text


def vref_of(t, vdd, v0=0.9, slope=0.0, curve=0.0, t_turn=30.0, line=0.0):
    return v0 + slope * (t - 27.0) + curve * (t - t_turn) ** 2 + line * (vdd - 3.3)


def run(tmp_path, bench, cell):
    return run_deck(tmp_path, cell, BENCHES / f"{bench}.sp")


def assert_not_alive(run_, bench):
    assert run_.returncode == 0, run_.stderr
    assert f"{bench}: no figure, the reference is not alive" in run_.stdout, run_.stdout
    assert figures(run_.stdout) == {}, figures(run_.stdout)


# -- Decks -----------------------------------------------------------------------------------------

@pytest.mark.parametrize("bench", DECKS)
def test_deck_expects_the_cell(bench):
    text = (BENCHES / f"{bench}.sp").read_text()
    lower = text.lower()
    assert not re.search(r"^\s*\.(include|inc|lib|subckt|ic|nodeset)\b", lower, re.M)
    assert re.search(r"^xdut\s+vdd\s+0\s+vref\s+vref\s*$", lower, re.M)
    assert re.search(r"^\.param\s+cload=0\s*$", lower, re.M)
    assert re.search(r"^cload\s+vref\s+0\s+\{cload\}\s*$", lower, re.M)
    assert re.search(r"^set num_threads=1\s*$", lower, re.M)


# The decks and the analysis share one alive bound
GUARD = re.compile(r"^\s*if\s+\w+\s*>\s*(\S+)\s+and\s+\w+\s*<\s*(\S+)\s+and\s+\w+\s*>\s*(\S+)\s*$", re.M)


@pytest.mark.parametrize("bench", DECKS)
def test_guard_bounds(bench):
    sizing = tomllib.loads((ROOT / "analysis" / "sizing.toml").read_text())
    found = GUARD.findall((BENCHES / f"{bench}.sp").read_text())
    assert len(found) == 1, found
    low, high, current = map(float, found[0])
    assert (low, high) == (VREF_LOW, VREF_HIGH)
    assert current == pytest.approx(IQ_ALIVE, rel=1e-9)
    assert current == pytest.approx(sizing["alive"]["bound_a"], rel=0.001)


# -- iq --------------------------------------------------------------------------------------------

def test_iq_known_current(tmp_path):
    out = run(tmp_path, "iq", stand_in(iq=12e-9, sense=40e-12, inject=10e-12))
    total = 12e-9 + 50e-12
    assert figure(out, "iq_na") == pytest.approx(total * 1e9, rel=1e-6)
    assert figure(out, "vref_v") == pytest.approx(0.9, abs=1e-9)
    assert figure(out, "startup_pct") == pytest.approx(50e-12 / total * 100, rel=1e-3)


# The share adds both pfets, whichever carries more
@pytest.mark.parametrize("sense, inject", [(60e-12, 5e-12), (5e-12, 60e-12)], ids=["sense", "inject"])
def test_iq_share_both_pfets(tmp_path, sense, inject):
    out = run(tmp_path, "iq", stand_in(iq=10e-9, sense=sense, inject=inject))
    total = 10e-9 + sense + inject
    assert figure(out, "startup_pct") == pytest.approx(65e-12 / total * 100, rel=1e-3)


def test_iq_without_startup_gives_no_share(tmp_path):
    out = run(tmp_path, "iq", stand_in(startup=False))
    with pytest.raises(MissingFigure):
        figure(out, "startup_pct")


# -- Alive guard -----------------------------------------------------------------------------------

# 0.9 and 1.1 times each bound, each deck
GUARD_CASES = [
    ({"v0": 0.9 * VREF_LOW}, False),
    ({"v0": 1.1 * VREF_LOW}, True),
    ({"v0": 0.9 * VREF_HIGH}, True),
    ({"v0": 1.1 * VREF_HIGH}, False),
    ({"iq": 0.9 * IQ_ALIVE, "sense": 0.0, "inject": 0.0}, False),
    ({"iq": 1.1 * IQ_ALIVE, "sense": 0.0, "inject": 0.0}, True),
]
GUARD_IDS = ["vref_low_0.9", "vref_low_1.1", "vref_high_0.9", "vref_high_1.1", "iq_0.9", "iq_1.1"]


@pytest.mark.parametrize("bench", DECKS)
@pytest.mark.parametrize("params, alive", GUARD_CASES, ids=GUARD_IDS)
def test_alive_guard(tmp_path, bench, params, alive):
    # psrr's figure is in dB, so its stand-in needs an output that moves with the supply
    line = {"line": 1e-3} if bench == "psrr" else {}
    out = run(tmp_path, bench, stand_in(**params, **line))
    if alive:
        assert figures(out.stdout), out.stdout
    else:
        assert_not_alive(out, bench)


# The sweeps hold the guard at every point: dead at one end is dead
@pytest.mark.parametrize(
    "bench, params",
    [
        ("tc", {"v0": 0.45, "slope": 2e-3}),    # 0.356 V at -20 C
        ("tc", {"v0": 2.4, "slope": 2e-3}),     # 2.51 V at 80 C
        ("line", {"v0": 0.5, "line": 0.12}),    # 0.404 V at 2.5 V, 0.764 V at 5.5 V: alive
        ("line", {"v0": 0.45, "line": 0.12}),   # 0.354 V at 2.5 V
    ],
    ids=["tc_cold_low", "tc_hot_high", "line_alive", "line_low_end"],
)
def test_guard_over_the_sweep(tmp_path, bench, params):
    out = run(tmp_path, bench, stand_in(**params))
    values = vref_of(TEMPS, 3.3, **params) if bench == "tc" else vref_of(27.0, SUPPLIES, **params)
    if values.min() > VREF_LOW and values.max() < VREF_HIGH:
        assert figures(out.stdout), out.stdout
    else:
        assert_not_alive(out, bench)


# -- tc --------------------------------------------------------------------------------------------

def box_tc(values):
    return (values.max() - values.min()) / (values.mean() * 100.0) * 1e6


# Rising and falling, so that a swapped minimum and maximum shows
@pytest.mark.parametrize("slope", [50e-6, -50e-6], ids=["rising", "falling"])
def test_tc_linear(tmp_path, slope):
    out = run(tmp_path, "tc", stand_in(slope=slope))
    values = vref_of(TEMPS, 3.3, slope=slope)

    # Hand value: 5 mV over 100 C on 0.9 V, about 55.5 ppm/C
    assert figure(out, "tc_ppm") == pytest.approx(abs(slope) * 100 / (0.9 + slope * 3) / 100 * 1e6, rel=1e-6)
    assert figure(out, "tc_ppm") == pytest.approx(box_tc(values), rel=1e-6)
    assert figure(out, "vref_min_v") == pytest.approx(values.min(), abs=1e-9)
    assert figure(out, "vref_max_v") == pytest.approx(values.max(), abs=1e-9)


# A turn inside the range, up and down: the extremes are not both at the ends
@pytest.mark.parametrize("curve", [-2e-6, 2e-6], ids=["cap", "cup"])
def test_tc_turning(tmp_path, curve):
    params = {"slope": 0.0, "curve": curve, "t_turn": 40.0}
    out = run(tmp_path, "tc", stand_in(**params))
    values = vref_of(TEMPS, 3.3, **params)
    assert figure(out, "tc_ppm") == pytest.approx(box_tc(values), rel=1e-6)
    assert figure(out, "vref_min_v") == pytest.approx(values.min(), abs=1e-9)
    assert figure(out, "vref_max_v") == pytest.approx(values.max(), abs=1e-9)


# -- line ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("line", [2e-3, -2e-3], ids=["rising", "falling"])
def test_line_known(tmp_path, line):
    out = run(tmp_path, "line", stand_in(line=line))
    values = vref_of(27.0, SUPPLIES, line=line)

    # Hand value: 2 mV/V on about 0.9014 V, 0.222 %/V
    mean = values.mean()
    assert figure(out, "line_pct_v") == pytest.approx(abs(line) / mean * 100, rel=1e-6)
    assert figure(out, "vref_low_v") == pytest.approx(values[0], abs=1e-9)
    assert figure(out, "vref_high_v") == pytest.approx(values[-1], abs=1e-9)


# -- mc --------------------------------------------------------------------------------------------

def test_mc_prints_the_output(tmp_path):
    out = run(tmp_path, "mc", stand_in(v0=0.8765))
    assert figures(out.stdout) == {"vref_v": pytest.approx(0.8765, abs=1e-9)}


# -- Garbled input ---------------------------------------------------------------------------------

# ngspice stops on some, and on a port short the guard finds a dead cell
GARBLED = {
    "missing_port": {"ports": "vdd vref"},
    "no_vdd": {"vdd": False},
}


@pytest.mark.parametrize("bench", DECKS)
@pytest.mark.parametrize("case", [*GARBLED, "no_cell"])
def test_garbled_input_gives_no_figure(tmp_path, bench, case):
    cell = ".param vdd=3.3\n" if case == "no_cell" else stand_in(**GARBLED[case])
    out = run(tmp_path, bench, cell)
    assert figures(out.stdout) == {}, figures(out.stdout)

# --------------------------------------------------------------------------------------------------
# test_vref_dynamic.py: the reference's psrr and startup decks
# --------------------------------------------------------------------------------------------------

import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from test_mirror_bench import MissingFigure, figure, run_deck
from test_vref_benches import BENCHES, CASES, ROOT, assert_not_alive, run, stand_in

sys.path.insert(0, str(ROOT))

from analysis.sweep import library  # noqa: E402

NETLIST      = ROOT / "build" / "netlist" / "vref.spice"
PSRR         = BENCHES / "psrr.sp"
RIPPLE       = CASES / "psrr_ripple.sp"
PSRR_FIGURES = ("psrr_10hz_db", "psrr_1khz_db", "psrr_1mhz_db")

# Ripple fit, two whole periods after the first
FREQUENCY = 10.0  # Hz
FIT_FROM  = 0.1   # s
FIT_TO    = 0.3   # s


def limit(row):
    rows = tomllib.loads((ROOT / "signoff" / "vref.limits.toml").read_text())["spec"]
    return next(spec["max"] for spec in rows if spec["name"] == row)


# -- psrr on the stand-in --------------------------------------------------------------------------

# The stand-in's output moves by line V/V of supply at every frequency, one value each side of -40 dB
@pytest.mark.parametrize("line", [0.009, 0.011], ids=["under_40db", "over_40db"])
def test_psrr_known_line(tmp_path, line):
    out = run(tmp_path, "psrr", stand_in(line=line))
    hand = 20 * math.log10(line)
    assert (hand <= limit("psrr")) == (line < 0.01)
    for name in PSRR_FIGURES:
        assert figure(out, name) == pytest.approx(hand, abs=1e-4)


# -- psrr on the schematic against a ripple --------------------------------------------------------

def schematic_cell(corner="tt", vdd=3.3, temp=27):
    assert NETLIST.is_file(), f"{NETLIST}: no netlist (make netlist)"
    return "\n".join([
        f".lib {library()} {corner}",
        ".options gmin=1e-15 abstol=1e-16",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".include {NETLIST}",
        "",
    ])


# Offset, drift, sine and cosine at the ripple's frequency, by least squares
def amplitude(t, v):
    w = 2 * math.pi * FREQUENCY
    basis = np.column_stack([np.ones_like(t), t - t.mean(), np.sin(w * t), np.cos(w * t)])
    fit, *_ = np.linalg.lstsq(basis, v, rcond=None)
    return math.hypot(fit[2], fit[3])


# wrdata writes time and value for each vector: t, vref, t, vdd
def ripple_db(path):
    data = np.loadtxt(path)
    t = data[:, 0]
    window = (t >= FIT_FROM) & (t <= FIT_TO)
    points = window.sum()
    assert t[-1] >= FIT_TO and points > 500, f"{path}: {points} points to fit, the run ends at {t[-1]:g} s"
    return 20 * math.log10(amplitude(t[window], data[window, 1]) / amplitude(t[window], data[window, 3]))


def test_psrr_against_a_ripple(tmp_path):
    cell = schematic_cell()
    for folder in ("ac", "tran"):
        (tmp_path / folder).mkdir()
    with ThreadPoolExecutor(2) as pool:
        ac = pool.submit(run_deck, tmp_path / "ac", cell, PSRR)
        tran = pool.submit(run_deck, tmp_path / "tran", cell, RIPPLE)
        ac, tran = ac.result(), tran.result()
    assert tran.returncode == 0, tran.stdout[-2000:] + tran.stderr[-2000:]
    assert figure(ac, "psrr_10hz_db") == pytest.approx(ripple_db(tmp_path / "tran" / "ripple.txt"), abs=1.0)


# -- startup on a programmed stand-in --------------------------------------------------------------

# settle(t) is the output's error as a fraction of v0 from the ramp's end on
def startup_cell(settle, v0=0.9, iq=10e-9, ports="vdd vss vref"):
    text = f".param v0={v0:.12e} iq={iq:.12e}\n.func settle(t) {{{settle}}}\n"
    text += (CASES / "vref_startup_standin.sp").read_text()
    return text.replace(".subckt vref vdd vss vref", f".subckt vref {ports}")


# ngspice's pwl() carries its last slope on past its last point, so each shape ends flat at 1 s.
def held(error, until=20.5e-3):
    return f"pwl(t, 0, {error:g}, {until:g}, {error:g}, {until + 1.5e-3:g}, 0, 1, 0)"


# Flat-topped, so that the run's steps land on the peak
def bump(at, height):
    corners = (at - 1e-3, 0), (at - 0.5e-3, height), (at + 0.5e-3, height), (at + 1e-3, 0)
    return "pwl(t, 0, 0, " + ", ".join(f"{x:g}, {y:g}" for x, y in corners) + ", 1, 0)"


# Error held across 20 ms, just past and just under the row, high and low
@pytest.mark.parametrize(
    "error", [0.0101, -0.0101, 0.0099, -0.0099], ids=["past_high", "past_low", "under_high", "under_low"]
)
def test_startup_error_at_20ms(tmp_path, error):
    out = run(tmp_path, "startup", startup_cell(held(error)))
    settle = figure(out, "settle_err_pct")
    assert settle == pytest.approx(abs(error) * 100, abs=1e-6)
    assert (settle <= limit("startup")) == (abs(error) < 0.01)
    assert figure(out, "vref_dc_v") == pytest.approx(0.9, abs=1e-9)


# A tail through 1.01 % at 20 ms, decaying with 2 ms. The window of max and min starts one step past
# 20 ms, where this tail reads 0.9975 %, so the point at 20 ms must count on its own.
def test_startup_decaying_tail_past_the_row(tmp_path):
    out = run(tmp_path, "startup", startup_cell("0.0101 * exp(-(t - 20m) / 2m)"))
    assert figure(out, "settle_err_pct") == pytest.approx(1.01, abs=1e-3)


# Settled at 20 ms, then bumps of unequal size, either one the worst
@pytest.mark.parametrize(
    "settle, worst",
    [
        (bump(30e-3, 0.015), 1.5),
        (bump(30e-3, -0.015), 1.5),
        (f"{bump(25e-3, 0.012)} + {bump(33e-3, -0.016)}", 1.6),
        (f"{bump(25e-3, 0.016)} + {bump(33e-3, -0.012)}", 1.6),
    ],
    ids=["overshoot", "undershoot", "low_worst", "high_worst"],
)
def test_startup_late_bumps(tmp_path, settle, worst):
    out = run(tmp_path, "startup", startup_cell(settle))
    assert figure(out, "settle_err_pct") == pytest.approx(worst, abs=1e-6)


# Live at the held supply, yet stuck at 0 V after the ramp
def test_startup_never_starts(tmp_path):
    out = run(tmp_path, "startup", startup_cell("-1"))
    assert figure(out, "settle_err_pct") == pytest.approx(100.0, abs=1e-6)


def test_startup_dead_gives_no_figure(tmp_path):
    assert_not_alive(run(tmp_path, "startup", startup_cell("0", v0=0.3)), "startup")


def test_startup_missing_port_gives_no_figure(tmp_path):
    out = run(tmp_path, "startup", startup_cell("0", ports="vdd vss"))
    with pytest.raises(MissingFigure):
        figure(out, "settle_err_pct")


# The output leaves sqrt()'s range at 30 ms, and the transient stops there with an error
def test_startup_aborted_run_gives_no_figure(tmp_path):
    out = run(tmp_path, "startup", startup_cell("1e-4 * sqrt(30m - t)"))
    assert out.returncode != 0
    with pytest.raises(MissingFigure):
        figure(out, "settle_err_pct")

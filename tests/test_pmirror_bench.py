# --------------------------------------------------------------------------------------------------
# test_pmirror_bench.py: the pfet mirror deck's arithmetic on a stand-in
# --------------------------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

import test_mirror_bench as mirror_bench
from test_mirror_bench import DeckMisses, MissingFigure, figure, figures

DECK = Path(__file__).resolve().parent.parent / "benches" / "pmirror1234.sp"
NOT_ALIVE = "pmirror1234: no figure, the mirror is not alive"
IIN = 1e-9  # A, the deck's Iin
VDD = 3.3
PORTS = "g o2 o3 o4 vdd"


# -- Stand-in cell ---------------------------------------------------------------------------------

# vsg in V, e = (e_B, e_C, e_D) as fractions, leak in A from g to node 0, rd4 in ohm from vdd to o4
def stand_in(vsg=0.9, e=(0.0, 0.0, 0.0), leak=0.0, ports=PORTS, ma=True, rd4=None, extra=""):
    ra = vsg / (IIN + leak)  # ohm, Ra feeds Iin and the leak
    lines = [f".param vdd={VDD}", f".subckt pmirror1234 {ports}"]

    # MA, VSG = Ra x I(Ra)
    if ma:
        lines.append(f"Ra vdd g {ra:.12e}")

    # Leak to node 0, global inside a subcircuit
    if leak:
        lines.append(f"Ileak g 0 {leak:.12e}")

    # MB, MC, MD, I_k = k (1 + e_k) I(Ra), out of vdd into each drain
    for k, name, ek in zip((2, 3, 4), ("o2", "o3", "o4"), e):
        if name in ports.split():
            lines.append(f"G{name} vdd {name} vdd g {k * (1 + ek) / ra:.12e}")

    # MD's output conductance
    if rd4:
        lines.append(f"Rd4 vdd o4 {rd4:.12e}")

    lines += [extra, ".ends"]
    return "\n".join(lines) + "\n"


# -- Deck runs -------------------------------------------------------------------------------------

def run_deck(tmp_path, cell):
    return mirror_bench.run_deck(tmp_path, cell, DECK)


def assert_not_alive(run):
    mirror_bench.assert_not_alive(run, NOT_ALIVE)


def test_deck_expects_the_cell():
    text = DECK.read_text().lower()
    assert not re.search(r"^\s*\.(include|inc|lib|subckt)\b", text, re.M)
    assert re.search(r"^xdut g o2 o3 o4 vdd pmirror1234\s*$", text, re.M)


# -- Ratio figures ---------------------------------------------------------------------------------

def test_known_error_mb(tmp_path):
    run = run_deck(tmp_path, stand_in(e=(0.003, 0.0, 0.0)))
    assert figure(run, "ratio_err_pct") == pytest.approx(0.3, abs=1e-3)
    assert figure(run, "ratio_b") == pytest.approx(1.003, abs=1e-6)
    assert figure(run, "ratio_c") == pytest.approx(1.0, abs=1e-6)
    assert figure(run, "ratio_d") == pytest.approx(1.0, abs=1e-6)
    assert figure(run, "vsg_v") == pytest.approx(0.9, abs=1e-6)


@pytest.mark.parametrize(
    "e, worst",
    [
        ((0.002, 0.0, -0.004), 0.4),
        ((-0.004, 0.0, 0.002), 0.4),
        ((0.001, -0.005, 0.002), 0.5),
    ],
    ids=["B+0.2_D-0.4", "B-0.4_D+0.2", "C-0.5"],
)
def test_worst_is_picked(tmp_path, e, worst):
    run = run_deck(tmp_path, stand_in(e=e))
    assert figure(run, "ratio_err_pct") == pytest.approx(worst, abs=1e-3)


# -- m VT, by hand -----------------------------------------------------------------------------------

# Ra is ohmic, so I = VSG / Ra and ID / gm = VSG. The deck's 5 % steps of Iin give
# ln(1.05 / 0.95) / (0.1 VSG) for (gm + gds) / ID. Rd4 adds VSD / Rd4 to MD; the deck raises MD's
# VSD by 5 % of VSG, so gds / ID = ln((4 I + 1.05 VSG / Rd4) / (4 I + VSG / Rd4)) / (0.05 VSG).
# A step that lowered VSD instead would make gds / ID negative and mvt_mv about 15 % low.
def test_mvt_matches_the_hand_calculation(tmp_path):
    vsg, rd4 = 0.9, 0.9 / (0.4 * IIN)
    run = run_deck(tmp_path, stand_in(vsg=vsg, rd4=rd4))
    gm_gds = math.log(1.05 / 0.95) / (0.1 * vsg)
    i4 = 4 * IIN
    gds = math.log((i4 + 1.05 * vsg / rd4) / (i4 + vsg / rd4)) / (0.05 * vsg)
    assert figure(run, "mvt_mv") == pytest.approx(1000 / (gm_gds - gds), rel=1e-3)
    assert figure(run, "ratio_d") == pytest.approx(1.1, abs=1e-6)


# -- Alive guard -----------------------------------------------------------------------------------

@pytest.mark.parametrize("vsg, alive", [(0.19, False), (0.21, True), (2.49, True), (2.51, False)])
def test_alive_guard_vsg(tmp_path, vsg, alive):
    run = run_deck(tmp_path, stand_in(vsg=vsg))
    if alive:
        assert figure(run, "vsg_v") == pytest.approx(vsg, abs=1e-6)
    else:
        assert_not_alive(run)


@pytest.mark.parametrize(
    "leak, alive",
    [(0.011e-9, False), (0.009e-9, True), (-0.011e-9, False), (-0.009e-9, True)],
    ids=["high1.1pct", "high0.9pct", "low1.1pct", "low0.9pct"],
)
def test_alive_guard_ima(tmp_path, leak, alive):
    run = run_deck(tmp_path, stand_in(leak=leak))
    if alive:
        assert figure(run, "ratio_err_pct") == pytest.approx(0.0, abs=1e-3)
    else:
        assert_not_alive(run)


# -- Garbled input ---------------------------------------------------------------------------------

@pytest.mark.parametrize(
    "cell",
    [
        stand_in(ports="g o2 o3 vdd"),
        f".param vdd={VDD}\n",
        stand_in(ma=False),
        stand_in().replace(f".param vdd={VDD}\n", ""),
    ],
    ids=["missing_port", "no_cell", "ma_open", "no_vdd"],
)
def test_garbled_input_gives_no_figure(tmp_path, cell):
    run = run_deck(tmp_path, cell)
    assert run.returncode != 0, run.stdout
    with pytest.raises(MissingFigure):
        figure(run, "ratio_err_pct")


# -- Listed miss -----------------------------------------------------------------------------------

# As in the nfet bench, each output follows v(g), so a leak between g and an output carries 0 A
@pytest.mark.xfail(
    strict=True,
    raises=DeckMisses,
    reason="matched VSD: a g-o_k leak carries 0 A in this bench, so ratio_err_pct stays 0",
)
def test_g_to_output_leak_is_flagged(tmp_path):
    run = run_deck(tmp_path, stand_in(extra="Rleak g o2 1e6"))
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    if "ratio_err_pct" in found and found["ratio_err_pct"] <= 0.5:
        raise DeckMisses(f"ratio_err_pct = {found['ratio_err_pct']} with a 1 Mohm g-o2 leak")

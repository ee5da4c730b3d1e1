# --------------------------------------------------------------------------------------------------
# test_pmirror_bench.py: the pfet mirror deck on a stand-in and the built cell
# --------------------------------------------------------------------------------------------------

import math
import re

import pytest

import test_mirror_bench as mirror_bench
from test_mirror_bench import (
    ROOT,
    VDS_HIGH,
    VDS_LOW,
    MissingFigure,
    error_line,
    figure,
    kit_lines,
    row_max,
    run_unit,
)

DECK = ROOT / "benches" / "pmirror1234.sp"
NETLIST = ROOT / "build" / "arrays" / "pmirror1234.spice"
NOT_ALIVE = "pmirror1234: no figure, the mirror is not alive"
IIN = 1e-9  # A, the deck's Iin
VDD = 3.3
PORTS = "g o2 o3 o4 vdd"
DRAIN_FIGURES = ("ratio_vsd_low_pct", "ratio_vsd_high_pct", "ratio_vsd_pct")


# -- Stand-in cell ---------------------------------------------------------------------------------

# vsg in V, e = (e_B, e_C, e_D) as fractions, leak in A from g to node 0, rd4 in ohm from vdd to o4,
# slope = (s_B, s_C, s_D) in 1/V, each adding k s_k Iin (VSD - VSG) to its output
def stand_in(vsg=0.9, e=(0.0, 0.0, 0.0), leak=0.0, ports=PORTS, ma=True, rd4=None,
             slope=(0.0, 0.0, 0.0), extra=""):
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

    # Output conductance, 0 A at matched VSD
    for k, name, sk in zip((2, 3, 4), ("o2", "o3", "o4"), slope):
        if sk and name in ports.split():
            lines.append(f"G{name}sd vdd {name} g {name} {k * sk * IIN:.12e}")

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
# A step that lowered VSD instead would make gds / ID negative and m_vt_mv about 15 % low.
def test_m_vt_matches_the_hand_calculation(tmp_path):
    vsg, rd4 = 0.9, 0.9 / (0.4 * IIN)
    run = run_deck(tmp_path, stand_in(vsg=vsg, rd4=rd4))
    gm_gds = math.log(1.05 / 0.95) / (0.1 * vsg)
    i4 = 4 * IIN
    gds = math.log((i4 + 1.05 * vsg / rd4) / (i4 + vsg / rd4)) / (0.05 * vsg)
    assert figure(run, "m_vt_mv") == pytest.approx(1000 / (gm_gds - gds), rel=1e-3)
    assert figure(run, "ratio_d") == pytest.approx(1.1, abs=1e-6)


# -- Ratios at VSD unlike the diode's --------------------------------------------------------------

# MD with gds / ID = 0.1 /V reads 0.1 x (0.5 - 0.9) = -4 % and 0.1 x (4.5 - 0.9) = 36 %; MB with
# -0.02 /V at VSG = 0.7 V reads 0.4 % and -7.6 %. Outputs held 0.5 and 4.5 V above vdd would read
# neither.
@pytest.mark.parametrize(
    "vsg, slope, low, high",
    [
        (0.9, (0.0, 0.0, 0.1), -4.0, 36.0),
        (0.7, (-0.02, 0.0, 0.0), 0.4, -7.6),
    ],
    ids=["D_0.1_per_V", "B_-0.02_per_V"],
)
def test_ratio_vsd_by_hand(tmp_path, vsg, slope, low, high):
    run = run_deck(tmp_path, stand_in(vsg=vsg, slope=slope))
    assert figure(run, "ratio_vsd_low_pct") == pytest.approx(low, abs=1e-4)
    assert figure(run, "ratio_vsd_high_pct") == pytest.approx(high, abs=1e-4)
    assert figure(run, "ratio_vsd_pct") == pytest.approx(max(abs(low), abs(high)), abs=1e-4)
    assert figure(run, "ratio_err_pct") == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("scale, flagged", [(1.01, True), (0.99, False)], ids=["past", "inside"])
def test_ratio_vsd_row_limit(tmp_path, scale, flagged):
    limit = row_max("pmirror_ratio_vsd")
    slope = scale * limit / 100 / (VDS_HIGH - 0.9)
    run = run_deck(tmp_path, stand_in(slope=(0.0, 0.0, slope)))
    worst = figure(run, "ratio_vsd_pct")
    assert worst == pytest.approx(scale * limit, rel=1e-4)
    assert (worst > limit) == flagged


@pytest.mark.parametrize("unit", [0, 1, 2], ids=["MB", "MC", "MD"])
@pytest.mark.parametrize(
    "pair, low, high",
    [((-0.03, 0.01), -3.0, 2.0), ((0.01, -0.03), 2.0, -3.0)],
    ids=["low_worse", "high_worse"],
)
def test_worst_vsd_is_picked(tmp_path, unit, pair, low, high):
    lines = [error_line(0.02, 0.02, 0.9)] * 3
    lines[unit] = error_line(*pair, 0.9)
    e, slope = zip(*lines)
    run = run_deck(tmp_path, stand_in(e=e, slope=slope))
    assert figure(run, "ratio_vsd_low_pct") == pytest.approx(low, abs=1e-4)
    assert figure(run, "ratio_vsd_high_pct") == pytest.approx(high, abs=1e-4)
    assert figure(run, "ratio_vsd_pct") == pytest.approx(3.0, abs=1e-4)


# -- Ratios at VSD on the built cell ---------------------------------------------------------------

# The deck on pmirror1234 against one unit with its gate on a 1 nA diode and its drain 0.5 and 4.5 V
# below vdd
def test_ratio_vsd_against_a_single_unit(tmp_path):
    assert NETLIST.is_file(), f"{NETLIST}: no netlist, make views builds it"
    bench = tmp_path / "bench"
    bench.mkdir()
    run = run_deck(bench, "\n".join(kit_lines() + [f".param vdd={VDD}", f".include {NETLIST}", ""]))

    device = "sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=20 mult=1 m=1"
    unit = run_unit(tmp_path, [
        "* one unit of pmirror1234 against its diode",
        *kit_lines(),
        f"Vsup vdd 0 {VDD}",
        f"Xdiode g g vdd vdd {device}",
        f"Xunit d g vdd vdd {device}",
        "Iin g 0 1n",
        f"Vd d 0 {VDD - VDS_LOW:g}",
        ".control",
        "set num_threads=1",
        "op",
        "let unit_low_pct = (i(Vd) / 1e-9 - 1) * 100",
        "print unit_low_pct",
        f"alter Vd dc = {VDD - VDS_HIGH:g}",
        "op",
        "let unit_high_pct = (i(Vd) / 1e-9 - 1) * 100",
        "print unit_high_pct",
        ".endc",
    ])

    low, high = figure(unit, "unit_low_pct"), figure(unit, "unit_high_pct")
    assert low < 0 < high
    assert figure(run, "ratio_vsd_low_pct") == pytest.approx(low, rel=1e-3)
    assert figure(run, "ratio_vsd_high_pct") == pytest.approx(high, rel=1e-3)
    assert figure(run, "ratio_vsd_pct") == pytest.approx(max(-low, high), rel=1e-3)


# -- Alive guard -----------------------------------------------------------------------------------

@pytest.mark.parametrize("vsg, alive", [(0.19, False), (0.21, True), (2.49, True), (2.51, False)])
def test_alive_guard_vsg(tmp_path, vsg, alive):
    run = run_deck(tmp_path, stand_in(vsg=vsg))
    if alive:
        assert figure(run, "vsg_v") == pytest.approx(vsg, abs=1e-6)
        assert figure(run, "ratio_vsd_pct") == pytest.approx(0.0, abs=1e-3)
    else:
        assert_not_alive(run)


@pytest.mark.parametrize(
    "leak, alive",
    [(0.011e-9, False), (0.009e-9, True), (-0.011e-9, False), (-0.009e-9, True)],
    ids=["high1.1pct", "high0.9pct", "low1.1pct", "low0.9pct"],
)
def test_alive_guard_current_ma(tmp_path, leak, alive):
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
    for name in ("ratio_err_pct",) + DRAIN_FIGURES:
        with pytest.raises(MissingFigure):
            figure(run, name)


# A B source out of its range at one drain voltage fails that op alone. ngspice goes on after it, so
# the missing figures are what shows it.
@pytest.mark.parametrize(
    "drain, side", [(VDD - VDS_LOW, "low"), (VDD - VDS_HIGH, "high")], ids=["low", "high"]
)
def test_failed_drain_op_gives_no_figure(tmp_path, drain, side):
    fail = f"Bfail vdd o2 I = 1e-12 * sqrt(abs(v(o2) - ({drain:g})) - 0.01)"
    run = run_deck(tmp_path, stand_in(extra=fail))
    assert "simulation(s) aborted" in run.stdout + run.stderr
    assert figure(run, "vsg_v") == pytest.approx(0.9, abs=1e-3)
    for name in ("ratio_vsd_" + side + "_pct", "ratio_vsd_pct"):
        with pytest.raises(MissingFigure):
            figure(run, name)


# -- Leak from g to an output ----------------------------------------------------------------------

# As in the nfet bench the leak carries 0 A at matched VSD. With o2 0.5 V below vdd it and Ra's
# 900 Mohm put VSG at 0.500444 V, so 0.444 nA flows from o2 into g and MA keeps 0.556 nA. MB's
# 1.112 nA less the leak reads -66.6 % on 2 I_MA = 2 nA.
def test_g_to_output_leak_is_flagged(tmp_path):
    run = run_deck(tmp_path, stand_in(extra="Rleak g o2 1e6"))
    assert run.returncode == 0, run.stderr
    assert figure(run, "ratio_err_pct") <= row_max("pmirror_ratio_err")

    ra, rleak = 0.9 / IIN, 1e6
    vsg = (IIN + VDS_LOW / rleak) / (1 / ra + 1 / rleak)
    leak = (vsg - VDS_LOW) / rleak
    low = ((2 * vsg / ra - leak) / (2 * IIN) - 1) * 100
    assert figure(run, "ratio_vsd_low_pct") == pytest.approx(low, rel=1e-3)
    assert figure(run, "ratio_vsd_pct") > row_max("pmirror_ratio_vsd")

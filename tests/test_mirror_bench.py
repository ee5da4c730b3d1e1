# --------------------------------------------------------------------------------------------------
# test_mirror_bench.py: the mirror deck on a stand-in and the built cell
# --------------------------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "mirror1234.sp"
ARRAYS = ROOT / "signoff" / "arrays.toml"
NETLIST = ROOT / "build" / "arrays" / "nmirror1234.spice"
NOT_ALIVE = "mirror1234: no figure, the mirror is not alive"
IIN = 1e-9  # A, the deck's Iin
PORTS = "g o2 o3 o4 vss"
VDS_LOW = 0.5  # V, the outputs' VDS away from v(g), their VSD in the pfet bench
VDS_HIGH = 4.5
DRAIN_FIGURES = ("ratio_vds_low_pct", "ratio_vds_high_pct", "ratio_vds_pct")


# -- Reading figures -------------------------------------------------------------------------------

# Anchored at both ends, so ngspice's "Doing analysis at TEMP = 27.000000 ..." is no figure
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s+=\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class MissingFigure(AssertionError):
    pass


def figures(stdout):
    return {m.group(1): float(m.group(2)) for m in map(FIGURE.match, stdout.splitlines()) if m}


# Absent is a failure, never 0
def figure(run, name):
    found = figures(run.stdout)
    if name not in found:
        raise MissingFigure(
            f"no '{name} = number' line (rc {run.returncode})\n"
            f"stdout:\n{run.stdout[-2000:]}\nstderr:\n{run.stderr[-2000:]}"
        )
    return found[name]


# -- Specification rows ----------------------------------------------------------------------------

def row_max(name):
    rows = [row for row in tomllib.loads(ARRAYS.read_text())["spec"] if row["name"] == name]
    assert len(rows) == 1, f"{len(rows)} rows named {name} in {ARRAYS}"
    return rows[0]["max"]


# -- Stand-in cell ---------------------------------------------------------------------------------

# Offset e and slope s (1/V) of a unit's error e + s (V - v(g)) that reads low and high at the
# deck's two drain voltages, for vg the diode's VGS (VSG in the pfet bench)
def error_line(low, high, vg):
    slope = (high - low) / (VDS_HIGH - VDS_LOW)
    return low - slope * (VDS_LOW - vg), slope


# vg in V, e = (e_B, e_C, e_D) as fractions, leak in A from g to node 0 (negative into g),
# slope = (s_B, s_C, s_D) in 1/V, each adding k s_k Iin (v(o_k) - v(g)) to its output
def stand_in(vg=0.63, e=(0.0, 0.0, 0.0), leak=0.0, ports=PORTS, ma=True, slope=(0.0, 0.0, 0.0),
             extra=""):
    ra = vg / (IIN - leak)  # ohm, Ra carries Iin less the leak
    lines = [".param vdd=3.3", f".subckt nmirror1234 {ports}"]

    # MA, v(g) = Ra x I(Ra)
    if ma:
        lines.append(f"Ra g vss {ra:.12e}")

    # Leak to node 0, global inside a subcircuit
    if leak:
        lines.append(f"Ileak g 0 {leak:.12e}")

    # MB, MC, MD, I_k = k (1 + e_k) I(Ra)
    for k, name, ek in zip((2, 3, 4), ("o2", "o3", "o4"), e):
        if name in ports.split():
            lines.append(f"G{name} {name} vss g vss {k * (1 + ek) / ra:.12e}")

    # Output conductance, 0 A at matched VDS
    for k, name, sk in zip((2, 3, 4), ("o2", "o3", "o4"), slope):
        if sk and name in ports.split():
            lines.append(f"G{name}ds {name} vss {name} g {k * sk * IIN:.12e}")

    lines += [extra, ".ends"]
    return "\n".join(lines) + "\n"


# -- Deck runs -------------------------------------------------------------------------------------

# Cell and vdd inserted before the deck's last .end
def deck_with(cell, deck=DECK):
    lines = deck.read_text().splitlines(keepends=True)
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".end"]
    assert ends, "the deck has no .end line"
    i = ends[-1]
    return "".join(lines[:i]) + cell + "".join(lines[i:])


def run_deck(tmp_path, cell, deck=DECK):
    (tmp_path / "bench.sp").write_text(deck_with(cell, deck))
    env = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(tmp_path))  # no user .spiceinit
    return subprocess.run(
        ["ngspice", "-b", "bench.sp"], cwd=tmp_path, env=env, capture_output=True, text=True, timeout=120
    )


def assert_not_alive(run, said=NOT_ALIVE):
    # Guard's line at rc 0, not an ngspice error
    assert run.returncode == 0, run.stderr
    assert said in run.stdout, run.stdout
    assert figures(run.stdout) == {}, figures(run.stdout)


# -- Tool and deck ---------------------------------------------------------------------------------

def test_ngspice_45():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=30).stdout
    assert "ngspice-45" in out, out


def test_deck_expects_the_cell():
    # The cell and vdd come from outside, so adding them changes no line of the deck.
    text = DECK.read_text().lower()
    assert not re.search(r"^\s*\.(include|inc|lib|subckt)\b", text, re.M)
    assert re.search(r"^xdut g o2 o3 o4 vss nmirror1234\s*$", text, re.M)


# -- Ratio figures ---------------------------------------------------------------------------------

def test_known_error_mb(tmp_path):
    run = run_deck(tmp_path, stand_in(e=(0.003, 0.0, 0.0)))
    assert figure(run, "ratio_err_pct") == pytest.approx(0.3, abs=1e-3)
    assert figure(run, "ratio_b") == pytest.approx(1.003, abs=1e-6)
    assert figure(run, "ratio_c") == pytest.approx(1.0, abs=1e-6)
    assert figure(run, "ratio_d") == pytest.approx(1.0, abs=1e-6)
    assert figure(run, "vg_v") == pytest.approx(0.63, abs=1e-6)


@pytest.mark.parametrize(
    "e, worst",
    [
        ((0.002, 0.0, -0.004), 0.4),  # MD carries it, negative
        ((-0.004, 0.0, 0.002), 0.4),  # MB carries it, negative
        ((0.001, -0.005, 0.002), 0.5),  # MC carries it
    ],
    ids=["B+0.2_D-0.4", "B-0.4_D+0.2", "C-0.5"],
)
def test_worst_is_picked(tmp_path, e, worst):
    run = run_deck(tmp_path, stand_in(e=e))
    assert figure(run, "ratio_err_pct") == pytest.approx(worst, abs=1e-3)


def test_ratio_d(tmp_path):
    run = run_deck(tmp_path, stand_in(e=(0.0, 0.0, -0.01)))
    assert figure(run, "ratio_d") == pytest.approx(0.99, abs=1e-6)
    assert figure(run, "ratio_err_pct") == pytest.approx(1.0, abs=1e-3)


# -- Ratios at VDS unlike the diode's --------------------------------------------------------------

# MD with gds / ID = 0.02 /V reads 0.02 x (0.5 - 0.63) = -0.26 % and 0.02 x (4.5 - 0.63) = 7.74 %.
# MB with -0.01 /V at v(g) = 0.7 V reads 0.2 % and -3.8 %. Outputs held at -0.5 and -4.5 V, or a
# drain step twice the size, would read neither.
@pytest.mark.parametrize(
    "vg, slope, low, high",
    [
        (0.63, (0.0, 0.0, 0.02), -0.26, 7.74),
        (0.70, (-0.01, 0.0, 0.0), 0.2, -3.8),
    ],
    ids=["D_0.02_per_V", "B_-0.01_per_V"],
)
def test_ratio_vds_by_hand(tmp_path, vg, slope, low, high):
    run = run_deck(tmp_path, stand_in(vg=vg, slope=slope))
    assert figure(run, "ratio_vds_low_pct") == pytest.approx(low, abs=1e-4)
    assert figure(run, "ratio_vds_high_pct") == pytest.approx(high, abs=1e-4)
    assert figure(run, "ratio_vds_pct") == pytest.approx(max(abs(low), abs(high)), abs=1e-4)
    assert figure(run, "ratio_err_pct") == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("scale, flagged", [(1.01, True), (0.99, False)], ids=["past", "inside"])
def test_ratio_vds_row_limit(tmp_path, scale, flagged):
    limit = row_max("ratio_vds")
    slope = scale * limit / 100 / (VDS_HIGH - 0.63)
    run = run_deck(tmp_path, stand_in(slope=(0.0, 0.0, slope)))
    worst = figure(run, "ratio_vds_pct")
    assert worst == pytest.approx(scale * limit, rel=1e-4)
    assert (worst > limit) == flagged


# One unit is off most at one drain voltage and the other two at the other, each with its sign
@pytest.mark.parametrize("unit", [0, 1, 2], ids=["MB", "MC", "MD"])
@pytest.mark.parametrize(
    "pair, low, high",
    [((-0.03, 0.01), -3.0, 2.0), ((0.01, -0.03), 2.0, -3.0)],
    ids=["low_worse", "high_worse"],
)
def test_worst_vds_is_picked(tmp_path, unit, pair, low, high):
    lines = [error_line(0.02, 0.02, 0.63)] * 3
    lines[unit] = error_line(*pair, 0.63)
    e, slope = zip(*lines)
    run = run_deck(tmp_path, stand_in(e=e, slope=slope))
    assert figure(run, "ratio_vds_low_pct") == pytest.approx(low, abs=1e-4)
    assert figure(run, "ratio_vds_high_pct") == pytest.approx(high, abs=1e-4)
    assert figure(run, "ratio_vds_pct") == pytest.approx(3.0, abs=1e-4)


# -- Ratios at VDS on the built cell ---------------------------------------------------------------

# PDK_ROOT unset fails by KeyError, never a skip
def kit_lines(corner="tt", temp=27):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert library.is_file(), f"{library}: no such library"
    return [f".lib {library} {corner}", ".options gmin=1e-15 abstol=1e-16", f".temp {temp}"]


def run_unit(tmp_path, lines):
    folder = tmp_path / "unit"
    folder.mkdir()
    (tmp_path / "unit.sp").write_text("\n".join(lines + [".end", ""]))
    return run_deck(folder, "", tmp_path / "unit.sp")


# The deck on nmirror1234 against one unit with its gate on a 1 nA diode, drain at 0.5 and 4.5 V
def test_ratio_vds_against_a_single_unit(tmp_path):
    assert NETLIST.is_file(), f"{NETLIST}: no netlist, make views builds it"
    bench = tmp_path / "bench"
    bench.mkdir()
    run = run_deck(bench, "\n".join(kit_lines() + [".param vdd=3.3", f".include {NETLIST}", ""]))

    device = "sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=20 mult=1 m=1"
    unit = run_unit(tmp_path, [
        "* one unit of nmirror1234 against its diode",
        *kit_lines(),
        f"Xdiode g g 0 0 {device}",
        f"Xunit d g 0 0 {device}",
        "Iin 0 g 1n",
        f"Vd d 0 {VDS_LOW}",
        ".control",
        "set num_threads=1",
        "op",
        "let unit_low_pct = (-i(Vd) / 1e-9 - 1) * 100",
        "print unit_low_pct",
        f"alter Vd dc = {VDS_HIGH}",
        "op",
        "let unit_high_pct = (-i(Vd) / 1e-9 - 1) * 100",
        "print unit_high_pct",
        ".endc",
    ])

    low, high = figure(unit, "unit_low_pct"), figure(unit, "unit_high_pct")
    assert low < 0 < high
    assert figure(run, "ratio_vds_low_pct") == pytest.approx(low, rel=1e-3)
    assert figure(run, "ratio_vds_high_pct") == pytest.approx(high, rel=1e-3)
    assert figure(run, "ratio_vds_pct") == pytest.approx(max(-low, high), rel=1e-3)


# -- Alive guard -----------------------------------------------------------------------------------

@pytest.mark.parametrize("vg, alive", [(0.19, False), (0.21, True), (2.49, True), (2.51, False)])
def test_alive_guard_vg(tmp_path, vg, alive):
    run = run_deck(tmp_path, stand_in(vg=vg))
    if alive:
        assert figure(run, "vg_v") == pytest.approx(vg, abs=1e-6)
        assert figure(run, "ratio_err_pct") == pytest.approx(0.0, abs=1e-3)
        assert figure(run, "ratio_vds_pct") == pytest.approx(0.0, abs=1e-3)
    else:
        assert_not_alive(run)


# Iin forces 1 nA into g, and the deck reads I_MA as i(Vss) less the outputs. By KCL that is the
# cell's current from g, 1 nA whatever MA does, unless current leaves the cell by node 0. So only a
# source between g and node 0 moves I_MA, low when it draws from g and high when it feeds g.
@pytest.mark.parametrize(
    "leak, alive",
    [(0.011e-9, False), (0.009e-9, True), (-0.011e-9, False), (-0.009e-9, True)],
    ids=["low1.1pct", "low0.9pct", "high1.1pct", "high0.9pct"],
)
def test_alive_guard_current_ma(tmp_path, leak, alive):
    run = run_deck(tmp_path, stand_in(leak=leak))
    if alive:
        # Outputs follow Ra's current, not Iin, so the ratios stay 1
        assert figure(run, "ratio_err_pct") == pytest.approx(0.0, abs=1e-3)
        for name in ("ratio_b", "ratio_c", "ratio_d"):
            assert figure(run, name) == pytest.approx(1.0, abs=1e-6)
        assert figure(run, "vg_v") == pytest.approx(0.63, abs=1e-6)
    else:
        assert_not_alive(run)


# -- Garbled input ---------------------------------------------------------------------------------

@pytest.mark.parametrize(
    "cell",
    [
        stand_in(ports="g o2 o3 vss"),  # 4 ports: ngspice 45 stops, "Too many parameters for subcircuit"
        ".param vdd=3.3\n",  # no cell: "unknown subckt"
        stand_in(ma=False),  # MA open: g has no DC path, the op fails
        stand_in().replace(".param vdd=3.3\n", ""),  # no vdd: "Undefined parameter [vdd]"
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
@pytest.mark.parametrize("drain, side", [(VDS_LOW, "low"), (VDS_HIGH, "high")], ids=["low", "high"])
def test_failed_drain_op_gives_no_figure(tmp_path, drain, side):
    fail = f"Bfail o2 vss I = 1e-12 * sqrt(abs(v(o2) - ({drain:g})) - 0.01)"
    run = run_deck(tmp_path, stand_in(extra=fail))
    assert "simulation(s) aborted" in run.stdout + run.stderr
    assert figure(run, "vg_v") == pytest.approx(0.63, abs=1e-3)
    for name in ("ratio_vds_" + side + "_pct", "ratio_vds_pct"):
        with pytest.raises(MissingFigure):
            figure(run, name)

def test_parser_missing_is_not_zero():
    run = subprocess.CompletedProcess([], 0, stdout="Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", stderr="")
    for name in ("ratio_err_pct",) + DRAIN_FIGURES:
        with pytest.raises(MissingFigure):
            figure(run, name)
    assert figures("ratio_err_pct = 3.000000e-01\n") == {"ratio_err_pct": 0.3}
    assert figures("ratio_vds_low_pct = -2.93880e-01\n") == {"ratio_vds_low_pct": -0.29388}


# -- Leak from g to an output ----------------------------------------------------------------------

# At matched VDS a 1 Mohm leak from g to o2 carries 0 A, and ratio_err_pct stays about 1e-12 %.
# With o2 at 0.5 V the leak and Ra's 630 Mohm put v(g) at 0.500206 V, so the leak draws 0.206 nA
# from g and MA keeps 0.794 nA. MB's 1.588 nA less the leak reads -30.9 % on 2 I_MA = 2 nA.
def test_g_to_output_leak_is_flagged(tmp_path):
    run = run_deck(tmp_path, stand_in(extra="Rleak g o2 1e6"))
    assert run.returncode == 0, run.stderr
    assert figure(run, "ratio_err_pct") <= row_max("ratio_err")

    ra, rleak = 0.63 / IIN, 1e6
    vg = (IIN + VDS_LOW / rleak) / (1 / ra + 1 / rleak)
    leak = (vg - VDS_LOW) / rleak
    low = ((2 * vg / ra - leak) / (2 * IIN) - 1) * 100
    assert figure(run, "ratio_vds_low_pct") == pytest.approx(low, rel=1e-3)
    assert figure(run, "ratio_vds_pct") > row_max("ratio_vds")

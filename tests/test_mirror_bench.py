# --------------------------------------------------------------------------------------------------
# test_mirror_bench.py: the mirror deck's arithmetic on a stand-in
# --------------------------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "mirror1234.sp"
NOT_ALIVE = "mirror1234: no figure, the mirror is not alive"
IIN = 1e-9  # A, the deck's Iin
PORTS = "g o2 o3 o4 vss"


# -- Reading figures -------------------------------------------------------------------------------

# Anchored at both ends, so ngspice's "Doing analysis at TEMP = 27.000000 ..." is no figure
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s+=\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class MissingFigure(AssertionError):
    pass


class DeckMisses(AssertionError):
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


# -- Stand-in cell ---------------------------------------------------------------------------------

# vg in V, e = (e_B, e_C, e_D) as fractions, leak in A from g to node 0 (negative into g)
def stand_in(vg=0.63, e=(0.0, 0.0, 0.0), leak=0.0, ports=PORTS, ma=True, extra=""):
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


# -- Alive guard -----------------------------------------------------------------------------------

@pytest.mark.parametrize("vg, alive", [(0.19, False), (0.21, True), (2.49, True), (2.51, False)])
def test_alive_guard_vg(tmp_path, vg, alive):
    run = run_deck(tmp_path, stand_in(vg=vg))
    if alive:
        assert figure(run, "vg_v") == pytest.approx(vg, abs=1e-6)
        assert figure(run, "ratio_err_pct") == pytest.approx(0.0, abs=1e-3)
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
def test_alive_guard_ima(tmp_path, leak, alive):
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
    with pytest.raises(MissingFigure):
        figure(run, "ratio_err_pct")


def test_parser_missing_is_not_zero():
    run = subprocess.CompletedProcess([], 0, stdout="Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", stderr="")
    with pytest.raises(MissingFigure):
        figure(run, "ratio_err_pct")
    assert figures("ratio_err_pct = 3.000000e-01\n") == {"ratio_err_pct": 0.3}


# -- Listed miss -----------------------------------------------------------------------------------

# Eo2 to Eo4 hold each output at v(g), so a conductance between g and an output carries 0 A and
# changes no figure. A 1 Mohm leak from g to o2 (0.63 uA at v(o2) = 0 V, 630 x Iin) prints
# ratio_err_pct of about 1e-12 %, and the ratio_err row passes.
@pytest.mark.xfail(
    strict=True,
    raises=DeckMisses,
    reason="matched VDS: a g-o_k leak carries 0 A in this bench, so ratio_err_pct stays 0",
)
def test_g_to_output_leak_is_flagged(tmp_path):
    run = run_deck(tmp_path, stand_in(extra="Rleak g o2 1e6"))
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    if "ratio_err_pct" in found and found["ratio_err_pct"] <= 0.5:
        raise DeckMisses(f"ratio_err_pct = {found['ratio_err_pct']} with a 1 Mohm g-o2 leak")

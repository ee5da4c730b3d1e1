# --------------------------------------------------------------------------------------------------
# test_vref_benches.py: the reference's decks on stand-in cells
# --------------------------------------------------------------------------------------------------

import os
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from test_mirror_bench import MissingFigure, figure, figures, run_deck

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES   = Path(__file__).resolve().parent / "cases" / "vref"
NETLIST = ROOT / "build" / "netlist" / "vref.spice"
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
# and the two start-up pfets each carrying its own current, set by the voltages of vp and sense.
# Without the start-up, the pfets and the sources of vp, sense and a go: those nets are gone.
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
                         if not re.match(r"(?i)^(xms\d|bvp|bsense|va)\b", line)) + "\n"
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


# Without the start-up, the replicas read nets that nothing drives: ngspice stops on the singular
# matrix, and prints no share of 0 nor any other figure
def test_iq_without_startup_gives_no_share(tmp_path):
    cell = stand_in(startup=False)
    elements = [line.split() for line in cell.lower().splitlines() if line.strip() and line[0] not in "*.+"]
    assert not [tokens for tokens in elements if {"vp", "sense", "a"} & set(tokens)]
    out = run(tmp_path, "iq", cell)
    with pytest.raises(MissingFigure):
        figure(out, "startup_pct")
    assert out.returncode != 0, out.stdout
    assert re.search(r"singular matrix:\s+check node xdut\.(vp|sense|a)\b", out.stderr), out.stderr
    assert figures(out.stdout) == {}, figures(out.stdout)


# -- iq on the schematic: the replicas against the devices' own probes ----------------------------

# The kit's files and parameters as signoff's run.sp has them, at one corner
KIT_PARAMS = (
    "MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1",
)
KIT_FILES = (
    "continuous/parameters_fet_{corner}.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/{corner}.spice",
    "corners/{corner}/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
)

# MS1's and MS3's own probes by the schematic's names, the replicas' channels by theirs, and the
# currents that the deck reads from the replicas' supplies
PROBES = """
let ms1_id = abs(@m.xdut.xms1.msky130_fd_pr__pfet_g5v0d10v5[id])
let ms1_ibd = abs(@m.xdut.xms1.msky130_fd_pr__pfet_g5v0d10v5[ibd])
let ms3_id = abs(@m.xdut.xms3.msky130_fd_pr__pfet_g5v0d10v5[id])
let ms3_ibd = abs(@m.xdut.xms3.msky130_fd_pr__pfet_g5v0d10v5[ibd])
let rep1_id = abs(@m.xrep1.msky130_fd_pr__pfet_g5v0d10v5[id])
let rep3_id = abs(@m.xrep3.msky130_fd_pr__pfet_g5v0d10v5[id])
print ms1_id
print ms1_ibd
print ms3_id
print ms3_ibd
print rep1_id
print rep3_id
print sense_a
print inject_a
"""


# The deck as signoff runs it: header, kit, the netlist, then iq.sp after its title line
def schematic_iq_deck(corner="tt", temp=27, vdd=3.3):
    assert NETLIST.is_file(), f"{NETLIST}: no netlist (make netlist)"
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"  # KeyError, never a skip
    lines = [f"* run at {corner}, {vdd} V, {temp} C"]
    lines += [f".param {param}" for param in KIT_PARAMS]
    lines += [f".include {combined / name.format(corner=corner)}" for name in KIT_FILES]
    lines += [".option seed=1 gmin=1e-15 abstol=1e-16", f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".include {NETLIST}"]
    body = (BENCHES / "iq.sp").read_text().split("\n", 1)[1]
    assert body.count("\n.endc\n") == 1
    return "\n".join(lines) + "\n" + body.replace("\n.endc\n", PROBES + ".endc\n")


# Within 1 %: each replica's channel carries its device's, each replica's supply what its device
# draws (channel and drain junction), and the share is the old probes'. MS1 and MS3 carry unlike
# currents, so a swap shows. MS3's channel has its own check: at tt, gmin's current across its drain
# junction is over 100 times the channel's and would hide a doubled width. abs=0, as approx's default
# floor of 1 pA is 15 % of MS1's current and all of MS3's.
def test_iq_replicas_against_the_devices(tmp_path):
    deck = tmp_path / "iq_schematic.sp"
    deck.write_text(schematic_iq_deck())
    out = run_deck(tmp_path, "", deck)
    assert out.returncode == 0, out.stdout[-2000:] + out.stderr[-2000:]
    assert figure(out, "ms1_id") != pytest.approx(figure(out, "ms3_id"), rel=0.1, abs=0)
    assert figure(out, "rep1_id") == pytest.approx(figure(out, "ms1_id"), rel=0.01, abs=0)
    assert figure(out, "rep3_id") == pytest.approx(figure(out, "ms3_id"), rel=0.01, abs=0)
    ms1 = figure(out, "ms1_id") + figure(out, "ms1_ibd")
    ms3 = figure(out, "ms3_id") + figure(out, "ms3_ibd")
    assert ms1 != pytest.approx(ms3, rel=0.1, abs=0)
    assert figure(out, "sense_a") == pytest.approx(ms1, rel=0.01, abs=0)
    assert figure(out, "inject_a") == pytest.approx(ms3, rel=0.01, abs=0)
    direct_pct = (figure(out, "ms1_id") + figure(out, "ms3_id")) / (figure(out, "iq_na") * 1e-9) * 100
    assert figure(out, "startup_pct") == pytest.approx(direct_pct, rel=0.01, abs=0)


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

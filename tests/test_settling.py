# --------------------------------------------------------------------------------------------------
# test_settling.py: the settling study's measures and its deck
# --------------------------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import settling  # noqa: E402

RAMP = settling.RAMP
TIME = np.linspace(0.0, settling.STOP, 40001)


# -- Stand-in waveforms ----------------------------------------------------------------------------

# A node at `final` that leaves the ramp `dv` away and decays with `tau`
def decay(dv, tau, final=1.0, sense=1.0):
    after = np.clip(TIME - RAMP, 0.0, None)
    return final + sense * dv * np.exp(-after / tau)


# -- Measures --------------------------------------------------------------------------------------

def test_an_exponential_gives_its_tau_and_times():
    tau = 3e-3
    row = settling.measure(TIME, decay(0.5, tau), 1.0, RAMP, 0.5)
    assert row["swing"] == pytest.approx(0.5, rel=1e-3)
    assert row["slew"] == pytest.approx(tau * math.log(10), rel=0.01)
    assert row["settle"] == pytest.approx(tau * math.log(100), rel=0.01)
    assert row["tau"] == pytest.approx(tau, rel=0.01)


@pytest.mark.parametrize("sense", [1.0, -1.0])
def test_settling_just_past_and_just_under_the_budget(sense):
    for target, inside in ((19.05e-3, False), (18.95e-3, True)):
        row = settling.measure(TIME, decay(0.3, target / math.log(100), sense=sense), 1.0, RAMP, 0.3)
        assert row["settle"] == pytest.approx(target, abs=5e-6)
        assert settling.within(row) is inside


def test_the_band_follows_the_analysis_swing():
    wave = decay(0.3, 3e-3)
    wide = settling.measure(TIME, wave, 1.0, RAMP, 3.0)
    narrow = settling.measure(TIME, wave, 1.0, RAMP, 0.3)
    assert wide["settle"] < narrow["settle"]
    assert wide["tau"] == pytest.approx(narrow["tau"])


def test_a_node_still_moving_at_the_end_never_settles():
    row = settling.measure(TIME, decay(0.5, 30e-3), 1.0, RAMP, 0.5)
    assert math.isinf(row["settle"])
    assert not settling.within(row)


def test_a_late_bump_is_seen():
    wave = np.ones_like(TIME)
    wave[(TIME > 25e-3) & (TIME < 26e-3)] = 1.01
    row = settling.measure(TIME, wave, 1.0, RAMP, 0.5)
    assert row["settle"] == pytest.approx(26e-3 - RAMP, abs=5e-6)
    assert settling.row_error(TIME, wave, 1.0) == pytest.approx(1.0)


def test_the_start_up_lets_go_when_its_current_falls_under_i_bias():
    inject = np.where(TIME < 3e-3, 1e-9, 1e-12)
    assert settling.lock_time(TIME, inject, 10e-12) == pytest.approx(3e-3, abs=2e-6)
    assert settling.lock_time(TIME, np.full_like(TIME, 1e-12), 10e-12) == RAMP


@pytest.mark.parametrize("order", [(0.0, 1e-13), (1e-13, 0.0)])
def test_the_later_load_is_taken_in_either_order(order):
    early = {"settle": 5e-3}
    late = {"settle": 7e-3}
    runs = {("schematic", order[0]): {"vp": early}, ("schematic", order[1]): {"vp": late}}
    assert settling.latest(runs, "schematic", "vp", "settle") == 7e-3


# -- Garbled inputs --------------------------------------------------------------------------------

def test_garbled_traces_fail():
    with pytest.raises(settling.SettlingError):
        settling.measure(TIME, decay(0.5, 3e-3)[:-1], 1.0, RAMP, 0.5)
    wave = decay(0.5, 3e-3)
    wave[100] = np.nan
    with pytest.raises(settling.SettlingError):
        settling.measure(TIME, wave, 1.0, RAMP, 0.5)
    with pytest.raises(settling.SettlingError):
        settling.measure(TIME, decay(0.5, 3e-3), 1.0, RAMP, 0.0)
    with pytest.raises(settling.SettlingError):
        settling.lock_time(TIME, np.ones(10), 10e-12)
    with pytest.raises(settling.SettlingError):
        settling.lock_time(TIME, np.ones_like(TIME), float("nan"))
    with pytest.raises(settling.SettlingError):
        settling.row_error(TIME[TIME < 10e-3], np.ones(int(np.sum(TIME < 10e-3))), 1.0)


SECTION = """### 7.2 Settling

| node | holds | gate (fF) | wiring (fF) | well (fF) | coupling (fF) | largest neighbour (fF) | load (fF) | C (fF) | dV (V) | n (mV) | slew (ms) | tau (ms) | slew + 4.6 tau (ms) | slew met, or the start-up current it needs | left for the route (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
{rows}

### 7.3 Headroom
"""


def report(tmp_path, rows):
    path = tmp_path / "report.md"
    path.write_text(SECTION.format(rows="\n".join(rows)))
    return path


def row(node, dv="0.500"):
    return f"| {node} | gates | 1 | 1 | 0 | 1 | a 1 | 0 | 100 | {dv} | 39.0 | 1.00 | 1.00 | 5.60 | yes | 10 |"


def test_the_analysis_table_is_read(tmp_path):
    found = settling.analysis_rows(report(tmp_path, [row(node) for node in settling.NODES]))
    assert found["vp"]["dv"] == 0.5
    assert found["vp"]["total"] == 5.6


def test_a_missing_node_or_section_or_garbled_row_fails(tmp_path):
    with pytest.raises(settling.SettlingError):
        settling.analysis_rows(report(tmp_path, [row(node) for node in settling.NODES[1:]]))
    with pytest.raises(settling.SettlingError):
        settling.analysis_rows(report(tmp_path, [row(node, "n/a") for node in settling.NODES]))
    (tmp_path / "empty.md").write_text("# vref hand analysis\n")
    with pytest.raises(settling.SettlingError):
        settling.analysis_rows(tmp_path / "empty.md")
    with pytest.raises(settling.SettlingError):
        settling.analysis_rows(tmp_path / "none.md")


# -- Extracted capacitance -------------------------------------------------------------------------

STORED = {
    "one": {
        "spec": "0", "outline": [1.0, 1.0], "area_um2": 1.0, "pins": {"a": 0.5, "b": 0.7},
        "a": {"ground": 2.0, "well": 0.0, "coupling": {"b": 0.5, "inner": 0.25}},
        "b": {"ground": 1.0, "well": 3.0, "coupling": {"a": 0.5}},
    },
}


def test_each_coupling_is_written_once_and_the_supply_share_goes_to_its_side():
    lines = settling.capacitors(STORED, "vdd")
    pairs = sorted(tuple(line.split()[1:]) for line in lines)
    assert pairs == [("a", "b", "0.5000f"), ("a", "vdd", "0.2500f"), ("a", "vdd", "2.0000f"),
                     ("b", "vdd", "1.0000f"), ("b", "vss", "3.0000f")]
    names = [line.split()[0] for line in lines]
    assert len(names) == len(set(names))


def test_the_capacitors_go_inside_the_cell():
    text = ".subckt vref vdd vss vref\nm1 a b c d n\n.ends\n"
    out = settling.with_capacitors(text, ["cx0 a 0 1f"])
    assert out.index("cx0") < out.index(".ends")
    with pytest.raises(settling.SettlingError):
        settling.with_capacitors(text + text, ["cx0 a 0 1f"])


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(settling.SettlingError):
        settling.simulate(tmp_path, 0.0, None, {}, tmp_path / "none.spice")


# -- The datasheet's tables ------------------------------------------------------------------------

def doc_table(head):
    text = (ROOT / "doc" / "vref_schematic.md").read_text()
    start = text.index(head)
    return text[start:text.index("\n\n", start) + 1]


def test_doc_tables_are_the_run(tmp_path):
    analysis, runs = settling.run(tmp_path)
    assert doc_table("| node | analysis: dV (V) |") == settling.table(analysis, runs)
    assert doc_table("| case | cload (fF) |") == settling.lock_table(runs)


def test_a_garbled_command_line_fails(capsys):
    assert settling.main([]) == 2
    assert settling.main(["build/none", "fs"]) == 2
    assert settling.main(["build/none", "fs", "2,5"]) == 1
    assert "2,5" in capsys.readouterr().err

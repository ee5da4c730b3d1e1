# --------------------------------------------------------------------------------------------------
# test_capacitance.py: the extraction reader and the settling table it feeds
# --------------------------------------------------------------------------------------------------

import re
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import capacitance, specs  # noqa: E402
from analysis.capacitance import ExtractionError  # noqa: E402

STANDIN = ROOT / "tests" / "cases" / "extracted" / "standin.spice"
BUILT   = ROOT / "build" / "arrays"
FRESH   = ROOT / "build" / "extract" / "capacitance.toml"
REPORT  = ROOT / "analysis" / "report.md"

# Magic's sky130A.tech: n-well to substrate, area only, in aF/um²
NWELL_AREA_CAP = 120.0


def near(a, b):
    return abs(a - b) < 1e-9


# -- Reading ---------------------------------------------------------------------------------------

def test_the_stand_in_reads_with_its_ports_devices_and_capacitors():
    found = capacitance.read(STANDIN)
    assert (found.cell, found.ports, found.devices, len(found.capacitors)) == \
        ("standin", ["n3", "vc", "vdd", "vref"], 2, 7)


# Worked by hand from the stand-in: n3 has 1.5 fF to the substrate and 12, 3 and 0.4 fF to vref, vc and
# the inner node m1_0_1; vref has 130 fF to the substrate, its own n-well, and 2 fF to vdd
def test_each_net_gets_its_ground_well_and_coupling():
    table = capacitance.nets(capacitance.read(STANDIN), well_net="vref")
    assert set(table) == {"n3", "vc", "vref"}
    n3, vref, vc = table["n3"], table["vref"], table["vc"]
    assert near(n3["ground"], 1.5) and near(n3["well"], 0.0)
    assert {k: round(v, 6) for k, v in n3["coupling"].items()} == {"vref": 12.0, "vc": 3.0, "inner": 0.4}
    assert near(vref["well"], 130.0) and near(vref["ground"], 2.0) and near(vref["coupling"]["n3"], 12.0)
    assert near(vc["ground"], 2.5) and near(vc["coupling"]["n3"], 3.0)


def test_without_a_well_net_the_substrate_counts_as_ground():
    vref = capacitance.nets(capacitance.read(STANDIN))["vref"]
    assert near(vref["well"], 0.0) and near(vref["ground"], 132.0)


def test_a_capacitor_counts_alike_in_either_order(tmp_path):
    text = STANDIN.read_text()
    swapped = tmp_path / "standin.spice"
    swapped.write_text(text.replace("Cw1 vref n3", "Cw1 n3 vref").replace("Cw2 untied_substrate vref", "Cw2 vref untied_substrate"))
    first = capacitance.nets(capacitance.read(STANDIN), "vref")
    second = capacitance.nets(capacitance.read(swapped), "vref")
    assert first == second


@pytest.mark.parametrize("edit, said", [
    (lambda t: t.replace("Cw3 vref vdd 2e-15", "Cw3 vref vdd 2fF"),      "unparsed line"),
    (lambda t: t.replace("Cw3 vref vdd 2e-15", "Cw3 vref 2e-15"),        "unparsed line"),
    (lambda t: t.replace("Rfloat0 untied_substrate 0", "R9 vref n3"),     "unparsed line"),
    (lambda t: t.replace("X1 ", "L1 "),                                   "unparsed line"),
    (lambda t: t.replace(".ends standin\n", ""),                          "no .ends"),
    (lambda t: t.replace(".subckt standin n3 vc vdd vref\n", ""),         "before .subckt"),
    (lambda t: re.sub(r"^X.*\n", "", t, flags=re.M),                      "no device"),
    (lambda t: t + "Cw9 vc n3 1e-15\n",                                   "after .ends"),
    (lambda t: "",                                                        "no .subckt"),
])
def test_a_garbled_extraction_fails(tmp_path, edit, said):
    path = tmp_path / "standin.spice"
    path.write_text(edit(STANDIN.read_text()))
    with pytest.raises(ExtractionError, match=said):
        capacitance.read(path)


def test_a_missing_extraction_fails(tmp_path):
    with pytest.raises(ExtractionError, match="standin.spice"):
        capacitance.read(tmp_path / "standin.spice")


# -- Stored table ----------------------------------------------------------------------------------

def stored_stand_in():
    table = capacitance.nets(capacitance.read(STANDIN), "vref")
    return {"standin": {"spec": "0", **{net: {"ground": row["ground"], "well": row["well"],
                                              "coupling": row["coupling"]} for net, row in table.items()}}}


def test_a_node_sums_its_arrays_in_farads():
    stored = stored_stand_in()
    stored["other"] = {"spec": "1", "n3": {"ground": 10.0, "well": 0.0, "coupling": {"vc": 1.0}}}
    n3 = capacitance.node(stored, "n3")
    assert n3["arrays"] == ["standin", "other"]
    assert abs(n3["wiring"] - 11.5e-15) < 1e-21 and abs(n3["coupling"] - 16.4e-15) < 1e-21
    assert abs(n3["neighbours"]["vc"] - 4e-15) < 1e-21


def test_a_node_in_no_array_fails():
    with pytest.raises(ExtractionError, match="node g9 is in no extracted array"):
        capacitance.node(stored_stand_in(), "g9")


def test_an_array_of_another_spec_is_stale():
    stored = {"vref_a": {"spec": capacitance.spec_hash("one")}, "vref_b": {"spec": capacitance.spec_hash("two")}}
    assert capacitance.stale(stored, {"vref_a": "one", "vref_b": "two"}) == []
    assert capacitance.stale(stored, {"vref_a": "one", "vref_b": "three"}) == ["vref_b"]
    assert capacitance.stale(stored, {"vref_a": "one"}) == ["vref_b"]
    assert capacitance.stale(stored, {"vref_a": "one", "vref_b": "two", "vref_c": "x"}) == ["vref_c"]


def test_an_outline_row_missing_from_a_report_fails(tmp_path):
    path = tmp_path / "vref_top.report.md"
    path.write_text("| outline | 1.000 um x 2.000 um |\n")
    with pytest.raises(ExtractionError, match="no outline or area row"):
        capacitance.outline(path)


PIN_TABLE = """## 4. Pins

The table gives each stub.

| pin | y (um) | x from (um) | x to (um) |
|---|---:|---:|---:|
| vc | 29.870 | 0.000 | 2.460 |
| vdd | 30.370 | 0.000 | 1.860 |
"""


def test_the_pin_table_gives_each_stub_height(tmp_path):
    path = tmp_path / "vref_cascode_bias.report.md"
    path.write_text("# report\n\n" + PIN_TABLE)
    assert capacitance.pins(path) == {"vc": 29.870, "vdd": 30.370}


@pytest.mark.parametrize("text, said", [
    ("# report\n", "no pin section"),
    ("# report\n\n" + PIN_TABLE.replace("| vdd | 30.370 |", "| vdd | high |"), "pin row not read"),
    ("# report\n\n" + PIN_TABLE.split("| vc |")[0], "the pin table has no rows"),
    ("# report\n\n" + PIN_TABLE.replace("|---|---:|---:|---:|\n", ""), "no pin table"),
    ("# report\n\n" + PIN_TABLE.replace("| pin | y (um) |", "| pin | x (um) |"), "no pin table"),
])
def test_a_missing_or_garbled_pin_table_fails(tmp_path, text, said):
    path = tmp_path / "vref_cascode_bias.report.md"
    path.write_text(text)
    with pytest.raises(ExtractionError, match=said):
        capacitance.pins(path)


def test_a_missing_report_fails_for_its_pins(tmp_path):
    with pytest.raises(ExtractionError, match="vref_top.report.md"):
        capacitance.pins(tmp_path / "vref_top.report.md")


# -- The reference's arrays ------------------------------------------------------------------------

def test_the_committed_table_is_the_fresh_extraction():
    assert FRESH.read_text() == capacitance.STORED.read_text()


def test_the_committed_table_is_of_the_committed_specs():
    stored = capacitance.load()
    texts = {group.array: specs.text(key, group) for key, group in specs.groups().items()}
    assert capacitance.stale(stored, texts) == []


# Hand calculation: vref_top's n-well is one rectangle on vref; its drawn area at the tech file's
# 120 aF/um² must come within 10 % of what the reader calls vref's well
def test_the_well_of_m1_matches_its_drawn_area():
    layout = db.Layout()
    layout.read(str(BUILT / "vref_top.gds"))
    well = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(64, 20))).merged()
    area = well.area() * layout.dbu ** 2
    hand = area * NWELL_AREA_CAP * 1e-3
    found = capacitance.load()["vref_top"]["vref"]["well"]
    assert 1000 < area < 1300
    assert abs(found - hand) < 0.10 * hand, (found, hand)


# -- Settling table of the report ------------------------------------------------------------------

def settling_rows():
    text = REPORT.read_text()
    section = text.split("### 7.2 Settling", 1)[1].split("### 7.3", 1)[0]
    ibias = re.search(r"At ss and -20 °C and 3.3 V, I_BIAS is ([\d.]+) (pA|nA)", text)
    current = float(ibias.group(1)) * {"pA": 1e-12, "nA": 1e-9}[ibias.group(2)]
    rows = {}
    for line in section.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 16 and re.fullmatch(r"[a-z]\w*", cells[0]) and cells[0] != "node":
            rows[cells[0]] = cells
    return rows, current


def test_each_settling_row_adds_up_and_gives_tau_from_its_parts():
    rows, current = settling_rows()
    assert set(rows) >= {"vp", "vc", "a", "x", "g2", "g4", "g6", "vref", "n3"}
    for node, cells in rows.items():
        gate, wiring, well, coupling, load, total = (float(cells[k]) for k in (2, 3, 4, 5, 7, 8))
        assert abs(gate + wiring + well + coupling + load - total) <= 3, node
        n, tau, left = float(cells[10]) * 1e-3, float(cells[12]) * 1e-3, float(cells[15])
        assert abs(total * 1e-15 * n / current - tau) <= 0.01 * tau + 1e-5, node
        assert abs(3.8e-3 * current / n * 1e15 - total - left) <= 0.02 * total + 2, node


def test_vref_counts_the_well_of_m1():
    rows, _ = settling_rows()
    well = capacitance.load()["vref_top"]["vref"]["well"]
    assert abs(float(rows["vref"][4]) - well) <= 1
    assert float(rows["vref"][7]) == 100


def test_vc_keeps_under_the_tau_limit():
    rows, _ = settling_rows()
    assert float(rows["vc"][12]) <= 3.8 and float(rows["vc"][15]) >= 0

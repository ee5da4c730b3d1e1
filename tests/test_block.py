# --------------------------------------------------------------------------------------------------
# test_block.py: the block's per-node capacitance table
# --------------------------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import block, capacitance  # noqa: E402
from analysis.capacitance import ExtractionError  # noqa: E402

FRESH = ROOT / "build" / "extract-block" / "block.toml"


def extracted(tmp_path, body, cell="vref"):
    path = tmp_path / "vref.spice"
    path.write_text(f".subckt {cell} vdd vss vref\nX0 vref vp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1\n"
                    + body + ".ends\n")
    return capacitance.read(path)


# -- One node --------------------------------------------------------------------------------------

# vp has 2 fF to vdd, 1 fF to vss and 3 fF to the substrate, all supplies; 0.5 + 0.25 fF to a
def test_a_nodes_capacitance_sums_the_supplies_as_one_and_each_other_net(tmp_path):
    found = extracted(tmp_path, "C0 vp vdd 2e-15\nC1 vss vp 1e-15\nC2 vp untied_substrate 3e-15\n"
                                "C3 a vp 0.5e-15\nC4 vp a 0.25e-15\nC5 a vss 9e-15\n")
    table = block.node_table(found, "vp")
    assert table == pytest.approx({"supplies": 6.0, "a": 0.75})


def test_a_node_without_capacitance_fails_by_name(tmp_path):
    found = extracted(tmp_path, "C0 a vdd 2e-15\n")
    with pytest.raises(ExtractionError, match="node vp"):
        block.node_table(found, "vp")


# -- Stored table ----------------------------------------------------------------------------------

def every_node(tmp_path):
    body = "".join(f"C{index} {node} vss 1e-15\n" for index, node in enumerate(block.NODES))
    return tmp_path / "vref.spice", body


def test_the_written_table_reads_back_and_is_fresh_for_its_arrays(tmp_path):
    path, body = every_node(tmp_path)
    extracted(tmp_path, body)
    map_path = tmp_path / "map.toml"
    map_path.write_text("[floorplan]\n")
    target = block.write(path, capacitance.STORED, map_path, tmp_path / "block.toml")
    table = block.load(target)
    assert table["vp"]["to"] == {"supplies": 1.0}
    assert not block.stale(table, capacitance.load(), map_path)

    # a changed floorplan makes the table stale
    map_path.write_text("[floorplan]\nleft = []\n")
    assert block.stale(table, capacitance.load(), map_path)


def test_an_extraction_of_another_cell_fails(tmp_path):
    path, body = every_node(tmp_path)
    extracted(tmp_path, body, cell="vref_loop")
    with pytest.raises(ExtractionError, match="holds vref_loop"):
        block.write(path, capacitance.STORED, block.MAP, tmp_path / "block.toml")


@pytest.mark.parametrize("text, said", [
    ("", "node vp"),
    ('arrays = "x"\n[vp]\nto = {}\n', "node vp"),
    ('arrays = "x"\n[vp]\nto = 3\n', "node vp"),
    ("[vp\n", "block.toml"),
])
def test_a_missing_or_garbled_table_fails(tmp_path, text, said):
    path = tmp_path / "block.toml"
    path.write_text(text)
    with pytest.raises(ExtractionError, match=said):
        block.load(path)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(ExtractionError, match="block.toml"):
        block.load(tmp_path / "block.toml")


# -- The committed table ---------------------------------------------------------------------------

def test_the_committed_table_is_the_fresh_extraction():
    assert FRESH.is_file(), f"{FRESH} is missing: run make block-capacitance-check"
    assert FRESH.read_text() == block.STORED.read_text()


def test_the_committed_table_is_of_the_committed_arrays_and_floorplan():
    assert not block.stale(block.load(), capacitance.load())

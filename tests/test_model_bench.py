import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_bench  # noqa: E402


def test_printed_reads_one_value():
    assert model_bench.printed("load_ohm = 3.0e+03\nother = 2\n", "load_ohm") == pytest.approx(3000)


@pytest.mark.parametrize("log", ["", "load_ohm = 1\nload_ohm = 2\n", "load_ohm = abc\n"])
def test_printed_refuses_missing_repeated_or_garbled(log):
    with pytest.raises(model_bench.RunFailed):
        model_bench.printed(log, "load_ohm")


def test_deck_leaves_out_cells_of_the_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "cell.spice").write_text(".subckt clema_cell a b\nR1 a b 1k\n.ends\n")
    (tmp_path / "spice" / "row.spice").write_text(".include cell.spice\n.subckt clema_row a\nX1 a 0 clema_cell\n.ends\n")
    (tmp_path / "deck.sp").write_text("title line\n.include spice/row.spice\nX2 n clema_row\n.end\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt clema_cell a b\n.ends\n")
    text = model_bench.assemble("deck.sp", "header.spice", netlist)
    lines = text.splitlines()
    assert lines[:3] == ["title line", ".include header.spice", f".include {netlist}"]
    assert ".subckt clema_row a" in lines
    assert "R1 a b 1k" not in lines


def test_deck_with_a_missing_include_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    (tmp_path / "deck.sp").write_text("title\n.include spice/none.spice\n.end\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("")
    with pytest.raises(model_bench.RunFailed):
        model_bench.assemble("deck.sp", "header.spice", netlist)

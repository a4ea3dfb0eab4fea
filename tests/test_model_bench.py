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


@pytest.mark.parametrize("log", [
    "Error: measure  ramp_a  (AVG) : out of interval\n meas tran ramp_a avg i(vstored) from=1.3n to=1.7n failed!\n",
    " meas tran ramp_a avg i(vstored) from=1.3n to=1.7n failed!\n",
    "Warning: source stepping failed\nTransient op started\nTransient op finished successfully\nload_ohm = 3e3\n",
])
def test_log_with_a_failed_measure_or_a_transient_operating_point_fails(log, tmp_path):
    with pytest.raises(model_bench.RunFailed):
        model_bench.check_log(log, 0, tmp_path)


def test_clean_log_and_exit_status(tmp_path):
    log = "Note: Simulation executed from .control section\nload_ohm = 3.0e+03\n"
    assert model_bench.check_log(log, 0, tmp_path) == log
    with pytest.raises(model_bench.RunFailed):
        model_bench.check_log(log, 1, tmp_path)


def test_column_deck_takes_one_code_range():
    text = "title\n.param slot=25n first=20n\n.param start_code=0 code_count=32\n.end\n"
    assert ".param start_code=8 code_count=8\n" in model_bench.codes_of(text, 8, 8)
    with pytest.raises(model_bench.RunFailed):
        model_bench.codes_of("title\n.end\n", 8, 8)
    with pytest.raises(model_bench.RunFailed):
        model_bench.codes_of(text + text, 8, 8)


class FakeRun:
    def __init__(self, name, log):
        self.name, self.log, self.polls = name, log, 0

    def poll(self):
        self.polls += 1
        return 0 if self.polls > 1 else None

    def kill(self):
        pass


@pytest.mark.parametrize("limit", [1, 3])
def test_runs_keep_their_order_and_limit(limit, tmp_path, monkeypatch):
    started, busy, most = [], [], [0]

    def start(deck, folder, codes=None):
        started.append(folder.name)
        busy.append(folder.name)
        most[0] = max(most[0], len(busy))
        return FakeRun(folder.name, busy)

    def finish(process, folder):
        busy.remove(process.name)
        return f"log of {process.name}"

    monkeypatch.setattr(model_bench, "start", start)
    monkeypatch.setattr(model_bench, "finish", finish)
    monkeypatch.setattr(model_bench.time, "sleep", lambda seconds: None)
    names = ["column0", "column1", "settle", "dac", "cell"]
    logs = model_bench.run_all([(name, "deck.sp", None) for name in names], tmp_path, limit)
    assert started == names
    assert most[0] == limit
    assert logs == {name: f"log of {name}" for name in names}


def test_a_failed_run_stops_the_others(tmp_path, monkeypatch):
    killed = []

    class Stuck(FakeRun):
        def poll(self):
            return 1 if self.name == "bad" else None

        def kill(self):
            killed.append(self.name)

    def finish(process, folder):
        raise model_bench.RunFailed(f"{process.name} failed")

    monkeypatch.setattr(model_bench, "start", lambda deck, folder, codes=None: Stuck(folder.name, None))
    monkeypatch.setattr(model_bench, "finish", finish)
    with pytest.raises(model_bench.RunFailed):
        model_bench.run_all([("slow", "a.sp", None), ("bad", "b.sp", None)], tmp_path, 2)
    assert killed == ["slow"]

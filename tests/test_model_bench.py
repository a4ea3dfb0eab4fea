import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
from measure import BadData, read_levels  # noqa: E402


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
    text = "title\n.param slot=25n first=20n open_time=19.9n read_time=24n\n.param start_code=0 code_count=32\n.end\n"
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

    def start(deck, folder, codes=None, timing=None):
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
    logs = model_bench.run_all([(name, "deck.sp", None, None) for name in names], tmp_path, limit)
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

    monkeypatch.setattr(model_bench, "start", lambda deck, folder, codes=None, timing=None: Stuck(folder.name, None))
    monkeypatch.setattr(model_bench, "finish", finish)
    with pytest.raises(model_bench.RunFailed):
        model_bench.run_all([("slow", "a.sp", None, None), ("bad", "b.sp", None, None)], tmp_path, 2)
    assert killed == ["slow"]


# SLOT TIMING

DECK_TIMING = ".param slot=25n first=20n open_time=19.9n read_time=24n"
FAST_LINE = ".param slot=15n first=20n open_time=12.4n read_time=14n"


def test_column_deck_takes_one_slot_timing():
    text = f"title\n{DECK_TIMING}\n.param start_code=0 code_count=32\n.end\n"
    fast = model_bench.timing_of(text, *model_bench.FAST_TIMING)
    assert f"\n{FAST_LINE}\n" in fast
    assert DECK_TIMING not in fast
    assert model_bench.timing_of(text, 25.0, 20.0, 19.9, 24.0) == text
    for wrong in ("title\n.end\n", text + text, fast):
        with pytest.raises(model_bench.RunFailed):
            model_bench.timing_of(wrong, *model_bench.FAST_TIMING)


def test_committed_column_deck_takes_codes_and_timing():
    text = (ROOT / model_bench.COLUMN_DECK).read_text()
    fast = model_bench.timing_of(model_bench.codes_of(text, 8, 8), *model_bench.FAST_TIMING)
    assert fast.count(f"{FAST_LINE}\n") == 1
    assert fast.count(".param start_code=8 code_count=8\n") == 1
    assert "let moment = first + (code - start_code)*slot + read_time" in fast


def test_fast_timing_is_the_three_clock_slot():
    slot, first, open_time, read_time = model_bench.FAST_TIMING
    assert slot == 3 * 5.0
    assert first == 20.0
    assert open_time + 0.1 == pytest.approx(slot - 2.5)
    assert open_time + 0.2 < read_time < slot


def test_timing_plusargs():
    assert model_bench.timing_plusargs(*model_bench.FAST_TIMING) == [
        "+slot_ns=15", "+first_ns=20", "+open_ns=12.4", "+read_ns=14"]


@pytest.mark.parametrize("timing", [
    (15.0, 20.0, 12.4, 12.0),   # read before the close
    (15.0, 20.0, 12.4, 15.0),   # read at the next slot
    (15.0, 20.0, 16.0, 14.0),   # open past the read
    (15.0, -5.0, 12.4, 14.0),
    (15.0, 20.0, 0.0, 14.0),
])
def test_timing_refuses_a_read_outside_the_closed_slot(timing):
    text = f"title\n{DECK_TIMING}\n.end\n"
    with pytest.raises(model_bench.RunFailed):
        model_bench.timing_of(text, *timing)
    with pytest.raises(model_bench.RunFailed):
        model_bench.timing_plusargs(*timing)


# WRITTEN CODES

def write_levels(path, codes, volts):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{code} {volts(code):.7f}\n" for code in codes))
    return path


def write_column(work, runs, volts):
    for name, _, (first, count), _ in runs:
        write_levels(work / name / "levels.txt", range(first, first + count), volts)


def test_column_runs_split_the_codes(monkeypatch):
    runs = model_bench.column_runs("column_fast", model_bench.FAST_TIMING)
    assert [(name, codes) for name, _, codes, _ in runs] == [("column_fast0", (0, 32))]
    monkeypatch.setattr(model_bench, "COLUMN_RUNS", 4)
    runs = model_bench.column_runs("column_fast", model_bench.FAST_TIMING)
    assert [(name, codes) for name, _, codes, _ in runs] == [
        ("column_fast0", (0, 8)), ("column_fast1", (8, 8)), ("column_fast2", (16, 8)), ("column_fast3", (24, 8))]
    assert {(deck, timing) for _, deck, _, timing in runs} == {(model_bench.COLUMN_DECK, model_bench.FAST_TIMING)}
    assert {timing for *_, timing in model_bench.column_runs("column")} == {None}


@pytest.mark.parametrize("shifts, worst, code", [({13: 2.5e-3, 27: -4e-3}, 4e-3, 27), ({13: 5e-3, 27: -4e-3}, 5e-3, 13)])
def test_written_error_gathers_the_runs_in_code_order(shifts, worst, code, tmp_path):
    runs = model_bench.column_runs("column_fast", model_bench.FAST_TIMING)
    write_column(tmp_path, runs, lambda value: 0.03 * value)
    write_levels(tmp_path / "model_levels_fast.txt", range(32), lambda value: 0.03 * value + shifts.get(value, 0.0))
    error, found = model_bench.written_error(tmp_path, runs, "model_levels_fast.txt", "column_levels_fast.txt")
    assert error == pytest.approx(worst, abs=1e-9)
    assert found == code
    assert read_levels(tmp_path / "column_levels_fast.txt") == pytest.approx([0.03 * value for value in range(32)])


def test_written_error_refuses_missing_garbled_or_shuffled_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "COLUMN_RUNS", 4)
    runs = model_bench.column_runs("column_fast", model_bench.FAST_TIMING)
    write_levels(tmp_path / "model_levels_fast.txt", range(32), lambda value: 0.03 * value)
    write_column(tmp_path, runs[:3], lambda value: 0.03 * value)
    with pytest.raises(BadData):
        model_bench.written_error(tmp_path, runs, "model_levels_fast.txt", "column_levels_fast.txt")
    write_column(tmp_path, runs, lambda value: 0.03 * value)
    with pytest.raises(BadData):
        model_bench.written_error(tmp_path, runs[::-1], "model_levels_fast.txt", "column_levels_fast.txt")
    (tmp_path / "column_fast2" / "levels.txt").write_text("16 0.48\n17 abc\n")
    with pytest.raises(BadData):
        model_bench.written_error(tmp_path, runs, "model_levels_fast.txt", "column_levels_fast.txt")
    with pytest.raises(BadData):
        model_bench.written_error(tmp_path, runs, "model_levels_none.txt", "column_levels_fast.txt")


FAST_TAKEN = "codes slot 15.000 ns, first 20.000 ns, open 12.400 ns, read 14.000 ns\n"


def fake_icarus(log):
    calls = []

    def icarus(folder, sources, output, plusargs=()):
        calls.append((output, list(plusargs)))
        return log
    return icarus, calls


def test_model_codes_passes_the_timing(tmp_path, monkeypatch):
    icarus, calls = fake_icarus(FAST_TAKEN)
    monkeypatch.setattr(model_bench, "icarus", icarus)
    assert model_bench.model_codes(tmp_path, "codes_fast", "fast.txt", model_bench.FAST_TIMING) == "fast.txt"
    assert model_bench.model_codes(tmp_path, "codes", "model_levels.txt") == "model_levels.txt"
    assert calls == [("codes_fast", ["+levels=fast.txt", "+slot_ns=15", "+first_ns=20", "+open_ns=12.4", "+read_ns=14"]),
                     ("codes", ["+levels=model_levels.txt"])]


@pytest.mark.parametrize("log", [
    "",
    "codes slot 25.000 ns, first 20.000 ns, open 19.900 ns, read 24.000 ns\n",
    "codes slot 15.000 ns, first 20.000 ns, open 14.000 ns, read 12.400 ns\n",
    FAST_TAKEN + FAST_TAKEN,
])
def test_model_codes_refuses_a_timing_not_taken(log, tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "icarus", fake_icarus(log)[0])
    with pytest.raises(model_bench.RunFailed):
        model_bench.model_codes(tmp_path, "codes_fast", "fast.txt", model_bench.FAST_TIMING)


# FRAMES

def write_frame(path, off=()):
    lines = ["# lsb_v 0.03"]
    for row in range(16):
        for column in range(16):
            code = (row * 16 + column) % 32
            expected = code * 0.03 + 2e-3
            lines.append(f"{row} {column} {code} {expected + (0.02 if (row, column) in off else 0.0):.7f} {expected:.7f}")
    path.write_text("\n".join(lines) + "\n")


def frame_log(rate, untrimmed=1.25, trimmed=0.08):
    return (f"frame rate {rate}, {3 if rate == 2 else 5} clocks a slot\n"
            f"flat_spread_untrimmed_lsb = {untrimmed}\nflat_spread_trimmed_lsb = {trimmed}\n")


def frame_icarus(log, off=()):
    calls = []

    def icarus(folder, sources, output, plusargs=()):
        calls.append(list(plusargs))
        for argument in plusargs:
            if argument.startswith("+frame="):
                write_frame(folder / argument[len("+frame="):], off)
        return log
    return icarus, calls


def test_frame_figures_at_the_fast_rate(tmp_path, monkeypatch):
    icarus, calls = frame_icarus(frame_log(2, 1.7, 0.11), off={(3, 4), (15, 15), (0, 9)})
    monkeypatch.setattr(model_bench, "icarus", icarus)
    assert model_bench.frame_figures(tmp_path, "frame_fast", tmp_path / "codes.txt", 2) == (3, pytest.approx(1.7),
                                                                                            pytest.approx(0.11))
    assert calls == [[f"+trim_codes={tmp_path / 'codes.txt'}", "+rate=2", "+frame=frame_fast.txt"]]
    assert (tmp_path / "frame_fast.txt").is_file()


@pytest.mark.parametrize("log", [frame_log(0), "flat_spread_untrimmed_lsb = 1\nflat_spread_trimmed_lsb = 0.1\n",
                                 "frame rate 2, 3 clocks a slot\nflat_spread_trimmed_lsb = 0.1\n",
                                 frame_log(2, "nan?")])
def test_frame_figures_refuse_another_rate_or_a_missing_spread(log, tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "icarus", frame_icarus(log)[0])
    with pytest.raises(model_bench.RunFailed):
        model_bench.frame_figures(tmp_path, "frame_fast", tmp_path / "codes.txt", 2)


def test_frame_figures_refuse_a_missing_frame(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "icarus", fake_icarus(frame_log(2))[0])
    with pytest.raises(BadData):
        model_bench.frame_figures(tmp_path, "frame_fast", tmp_path / "codes.txt", 2)


# WHOLE BENCH

FIGURES = ["error_mv", "error_code", "error_fast_mv", "error_fast_code", "frame_errors", "frame_errors_fast",
           "unit_current_ua", "load_kohm", "unit_rout_mohm", "settle_tau_ns", "pedestal_offset_mv",
           "pedestal_slope_mv_per_v", "hold_leakage_pa_per_v", "cell_capacitance_ff", "flat_spread_untrimmed_lsb",
           "flat_spread_trimmed_lsb", "flat_spread_untrimmed_lsb_fast", "flat_spread_trimmed_lsb_fast"]
PARAMETERS = {"UNIT_CURRENT_A": 10e-6, "LOAD_OHM": 3e3, "UNIT_ROUT_OHM": 400e6, "SETTLE_TAU_NS": 2.5,
              "PEDESTAL_OFFSET_V": 3e-3, "PEDESTAL_SLOPE": -4e-3, "HOLD_CONDUCTANCE_S": 8e-14,
              "CELL_CAPACITANCE_F": 137e-15}


def fake_bench(monkeypatch, tmp_path, skip=None):
    """The bench with its runs faked: the model is 0.5 mV off at code 5 and 2 mV off at code 20 at the fast slot."""
    started = []
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def run_all(runs, work, limit=model_bench.RUNS_AT_ONCE):
        for name, deck, codes, timing in runs:
            started.append((name, timing))
            if codes is not None and name != skip:
                write_levels(work / name / "levels.txt", range(codes[0], sum(codes)), lambda value: 0.03 * value)
        return {}

    def icarus(folder, sources, output, plusargs=()):
        values = dict(argument[1:].split("=", 1) for argument in plusargs)
        if output.startswith("codes"):
            fast = "slot_ns" in values
            off = (20, 2e-3) if fast else (5, -0.5e-3)
            write_levels(folder / values["levels"], range(32),
                         lambda value: 0.03 * value + (off[1] if value == off[0] else 0.0))
            return FAST_TAKEN if fast else "codes slot 25.000 ns, first 20.000 ns, open 19.900 ns, read 24.000 ns\n"
        rate = int(values["rate"])
        write_frame(folder / values["frame"], {(1, 1), (2, 2)} if rate == 2 else ())
        return frame_log(rate, 1.3 + rate, 0.07 + rate)

    monkeypatch.setattr(model_bench, "run_all", run_all)
    monkeypatch.setattr(model_bench, "fit", lambda work, logs: dict(PARAMETERS))
    monkeypatch.setattr(model_bench, "icarus", icarus)
    return started


def test_bench_prints_every_figure_once(tmp_path, monkeypatch, capsys):
    started = fake_bench(monkeypatch, tmp_path)
    assert model_bench.main() == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert sorted(names) == sorted(FIGURES) and len(names) == len(FIGURES)
    figures = {name: float(line.split(" = ")[1]) for name, line in zip(names, lines)}
    assert figures["error_mv"] == pytest.approx(0.5, abs=1e-4)
    assert figures["error_code"] == 5
    assert figures["error_fast_mv"] == pytest.approx(2.0, abs=1e-4)
    assert figures["error_fast_code"] == 20
    assert figures["frame_errors"] == 0
    assert figures["frame_errors_fast"] == 2
    assert (figures["flat_spread_untrimmed_lsb"], figures["flat_spread_trimmed_lsb"]) == pytest.approx((1.3, 0.07))
    assert (figures["flat_spread_untrimmed_lsb_fast"], figures["flat_spread_trimmed_lsb_fast"]) == pytest.approx((3.3, 2.07))
    assert figures["settle_tau_ns"] == pytest.approx(2.5)
    assert "CLEMA_MODEL_FIT #(.UNIT_CURRENT_A(1e-05)" in (tmp_path / "clema_model_params.svh").read_text()
    assert {name: timing for name, timing in started if name.startswith("column_fast")} == {
        f"column_fast{index}": model_bench.FAST_TIMING for index in range(model_bench.COLUMN_RUNS)}
    assert all(timing is None for name, timing in started if not name.startswith("column_fast"))


def test_bench_fails_without_a_fast_column_run(tmp_path, monkeypatch, capsys):
    last = f"column_fast{model_bench.COLUMN_RUNS - 1}"
    fake_bench(monkeypatch, tmp_path, skip=last)
    assert model_bench.main() == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert last in printed.err


# BENCHES IN ICARUS

needs_icarus = pytest.mark.skipif(not (shutil.which("iverilog") and shutil.which("vvp")), reason="needs Icarus Verilog")
# Ideal levels of 30 mV a code with no pedestal and no leakage, so only the settling moves a cell.
SLOW_MODEL = {"UNIT_CURRENT_A": 10e-6, "LOAD_OHM": 3e3, "UNIT_ROUT_OHM": 1e15, "SETTLE_TAU_NS": 5.0,
              "PEDESTAL_OFFSET_V": 0.0, "PEDESTAL_SLOPE": 0.0, "HOLD_CONDUCTANCE_S": 1e-24,
              "CELL_CAPACITANCE_F": 120e-15}


def settled_codes(open_ns, tau_ns):
    """Far cell after each code of the ramp, each slot starting from the code before."""
    cell, levels = 0.0, []
    for code in range(32):
        target = 0.03 * code
        cell = target + (cell - target) * math.exp(-open_ns / tau_ns)
        levels.append(cell)
    return levels


@needs_icarus
@pytest.mark.parametrize("timing, open_ns", [(None, 19.9), (model_bench.FAST_TIMING, 12.4)])
def test_codes_bench_opens_the_cell_for_the_slot(timing, open_ns, tmp_path):
    model_bench.write_parameters(tmp_path, SLOW_MODEL)
    levels = model_bench.model_codes(tmp_path, "codes", "levels.txt", timing)
    assert read_levels(tmp_path / levels) == pytest.approx(settled_codes(open_ns, 5.0), abs=2e-7)


@needs_icarus
@pytest.mark.parametrize("plusargs", [["+read_ns=26"], ["+open_ns=abc"], ["+levels=none/levels.txt"]])
def test_codes_bench_refuses_a_bad_timing_or_file(plusargs, tmp_path):
    model_bench.write_parameters(tmp_path, SLOW_MODEL)
    with pytest.raises(model_bench.RunFailed):
        model_bench.icarus(tmp_path, ["model/clema_column_model.sv", "model/clema_codes_bench.sv"], "codes", plusargs)


@needs_icarus
def test_frame_bench_at_the_fast_rate_closes_the_word_lines_early(tmp_path):
    # With a 3.64 ns pole a cell written from 0 V is left 3.2 % short after 12.5 ns open,
    # more than half an LSB from code 16 up, and 0.4 % short after 20 ns.
    model_bench.write_parameters(tmp_path, dict(SLOW_MODEL, SETTLE_TAU_NS=3.64))
    table = ROOT / model_bench.TRIM_CODES
    assert model_bench.frame_figures(tmp_path, "frame", table, 0)[0] == 0
    assert model_bench.frame_figures(tmp_path, "frame_fast", table, model_bench.FAST_RATE)[0] == 16 * 8

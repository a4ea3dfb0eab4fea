import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from measure import BadData  # noqa: E402
from measure.trim import check_fingerprint, error_lsb, nearest_code, read_table  # noqa: E402
import trim_codes  # noqa: E402

CASES = ROOT / "tests" / "cases"


# CODE TABLE

def test_table_is_read_by_seed():
    target, entries = read_table(CASES / "trim_table.txt")
    assert target == pytest.approx(0.93)
    assert entries == {1: (0.9597, 21, 0.9314), 2: (0.9100, 40, 0.9297)}


def test_garbled_table_fails():
    with pytest.raises(BadData, match="line 2 has 3 fields"):
        read_table(CASES / "trim_table_garbled.txt")


def test_missing_table_fails(tmp_path):
    with pytest.raises(BadData):
        read_table(tmp_path / "none.txt")


@pytest.mark.parametrize("text, message", [
    ("1 0.95 21 0.93\n", "target"),
    ("target_span_v = 0.93\n1 0.95 64 0.93\n", "outside"),
    ("target_span_v = 0.93\n1 0.95 21 0.93\n1 0.94 22 0.93\n", "twice"),
    ("target_span_v = 0.93\nx 0.95 21 0.93\n", "whole number"),
])
def test_bad_tables_fail(tmp_path, text, message):
    table = tmp_path / "table.txt"
    table.write_text(text)
    with pytest.raises(BadData, match=message):
        read_table(table)


# SEARCH AND ERROR

def test_nearest_code_in_both_orders():
    assert nearest_code({20: 0.9288, 21: 0.9314, 22: 0.9340}, 0.931) == 21
    assert nearest_code({22: 0.9340, 21: 0.9314, 20: 0.9288}, 0.931) == 21
    assert nearest_code({20: 0.9288, 21: 0.9314}, 0.9299) == 20


def test_nearest_code_refuses_codes_outside_the_range():
    with pytest.raises(BadData):
        nearest_code({64: 0.93}, 0.93)
    with pytest.raises(BadData):
        nearest_code({}, 0.93)


def test_error_is_in_lsb_of_the_target():
    # 0.93 V over 31 steps is 30 mV, so 3 mV off is 0.1 LSB either side
    assert error_lsb(0.933, 0.93) == pytest.approx(0.1)
    assert error_lsb(0.927, 0.93) == pytest.approx(0.1)


def test_fingerprint_tolerance():
    check_fingerprint(1, 0.95, 0.95 * (1 + 1.5e-4))
    with pytest.raises(BadData, match="seed 3"):
        check_fingerprint(3, 0.95, 0.95 * (1 + 3e-4))


# TABLE GENERATOR

def test_table_is_written_from_search_runs(tmp_path):
    target = tmp_path / "target.log"
    target.write_text("target_span_v = 0.93\n")
    for sample, (seed, span, code, trimmed) in enumerate([(1, 0.9597, 21, 0.9314), (2, 0.91, 40, 0.9297)], 1):
        folder = tmp_path / "search" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(
            f"seed = {seed}\nuntrimmed_span_v = {span}\ncode = {code}\ntrimmed_span_v = {trimmed}\n")
    output = tmp_path / "table.txt"
    assert trim_codes.main([str(target), str(tmp_path / "search"), str(output)]) == 0
    assert read_table(output) == read_table(CASES / "trim_table.txt")


def test_generator_fails_on_a_run_without_figures(tmp_path):
    target = tmp_path / "target.log"
    target.write_text("target_span_v = 0.93\n")
    folder = tmp_path / "search" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("error: ngspice failed\n")
    assert trim_codes.main([str(target), str(tmp_path / "search"), str(tmp_path / "table.txt")]) == 1


# COLUMN-DECK SEARCH

def test_column_search_error_is_in_lsb_of_the_target():
    import trim_column
    # one LSB is 0.93 / 31 = 30 mV; above the target is positive, below negative
    assert trim_column.lsb_error({30: 0.96, 31: 0.90}, 30) == pytest.approx(1.0)
    assert trim_column.lsb_error({30: 0.96, 31: 0.90}, 31) == pytest.approx(-1.0)
    with pytest.raises(KeyError):
        trim_column.lsb_error({30: 0.96}, 29)


def test_column_search_runs_both_spans_against_their_targets():
    import trim_column
    text = trim_column.control(0.933213)
    assert "if linespan > 0.933213" in text
    assert "if cellspan > 0.93" in text
    assert text.index("linespan > ") < text.index("cellspan > ")

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "scripts"))
import datasheet  # noqa: E402
from measure import BadData, read_trace  # noqa: E402

CASES = Path(__file__).parent / "cases"


def hold_case(code):
    ends = datasheet.read_hold(CASES / "datasheet_hold.txt")
    time, volts = read_trace(CASES / f"datasheet_hold_wave_{code}.txt", columns=2)
    return time, volts, ends


# HOLD DRIFT

def test_falling_cell_drifts_down_by_a_known_amount():
    time, volts, ends = hold_case(31)
    moments, drift = datasheet.hold_drift(time, volts, *ends[31], 0.03)
    assert moments[0] == pytest.approx(44e-9)
    assert drift[0] == pytest.approx(0, abs=1e-4)
    assert drift[-2] == pytest.approx(-0.05, rel=1e-3)
    assert drift[-1] == pytest.approx(-0.1, rel=1e-6)


def test_rising_cell_drifts_up():
    time, volts, ends = hold_case(0)
    _, drift = datasheet.hold_drift(time, volts, *ends[0], 0.03)
    assert drift[-1] == pytest.approx(0.05, rel=1e-6)


def test_wave_of_the_other_polarity_fails():
    time, volts, ends = hold_case(31)
    with pytest.raises(BadData):
        datasheet.hold_drift(time, volts, *ends[0], 0.03)


def test_wave_that_starts_after_the_written_instant_fails():
    time, volts, ends = hold_case(31)
    with pytest.raises(BadData):
        datasheet.hold_drift(time[3:], volts[3:], *ends[31], 0.03)


def test_garbled_wave_fails():
    with pytest.raises(BadData):
        read_trace(CASES / "datasheet_hold_wave_garbled.txt", columns=2)


def test_hold_file_with_one_polarity_fails():
    with pytest.raises(BadData):
        datasheet.read_hold(CASES / "hold_one_polarity.txt")


# WORST AND SUMMARY

def test_worst_is_the_largest_in_either_order():
    assert datasheet.worst_of({"tt": 8.3, "ss_cold": 11.4}) == "ss_cold"
    assert datasheet.worst_of({"ss_cold": 11.4, "tt": 8.3}) == "ss_cold"


def test_summary_of_known_rows():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    entries = values["device_stress"]
    for order in (entries, entries[::-1]):
        assert datasheet.summary(order, "tt", "max") == (1.69, 1.84, 2.02, "ff_hot")
        assert datasheet.summary(order, "tt", "min") == (1.69, 1.84, 2.02, "ss_cold")


def test_limit_is_judged_on_the_right_side():
    assert datasheet.met({"max": 1.98}, 1.84)
    assert not datasheet.met({"max": 1.98}, 2.02)
    assert not datasheet.met({"min": 0}, -0.1)


@pytest.mark.parametrize("case", ["datasheet_values_garbled.csv", "datasheet_values_short.csv", "no_such_values.csv"])
def test_bad_values_file_fails(case):
    with pytest.raises(BadData):
        datasheet.read_values(CASES / case)


# RUN FOLDERS

def test_folder_names():
    assert datasheet.split_folder("tt_temp_-20") == ("tt", -20)
    assert datasheet.split_folder("ff_hot_temp_85.0") == ("ff_hot", 85)
    assert datasheet.split_folder("sf_cold") == ("sf_cold", None)
    with pytest.raises(BadData):
        datasheet.split_folder("tt_temp_hot")


def test_view_follows_the_cells_file(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench settle\n* clema_array, extracted by Magic\n")
    assert datasheet.view_of(tmp_path) == "schematic, extracted array"
    (tmp_path / "cells.spice").write_text("* The cells of bench pedestal\n* sky130_fd_sc_hd__buf_2\n")
    assert datasheet.view_of(tmp_path) == "schematic"
    (tmp_path / "cells.spice").write_text("* clema_cell, extracted by Magic\n* clema_wldrv\n")
    assert datasheet.view_of(tmp_path) == "schematic, extracted cell"
    (tmp_path / "cells.spice").write_text(
        "* clema_cell, extracted by Magic\n* clema_array, extracted by Magic\n* clema_load, extracted by Magic\n")
    assert datasheet.view_of(tmp_path) == "schematic, extracted array, load and cell"
    with pytest.raises(BadData):
        datasheet.view_of(tmp_path / "missing")


def test_missing_run_fails_before_plotting(capsys):
    assert datasheet.main([str(CASES / "no_such_run")]) == 1
    assert "no such run folder" in capsys.readouterr().err
    assert datasheet.main([str(CASES / "no_such_run"), "--table"]) == 1


# MODEL FIGURES

def test_command_log_figures_are_read(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("error_mv = 1.5\nnoise line\nframe_errors = 0\n")
    assert datasheet.read_figures(log) == {"error_mv": 1.5, "frame_errors": 0.0}


def test_command_log_with_a_garbled_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("error_mv = 1.5x\n")
    with pytest.raises(BadData):
        datasheet.read_figures(log)


def test_missing_command_log_fails(tmp_path):
    with pytest.raises(BadData):
        datasheet.read_figures(tmp_path / "command.log")


# GAIN TRIM

def test_deviations_from_the_mean_in_percent():
    values, spread = datasheet.deviations([1.0, 2.0, 3.0])
    assert values == pytest.approx([-50, 0, 50])
    assert spread == pytest.approx(50)
    assert datasheet.deviations([3.0, 1.0])[0] == pytest.approx([50, -50])


def test_a_spread_of_one_sample_fails():
    with pytest.raises(BadData):
        datasheet.deviations([0.93])


def test_gain_trim_log_without_a_span_fails(tmp_path):
    folder = tmp_path / "spec" / "gain_trim" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("code = 32\nfull_scale_cold_v = 0.88\n")
    with pytest.raises(BadData, match="untrimmed_cold_v"):
        datasheet.load_gain_trim(tmp_path)


def test_trim_transfer_with_a_missing_code_fails(tmp_path):
    folder = tmp_path / "spec" / "trim_transfer" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "transfer.txt").write_text("".join(f"{code} {100 + code - 32}\n" for code in range(63)))
    with pytest.raises(BadData, match="0 to 63"):
        datasheet.load_trim_transfer(tmp_path)


def test_provenance_names_configuration_and_commit_not_a_folder():
    text = datasheet.provenance("/some/machine/build/signoff/clema_bias")
    assert "signoff/clema_bias.toml" in text
    assert "/some/machine" not in text and "build/signoff" not in text
    assert "commit " in text or "outside a git tree" in text

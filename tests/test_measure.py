import math
import subprocess
import sys
from pathlib import Path

import pytest

import measure
from measure import BadData

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def ideal(step=0.03):
    return [code * step for code in range(32)]


def write_levels(path, levels):
    path.write_text("".join(f"{code} {volts:.9g}\n" for code, volts in enumerate(levels)))
    return path


# LINEARITY

def test_bow_gives_known_inl_and_dnl():
    levels = [code * 0.03 + 2e-4 * code * (31 - code) for code in range(32)]
    inl, dnl, span = measure.linearity(levels)
    assert inl == pytest.approx(1.6, rel=1e-9)
    assert dnl == pytest.approx(0.2, rel=1e-9)
    assert span == pytest.approx(0.93)


def test_offset_and_gain_are_not_inl():
    levels = [0.1 + code * 0.027 for code in range(32)]
    inl, dnl, span = measure.linearity(levels)
    assert inl < 1e-9 and dnl < 1e-9
    assert span == pytest.approx(0.837)


@pytest.mark.parametrize("high, low", [(0.4, -0.3), (0.3, -0.4)])
def test_worst_inl_in_both_orders(high, low):
    levels = ideal()
    levels[5] += high * 0.03
    levels[20] += low * 0.03
    inl, dnl, _ = measure.linearity(levels)
    assert inl == pytest.approx(0.4)
    assert dnl == pytest.approx(0.4)


def test_inl_sign_is_kept_per_code():
    levels = ideal()
    levels[9] -= 0.012
    inl, dnl = measure.endpoint_errors(levels)
    assert inl[9] == pytest.approx(-0.4)
    assert dnl[8] == pytest.approx(-0.4) and dnl[9] == pytest.approx(0.4)


def test_falling_span_has_no_lsb():
    with pytest.raises(BadData):
        measure.linearity(list(reversed(ideal())))


@pytest.mark.parametrize("name", ["levels_garbled.txt", "levels_unordered.txt", "levels_text.txt", "levels_short.txt", "absent.txt"])
def test_bad_level_files_fail(name):
    with pytest.raises(BadData):
        measure.read_levels(CASES / name)


def test_command_prints_figures(tmp_path):
    path = write_levels(tmp_path / "levels.txt", [code * 0.03 + 2e-4 * code * (31 - code) for code in range(32)])
    done = subprocess.run([sys.executable, "-m", "measure", "levels", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if line)
    assert float(figures["inl_lsb"]) == pytest.approx(1.6, rel=1e-5)
    assert float(figures["full_scale_v"]) == pytest.approx(0.93, rel=1e-5)


def test_command_fails_on_garbled_file():
    done = subprocess.run([sys.executable, "-m", "measure", "levels", str(CASES / "levels_text.txt")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "not numeric" in done.stderr


# FRAME

def frame(offsets):
    codes = [0, 31, 0, 31, 16, 15, 1, 30, 8, 23, 4, 27, 2, 29, 12, 19]
    return [(code, 0.01 + code * 0.03 + offsets.get(row, 0.0)) for row, code in enumerate(codes)]


def test_frame_counts_cells_past_half_lsb():
    assert measure.frame_errors(frame({})) == 0
    assert measure.frame_errors(frame({4: 0.4 * 0.03, 5: -0.45 * 0.03})) == 0
    assert measure.frame_errors(frame({4: 0.6 * 0.03, 9: -0.6 * 0.03})) == 2


def test_frame_without_full_scale_fails():
    rows = [(row[1], row[2]) for row in measure._rows(CASES / "frame_no_full_scale.txt", 3)]
    with pytest.raises(BadData):
        measure.frame_errors(rows)


def write_frame(path, offsets):
    path.write_text("".join(f"{row} {code} {volts:.6f}\n" for row, (code, volts) in enumerate(frame(offsets))))
    return path


def test_frame_command_prints_each_rate(tmp_path):
    slow = write_frame(tmp_path / "frame.txt", {})
    fast = write_frame(tmp_path / "frame_fast.txt", {5: -0.7 * 0.03})
    middle = write_frame(tmp_path / "frame_50.txt", {4: 0.6 * 0.03, 9: -0.6 * 0.03})
    done = subprocess.run([sys.executable, "-m", "measure", "frame", str(slow), "--also", f"fast={fast}",
                           "--also", f"50={middle}"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split("\n")[:3] == ["frame_errors = 0", "frame_errors_fast = 1", "frame_errors_50 = 2"]


@pytest.mark.parametrize("also", ["fast", "=x", "fa st=x", "fast=missing.txt", "fast=garbled"])
def test_frame_command_fails_on_bad_or_missing_frames(tmp_path, also):
    slow = write_frame(tmp_path / "frame.txt", {})
    (tmp_path / "garbled").write_text("0 0 0.01\n1 31 x\n")
    also = also.replace("garbled", str(tmp_path / "garbled")).replace("missing.txt", str(tmp_path / "missing.txt"))
    done = subprocess.run([sys.executable, "-m", "measure", "frame", str(slow), "--also", also],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "error:" in done.stderr


# SETTLING

FINALS = (0.0, 0.93)


def exponential_steps(tau_up, tau_down, delay=0.0, up_at=20e-9, down_at=100e-9, top=0.93):
    time = [index * 1e-11 for index in range(20001)]
    drive = [1.8 if up_at <= moment < down_at else 0.0 for moment in time]
    cell = []
    for moment in time:
        if moment < up_at + delay:
            cell.append(0.0)
        elif moment < down_at + delay:
            cell.append(top * (1 - math.exp(-(moment - up_at - delay) / tau_up)))
        else:
            start = top * (1 - math.exp(-(down_at - up_at) / tau_up))
            cell.append(start * math.exp(-(moment - down_at - delay) / tau_down))
    return time, cell, drive


@pytest.mark.parametrize("tau_up, tau_down", [(2e-9, 3e-9), (3e-9, 2e-9)])
def test_settling_of_both_steps(tau_up, tau_down):
    worst, up, down, step = measure.settling(*exponential_steps(tau_up, tau_down), level=0.5, window=60e-9, finals=FINALS)
    assert step == pytest.approx(0.03)
    assert up == pytest.approx(tau_up * math.log(62), rel=2e-3)
    assert down == pytest.approx(tau_down * math.log(62), rel=2e-3)
    assert worst == pytest.approx(3e-9 * math.log(62), rel=2e-3)


def test_settling_counts_from_the_drive_edge():
    _, up, _, _ = measure.settling(*exponential_steps(2e-9, 2e-9, delay=1e-9), level=0.5, window=60e-9, finals=FINALS)
    assert up == pytest.approx(1e-9 + 2e-9 * math.log(62), rel=2e-3)


def test_settling_is_judged_against_the_true_final_level():
    # a 1 LSB tail of 35 ns under a 2 ns step: 0.56 LSB left at 20 ns, so it settles at 35 ln 2,
    # where a final taken 40 ns after the edge would pass it near 8 ns
    time, cell, drive = exponential_steps(2e-9, 2e-9)
    tail = [0.03 * math.exp(-(moment - 20e-9) / 35e-9) if 20e-9 <= moment < 100e-9 else 0.0 for moment in time]
    cell = [value - extra for value, extra in zip(cell, tail)]
    _, up, _, _ = measure.settling(time, cell, drive, level=0.5, window=60e-9, finals=FINALS)
    assert up == pytest.approx(35e-9 * math.log(2), rel=0.01)


def normalised_steps(tau_up, tau_down, top=1.08):
    """A drive from 0 to 1 and back with 2 ns ramps, and a one-pole cell that starts at each ramp's middle."""
    time = [index * 1e-11 for index in range(16001)]
    drive, cell = [], []
    for moment in time:
        drive.append(min(max((moment - 20e-9) / 2e-9, 0.0), 1.0) - min(max((moment - 100e-9) / 2e-9, 0.0), 1.0))
        if moment < 21e-9:
            cell.append(0.0)
        elif moment < 101e-9:
            cell.append(top * (1 - math.exp(-(moment - 21e-9) / tau_up)))
        else:
            cell.append(top * (1 - math.exp(-80e-9 / tau_up)) * math.exp(-(moment - 101e-9) / tau_down))
    return time, cell, drive


def write_settle_files(folder, trace, finals=(0.0, 1.08)):
    (folder / "settle.txt").write_text("".join(f"{moment:.6e} {cell:.9g} {drive:.9g}\n" for moment, cell, drive in zip(*trace)))
    (folder / "settle_final.txt").write_text(f"{finals[0]} {finals[1]}\n")


# 2 ns ln(1.08 V / 15 mV) = 8.553 ns and 3 ns ln 72 = 12.830 ns, both timed from mid-swing
@pytest.mark.parametrize("tau_up, tau_down, up_ns, down_ns", [(2e-9, 3e-9, 8.553, 12.830), (3e-9, 2e-9, 12.830, 8.553)])
def test_settling_from_mid_swing_to_15_mv(tau_up, tau_down, up_ns, down_ns):
    worst, up, down, _ = measure.settling(*normalised_steps(tau_up, tau_down), level=0.5, window=40e-9, finals=(0.0, 1.08))
    assert up * 1e9 == pytest.approx(up_ns, abs=0.005)
    assert down * 1e9 == pytest.approx(down_ns, abs=0.005)
    assert worst * 1e9 == pytest.approx(12.830, abs=0.005)


def test_settling_tolerance_does_not_follow_the_span():
    # 1.08 V / 31 would allow 17.4 mV and give 2 ns ln 62 = 8.254 ns
    _, up, _, _ = measure.settling(*normalised_steps(2e-9, 2e-9), level=0.5, window=40e-9, finals=(0.0, 1.08))
    assert up * 1e9 == pytest.approx(8.553, abs=0.005)


def test_settle_command_on_a_normalised_drive(tmp_path):
    write_settle_files(tmp_path, normalised_steps(2e-9, 3e-9))
    done = subprocess.run([sys.executable, "-m", "measure", "settle", str(tmp_path / "settle.txt"), "--level", "0.5", "--window", "40e-9",
                           "--finals", str(tmp_path / "settle_final.txt")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.split("\n") if line)}
    assert figures["settle_up_ns"] == pytest.approx(8.553, abs=0.005)
    assert figures["settle_down_ns"] == pytest.approx(12.830, abs=0.005)
    assert figures["settle_ns"] == pytest.approx(12.830, abs=0.005)


def test_settle_command_times_other_nodes_on_the_same_edges(tmp_path):
    # the bit line settles in 2 ns ln 72 = 8.553 ns up, the cell behind it in 3 ns ln 72 = 12.830 ns;
    # given in either order, each figure keeps its own node's name
    write_settle_files(tmp_path, normalised_steps(3e-9, 2e-9))
    line = normalised_steps(2e-9, 3e-9)
    (tmp_path / "line.txt").write_text("".join(f"{moment:.6e} {cell:.9g} {drive:.9g}\n" for moment, cell, drive in zip(*line)))
    for main, other, main_up, other_up in [("settle.txt", "line.txt", 12.830, 8.553), ("line.txt", "settle.txt", 8.553, 12.830)]:
        done = subprocess.run([sys.executable, "-m", "measure", "settle", str(tmp_path / main), "--level", "0.5", "--window", "40e-9",
                               "--finals", str(tmp_path / "settle_final.txt"), "--also", f"bl={tmp_path / other}"],
                              cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.split("\n") if line)}
        assert figures["settle_up_ns"] == pytest.approx(main_up, abs=0.005)
        assert figures["bl_settle_up_ns"] == pytest.approx(other_up, abs=0.005)
        assert figures["bl_settle_down_ns"] == pytest.approx(main_up, abs=0.005)


@pytest.mark.parametrize("also", ["bl=absent.txt", "bl", "=line.txt", f"bl={CASES / 'settle_garbled.txt'}"])
def test_settle_command_fails_on_a_bad_other_node(tmp_path, also):
    write_settle_files(tmp_path, normalised_steps(2e-9, 2e-9))
    done = subprocess.run([sys.executable, "-m", "measure", "settle", str(tmp_path / "settle.txt"), "--level", "0.5", "--window", "40e-9",
                           "--finals", str(tmp_path / "settle_final.txt"), "--also", also], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "error:" in done.stderr and not done.stdout


@pytest.mark.parametrize("trace, finals", [("settle_garbled.txt", None), ("settle_two_columns.txt", None), ("absent.txt", None),
                                           (None, "absent.txt"), (None, "settle_final_garbled.txt")])
def test_settle_command_fails_on_missing_or_garbled_files(tmp_path, trace, finals):
    write_settle_files(tmp_path, normalised_steps(2e-9, 2e-9))
    trace_path = CASES / trace if trace else tmp_path / "settle.txt"
    finals_path = CASES / finals if finals else tmp_path / "settle_final.txt"
    done = subprocess.run([sys.executable, "-m", "measure", "settle", str(trace_path), "--level", "0.5", "--window", "40e-9",
                           "--finals", str(finals_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "error:" in done.stderr and not done.stdout


@pytest.mark.parametrize("level", [0.0, 1.0, 0.9 * 1.8])
def test_settling_threshold_outside_the_swing_fails(level):
    with pytest.raises(BadData):
        measure.settling(*normalised_steps(2e-9, 2e-9), level=level, window=40e-9, finals=(0.0, 1.08))


def test_settling_needs_a_drive_that_swings():
    time, cell, _ = normalised_steps(2e-9, 2e-9)
    with pytest.raises(BadData):
        measure.settling(time, cell, [0.5] * len(time), level=0.5, window=40e-9, finals=(0.0, 1.08))


@pytest.mark.parametrize("text", ["", "0.0\n", "0.0 0.93\n0.0 0.93\n", "low high\n", "0.93 0.0\n"])
def test_finals_missing_short_garbled_or_reversed_fail(tmp_path, text):
    path = tmp_path / "settle_final.txt"
    path.write_text(text)
    with pytest.raises(BadData):
        measure.read_finals(path)


def test_finals_are_read_low_then_high(tmp_path):
    path = tmp_path / "settle_final.txt"
    path.write_text("-0.002 0.931\n")
    assert measure.read_finals(path) == (-0.002, 0.931)


def test_finals_file_that_is_missing_fails(tmp_path):
    with pytest.raises(BadData):
        measure.read_finals(tmp_path / "none.txt")


def test_settling_window_past_the_trace_fails():
    with pytest.raises(BadData):
        measure.settling(*exponential_steps(2e-9, 2e-9), level=0.5, window=150e-9, finals=FINALS)


def test_settling_needs_both_steps():
    time, cell, drive = exponential_steps(2e-9, 2e-9, down_at=1.0)
    with pytest.raises(BadData):
        measure.settling(time, cell, drive, level=0.5, window=60e-9, finals=FINALS)


def test_trace_with_time_going_back_fails(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("0 0 0\n1e-9 0.1 1.8\n0.5e-9 0.2 1.8\n")
    with pytest.raises(BadData):
        measure.read_trace(path)


# HOLD

@pytest.mark.parametrize("low_drift, high_drift", [(0.006, -0.010), (0.010, -0.006)])
def test_droop_in_both_orders(low_drift, high_drift):
    worst, step = measure.droop(0.0, low_drift, 0.93, 0.93 + high_drift)
    assert step == pytest.approx(0.03)
    assert worst == pytest.approx(1 / 3)


def test_droop_lsb_follows_the_written_span():
    worst, step = measure.droop(-0.01, -0.004, 0.806, 0.806)
    assert step == pytest.approx(0.816 / 31)
    assert worst == pytest.approx(0.006 / (0.816 / 31))


def test_hold_file_needs_both_polarities():
    done = subprocess.run([sys.executable, "-m", "measure", "hold", str(CASES / "hold_one_polarity.txt")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0

import math
from pathlib import Path

import pytest

from measure import BadData
from measure.model import fit_dac, fit_pedestal, model_error, model_frame_errors, read_frame, tail_tau

CASES = Path(__file__).parent / "cases"


def dac_levels(unit_current, load_ohm, unit_rout):
    return [code * unit_current * load_ohm * unit_rout / (unit_rout + code * load_ohm) for code in range(32)]


# DAC FIT

def test_dac_fit_recovers_current_and_output_resistance():
    unit_current, unit_rout = fit_dac(dac_levels(10e-6, 3000, 50e6), 3000)
    assert unit_current == pytest.approx(10e-6, rel=1e-9)
    assert unit_rout == pytest.approx(50e6, rel=1e-6)


def test_dac_fit_splits_current_from_the_load():
    unit_current, _ = fit_dac(dac_levels(10e-6, 3000, 50e6), 6000)
    assert unit_current == pytest.approx(5e-6, rel=1e-6)


def test_dac_fit_of_ideal_levels_has_no_finite_rout():
    _, unit_rout = fit_dac([code * 0.03 for code in range(32)], 3000)
    assert unit_rout > 1e12


@pytest.mark.parametrize("levels", [[code * 0.03 for code in range(31)], [0.0] * 32, [-code * 0.03 for code in range(32)]])
def test_dac_fit_refuses_bad_levels(levels):
    with pytest.raises(BadData):
        fit_dac(levels, 3000)


# PEDESTAL FIT

def test_pedestal_line_keeps_its_sign():
    line = [0.06 * index for index in range(16)]
    offset, slope = fit_pedestal(line, [volts + 2e-3 - 0.01 * volts for volts in line])
    assert offset == pytest.approx(2e-3, abs=1e-12)
    assert slope == pytest.approx(-0.01, abs=1e-12)


def test_pedestal_needs_two_levels():
    with pytest.raises(BadData):
        fit_pedestal([0.3, 0.3], [0.302, 0.303])


# SETTLING TAIL

def step_trace(rise_tau, fall_tau, span=0.9):
    time, cell, drive = [], [], []
    for index in range(10001):
        moment = index * 1e-11
        if moment < 10e-9:
            volts, level = 0.0, 0.0
        elif moment < 60e-9:
            volts, level = span * (1 - math.exp(-(moment - 10e-9) / rise_tau)), 1.8
        else:
            volts, level = span * (1 - math.exp(-50e-9 / rise_tau)) * math.exp(-(moment - 60e-9) / fall_tau), 0.0
        time.append(moment)
        cell.append(volts)
        drive.append(level)
    return time, cell, drive


@pytest.mark.parametrize("rise, fall", [(2e-9, 3e-9), (3e-9, 2e-9)])
def test_tail_tau_takes_the_slower_step(rise, fall):
    assert tail_tau(*step_trace(rise, fall), 0.9, 35e-9, (0.0, 0.9)) == pytest.approx(3e-9, rel=0.01)


@pytest.mark.parametrize("rise, fall", [(30e-9, 2e-9), (2e-9, 30e-9)])
def test_tail_tau_of_a_tail_longer_than_the_window(rise, fall):
    # 1 % left only after 138 ns, so the time constant comes from what is left at 35 ns
    assert tail_tau(*step_trace(rise, fall), 0.9, 35e-9, (0.0, 0.9)) == pytest.approx(30e-9, rel=0.02)


def test_tail_tau_of_a_cell_moving_away_fails():
    time, cell, drive = step_trace(2e-9, 2e-9)
    cell = [-volts for volts in cell]
    with pytest.raises(BadData):
        tail_tau(time, cell, drive, 0.9, 35e-9, (0.0, 0.9))


def test_tail_tau_needs_both_steps():
    time, cell, drive = step_trace(2e-9, 2e-9)
    with pytest.raises(BadData):
        tail_tau(time[:5000], cell[:5000], drive[:5000], 0.9, 35e-9, (0.0, 0.9))


# AGREEMENT

@pytest.mark.parametrize("first, second", [(5e-3, -7e-3), (-7e-3, 5e-3)])
def test_model_error_takes_the_worst_code_either_way(first, second):
    circuit = [code * 0.03 for code in range(32)]
    model = list(circuit)
    model[3] += first
    model[20] += second
    error, code = model_error(model, circuit)
    assert error == pytest.approx(7e-3)
    assert code == (20 if second < first else 3)


def test_model_error_needs_32_codes():
    with pytest.raises(BadData):
        model_error([0.0] * 31, [0.0] * 32)


# FRAME

def write_frame(path, shifts=None, lsb=0.03):
    shifts = shifts or {}
    lines = [f"# lsb_v {lsb}"]
    for row in range(16):
        for column in range(16):
            code = (row * 16 + column) % 32
            expected = code * lsb + 2e-3
            lines.append(f"{row} {column} {code} {expected + shifts.get((row, column), 0.0) * lsb:.7f} {expected:.7f}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_frame_counts_cells_past_half_an_lsb_both_ways(tmp_path):
    path = write_frame(tmp_path / "frame.txt", {(0, 0): 0.6, (5, 7): -0.6, (9, 9): 0.4})
    assert model_frame_errors(*read_frame(path)) == 2


def test_frame_lsb_scales_the_limit(tmp_path):
    path = write_frame(tmp_path / "frame.txt", {(2, 3): 0.3})
    lsb, cells = read_frame(path)
    assert model_frame_errors(lsb / 2, cells) == 1


def test_frame_needs_every_cell(tmp_path):
    path = write_frame(tmp_path / "frame.txt")
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(BadData):
        model_frame_errors(*read_frame(path))


def test_frame_needs_every_code_eight_times(tmp_path):
    path = write_frame(tmp_path / "frame.txt")
    lines = path.read_text().splitlines()
    row, column, _, stored, expected = lines[1].split()
    lines[1] = f"{row} {column} 5 {stored} {expected}"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BadData):
        model_frame_errors(*read_frame(path))


@pytest.mark.parametrize("case", ["model_frame_no_lsb.txt", "model_frame_garbled.txt"])
def test_frame_refuses_garbled_files(case):
    with pytest.raises(BadData):
        model_frame_errors(*read_frame(CASES / case))


def test_frame_refuses_a_missing_file(tmp_path):
    with pytest.raises(BadData):
        read_frame(tmp_path / "none.txt")

import math

from . import CODES, BadData, _rows, _value_at, full_scale_steps, settle_after


def _line(xs, ys):
    """Least-squares intercept and slope of ys against xs."""
    count = len(xs)
    if count < 2 or count != len(ys):
        raise BadData("a line needs two or more points, as many x as y")
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise BadData("the points share one x, so they give no slope")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return mean_y - slope * mean_x, slope


# DAC

def fit_dac(levels, load_ohm):
    """Unit current and unit output resistance from the 32 static levels and the load.

    With M units of current Iu and output resistance Rout into RL,
    V = M Iu RL Rout / (Rout + M RL), so M / V = 1 / (Iu RL) + M / (Iu Rout),
    a line in M whose intercept and slope give Iu and Rout.
    """
    if len(levels) != CODES:
        raise BadData(f"{len(levels)} levels, not {CODES}")
    if load_ohm <= 0:
        raise BadData(f"the load of {load_ohm:.4g} Ohm is not positive")
    units = list(range(1, CODES))
    if any(levels[code] <= 0 for code in units):
        raise BadData("a level above code 0 is not positive")
    intercept, slope = _line(units, [code / levels[code] for code in units])
    if intercept <= 0:
        raise BadData("the levels give no positive unit current")
    unit_current = 1 / (intercept * load_ohm)
    unit_rout = math.inf if slope <= 0 else 1 / (slope * unit_current)
    return unit_current, unit_rout


# PEDESTAL

def fit_pedestal(bit_line, stored):
    """Offset (at 0 V) and slope of the pedestal, stored minus bit line, against the bit line."""
    return _line(bit_line, [cell - line for line, cell in zip(bit_line, stored)])


# SETTLING

def tail_tau(time, cell, drive, level, window, finals):
    """Slowest time constant of the cell's tail after the drive's full-scale steps.

    Each step's tail runs from 10 % to 1 % of the step left, against the true final levels
    (low, high), so tau = (t1 - t10) / ln 10. A tail still above 1 % at the end of the window
    gives the one-pole time constant of what is left there, window / ln(span / left). The
    slower of the rising and falling steps is returned.
    """
    steps = full_scale_steps(time, cell, drive, level, window, finals)
    span = finals[1] - finals[0]
    if span <= 0:
        raise BadData("the steps have no span")
    taus = []
    for moment, _, final in steps:
        ten = settle_after(time, cell, moment, moment + window, final, 0.1 * span)
        one = settle_after(time, cell, moment, moment + window, final, 0.01 * span)
        if one < window and one > ten:
            taus.append((one - ten) / math.log(10))
            continue
        left = abs(_value_at(time, cell, moment + window) - final)
        if not 0 < left < span:
            raise BadData("the cell does not move toward its final level")
        taus.append(window / math.log(span / left))
    return max(taus)


# AGREEMENT

def model_error(model_levels, transistor_levels):
    """Worst |model - transistor| over the 32 written codes, in V, and its code."""
    if len(model_levels) != CODES or len(transistor_levels) != CODES:
        raise BadData(f"both level lists need {CODES} codes")
    errors = [abs(model - circuit) for model, circuit in zip(model_levels, transistor_levels)]
    worst = max(errors)
    return worst, errors.index(worst)


def read_frame(path):
    """LSB and cells (row, column, code, stored, expected) of a frame file.

    The first line is '# lsb_v VALUE'; every other line is one cell.
    """
    try:
        with open(path) as handle:
            first = handle.readline().split()
    except OSError as error:
        raise BadData(f"{path}: {error.strerror}") from None
    if len(first) != 3 or first[:2] != ["#", "lsb_v"]:
        raise BadData(f"{path}: the first line must be '# lsb_v VALUE'")
    try:
        lsb = float(first[2])
    except ValueError:
        raise BadData(f"{path}: the LSB is not numeric") from None
    if not lsb > 0:
        raise BadData(f"{path}: the LSB is not positive")
    return lsb, _rows(path, 5)


def model_frame_errors(lsb, cells, limit=0.5, rows=16, columns=16, repeats=8):
    """Cells of a full frame stored more than limit LSB off their expected level.

    The frame must hold every cell of rows x columns once and every code repeats times or more.
    """
    places = sorted((int(row), int(column)) for row, column, *_ in cells)
    if places != [(row, column) for row in range(rows) for column in range(columns)]:
        raise BadData(f"the frame must hold each of the {rows} x {columns} cells once")
    for code in range(CODES):
        if sum(cell[2] == code for cell in cells) < repeats:
            raise BadData(f"code {code} is written fewer than {repeats} times")
    return sum(abs(stored - expected) > limit * lsb for _, _, _, stored, expected in cells)

import math

CODES = 32
STEPS = CODES - 1

# Settling is judged against 0.5 LSB of the specified 30 mV step at every corner. The corner's
# own span over 31 is wider where the column runs untrimmed above 0.93 V, and would ease it.
SPEC_LSB_V = 0.030


class BadData(ValueError):
    """A bench wrote a file that can't be measured."""


# READING

def _rows(path, width):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.lstrip().startswith("#")]
    except OSError as error:
        raise BadData(f"{path}: {error.strerror}") from None
    if not lines:
        raise BadData(f"{path}: no data")
    rows = []
    for number, words in enumerate(lines, 1):
        if len(words) != width:
            raise BadData(f"{path}: line {number} has {len(words)} fields, not {width}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BadData(f"{path}: line {number} is not numeric: {' '.join(words)}") from None
        if not all(math.isfinite(value) for value in values):
            raise BadData(f"{path}: line {number} holds a value that is not finite")
        rows.append(values)
    return rows


def read_levels(path):
    """The 32 voltages of a file of lines 'code volts', codes 0 to 31 in order."""
    rows = _rows(path, 2)
    codes = [row[0] for row in rows]
    if codes != list(range(CODES)):
        raise BadData(f"{path}: codes must run 0 to {STEPS} once each, in order")
    return [row[1] for row in rows]


def read_trace(path, columns=3):
    """Columns of a wrdata file written with a single time scale, time first and rising."""
    rows = _rows(path, columns)
    if len(rows) < 2 or any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise BadData(f"{path}: time must rise from row to row")
    return [list(column) for column in zip(*rows)]


# LINEARITY

def lsb_of_span(low, high):
    step = (high - low) / STEPS
    if step <= 0:
        raise BadData(f"the span {high - low:.4g} V is not positive, so it has no LSB")
    return step


def endpoint_errors(levels):
    """INL of every code against the endpoint line, and DNL of every step, both in LSB."""
    if len(levels) != CODES:
        raise BadData(f"{len(levels)} levels, not {CODES}")
    step = lsb_of_span(levels[0], levels[-1])
    inl = [(volts - levels[0]) / step - code for code, volts in enumerate(levels)]
    dnl = [(high - low) / step - 1 for low, high in zip(levels, levels[1:])]
    return inl, dnl


def linearity(levels):
    """Worst |INL| and |DNL| in LSB, and the span in V."""
    inl, dnl = endpoint_errors(levels)
    return max(map(abs, inl)), max(map(abs, dnl)), levels[-1] - levels[0]


def frame_errors(cells, limit=0.5):
    """Cells stored more than limit LSB off the line through the frame's code-0 and code-31 cells.

    cells is a list of (code, volts). Where a code is written to several cells, the line runs
    through their mean.
    """
    if not cells:
        raise BadData("the frame holds no cells")

    def mean(code):
        found = [volts for written, volts in cells if written == code]
        if not found:
            raise BadData(f"the frame holds no cell of code {code}, so it has no endpoint line")
        return sum(found) / len(found)

    low, high = mean(0), mean(STEPS)
    step = lsb_of_span(low, high)
    if any(not 0 <= code <= STEPS or code != int(code) for code, _ in cells):
        raise BadData("a frame code lies outside 0 to 31")
    return sum(abs(volts - low - code * step) > limit * step for code, volts in cells)


# SETTLING

def edges(time, drive, level):
    """Times at which drive crosses level, each with its direction (+1 rising, -1 falling)."""
    found = []
    for index in range(1, len(time)):
        before, after = drive[index - 1] - level, drive[index] - level
        if before < 0 <= after or before >= 0 > after:
            share = before / (before - after)
            found.append((time[index - 1] + share * (time[index] - time[index - 1]), 1 if after >= 0 else -1))
    return found


def _value_at(time, signal, moment):
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return signal[index - 1] + share * (signal[index] - signal[index - 1])
    return signal[-1]


def settle_after(time, signal, start, stop, final, tolerance):
    """Time from start until signal last leaves final +/- tolerance before stop."""
    last_out = start
    for index in range(1, len(time)):
        if time[index] <= start or time[index - 1] >= stop:
            continue
        if abs(signal[index] - final) > tolerance:
            last_out = min(time[index], stop)
        elif abs(signal[index - 1] - final) > tolerance:
            before, after = signal[index - 1] - final, signal[index] - final
            edge = tolerance if before > 0 else -tolerance
            share = (before - edge) / (before - after)
            last_out = max(last_out, time[index - 1] + share * (time[index] - time[index - 1]))
    return last_out - start


def read_finals(path):
    """Final cell levels (low, high) of the two full-scale steps, from one line 'low high'."""
    rows = _rows(path, 2)
    if len(rows) != 1:
        raise BadData(f"{path}: needs exactly one line 'low high'")
    low, high = rows[0]
    if high <= low:
        raise BadData(f"{path}: the high final level {high:.4g} V is not above the low one {low:.4g} V")
    return low, high


def full_scale_steps(time, cell, drive, level, window, finals):
    """The drive's first rising and first falling edge, as (moment, +1 or -1, final value).

    Each edge is taken where the drive crosses level, a fraction of its swing from its lowest
    to its highest value (0.5 is mid-swing). finals is (low, high), the cell's true final
    levels: high after the rising edge, low after the falling one.
    """
    if not 0 < level < 1:
        raise BadData(f"the drive threshold {level:.4g} is not a fraction of its swing")
    bottom, top = min(drive), max(drive)
    if top <= bottom:
        raise BadData("the drive does not swing")
    found = edges(time, drive, bottom + level * (top - bottom))
    rising = [moment for moment, way in found if way > 0]
    falling = [moment for moment, way in found if way < 0]
    if not rising or not falling:
        raise BadData("the drive needs a rising and a falling step")
    steps = [(rising[0], 1), (falling[0], -1)]
    if any(moment + window > time[-1] for moment, _ in steps):
        raise BadData("a settling window runs past the end of the trace")
    low, high = finals
    return [(moment, way, high if way > 0 else low) for moment, way in steps]


def settling(time, cell, drive, level, window, finals, limit=0.5):
    """Worst settling time of the cell after the drive's rising and falling full-scale steps.

    Each step is timed from the drive's crossing of level (a fraction of its swing) for window
    seconds, against the cell's true final level, to within limit LSB of the specified step.
    Returns the worst, rising and falling times and that LSB.
    """
    steps = full_scale_steps(time, cell, drive, level, window, finals)
    if finals[1] <= finals[0]:
        raise BadData("the high final level is not above the low one")
    times = {way: settle_after(time, cell, moment, moment + window, final, limit * SPEC_LSB_V) for moment, way, final in steps}
    return max(times.values()), times[1], times[-1], SPEC_LSB_V


# HOLD

def droop(written_low, end_low, written_high, end_high):
    """Worst drift of the two stored polarities, in LSB of the written span."""
    step = lsb_of_span(written_low, written_high)
    return max(abs(end_low - written_low), abs(end_high - written_high)) / step, step

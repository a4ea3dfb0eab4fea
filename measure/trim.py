"""Reading and searching the per-column gain trim: the code table and the DC spans."""

import math
import re

from . import STEPS, BadData

FINE_CODES = 64
MIDDLE_CODE = 32
# A sample whose untrimmed span moved by more than this fraction is another draw
FINGERPRINT_TOLERANCE = 2e-4

TARGET = re.compile(r"^target_span_v\s*=\s*(\S+)$")


def read_table(path):
    """The target span and, by seed, (untrimmed span, code, trimmed span) of a code table."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle]
    except OSError as error:
        raise BadData(f"{path}: {error.strerror}") from None
    target, entries = None, {}
    for number, line in enumerate(lines, 1):
        if not line or line.startswith("#"):
            continue
        match = TARGET.match(line)
        if match:
            if target is not None:
                raise BadData(f"{path}: line {number} gives the target a second time")
            target = _number(path, number, match.group(1))
            continue
        words = line.split()
        if len(words) != 4:
            raise BadData(f"{path}: line {number} has {len(words)} fields, not 4")
        seed, code = _whole(path, number, words[0]), _whole(path, number, words[2])
        untrimmed, trimmed = _number(path, number, words[1]), _number(path, number, words[3])
        if not 0 <= code < FINE_CODES:
            raise BadData(f"{path}: line {number}: code {code} is outside 0 to {FINE_CODES - 1}")
        if seed in entries:
            raise BadData(f"{path}: line {number}: seed {seed} is listed twice")
        entries[seed] = (untrimmed, code, trimmed)
    if target is None or target <= 0:
        raise BadData(f"{path}: no positive target_span_v line")
    if not entries:
        raise BadData(f"{path}: no samples")
    return target, entries


def _number(path, number, word):
    try:
        value = float(word)
    except ValueError:
        raise BadData(f"{path}: line {number}: {word} is not a number") from None
    if not math.isfinite(value):
        raise BadData(f"{path}: line {number}: {word} is not finite")
    return value


def _whole(path, number, word):
    if not re.fullmatch(r"\d+", word):
        raise BadData(f"{path}: line {number}: {word} is not a whole number")
    return int(word)


def nearest_code(spans, target):
    """Of the codes searched ({code: span}), the one whose span lies nearest the target; the lower on a tie."""
    if not spans:
        raise BadData("no spans searched")
    if any(not 0 <= code < FINE_CODES for code in spans):
        raise BadData(f"a searched code lies outside 0 to {FINE_CODES - 1}")
    return min(spans, key=lambda code: (abs(spans[code] - target), code))


def error_lsb(span, target):
    """Distance of a span from the target, in LSB of the target (span over 31 steps)."""
    return abs(span - target) / (target / STEPS)


def check_fingerprint(seed, span, entry_span):
    """Fail by name when a sample's untrimmed span is not the one its code was found on."""
    drift = abs(span - entry_span) / entry_span
    if drift > FINGERPRINT_TOLERANCE:
        raise BadData(f"seed {seed}: untrimmed span {span:.6g} V is {drift * 100:.3g} % off the table's "
                      f"{entry_span:.6g} V, so the table was found on another draw")

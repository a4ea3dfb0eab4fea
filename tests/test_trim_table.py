import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_bench  # noqa: E402

SOURCES = ["rtl/clema_sequencer.sv", "model/clema_column_model.sv", "model/clema_frame_bench.sv"]
TARGET_V = 0.93
# the model's default parameters: 10 uA units, 3 kOhm load, 35 MOhm unit output resistance
FULL_SCALE_V = 31 * 10e-6 * 3e3 * 35e6 / (35e6 + 31 * 3e3)
TRIM_STEP = 0.00268

# Column 5 is 5 % high and trimmed down by 19 codes, column 9 is 3 % low and trimmed up by 11.
SPANS = {5: 1.05 * TARGET_V, 9: 0.97 * TARGET_V}
CODES = {5: 13, 9: 43}


def table(samples=16, spans=SPANS, codes=CODES):
    lines = ["# seed untrimmed_span_v code trimmed_span_v", f"target_span_v = {TARGET_V}", ""]
    for column in range(samples):
        span, code = spans.get(column, TARGET_V), codes.get(column, 32)
        lines.append(f"{column + 1} {span:.6f} {code} {span * (1 + (code - 32) * TRIM_STEP):.6f}")
    return "\n".join(lines) + "\n"


def run(tmp_path, text):
    (tmp_path / "clema_model_params.svh").write_text("`define CLEMA_MODEL_FIT\n")
    path = tmp_path / "trim_codes.txt"
    if text is not None:
        path.write_text(text)
    return model_bench.icarus(tmp_path, SOURCES, "frame", [f"+trim_codes={path}"])


def test_table_gives_gains_codes_and_spreads(tmp_path):
    log = run(tmp_path, table(samples=18))
    read = {int(column): (float(gain), int(code))
            for column, gain, code in re.findall(r"^trim column (\d+) gain (\S+) code (\d+)$", log, re.MULTILINE)}
    assert sorted(read) == list(range(16))
    assert read[5] == (pytest.approx(1.05, abs=1e-6), 13)
    assert read[9] == (pytest.approx(0.97, abs=1e-6), 43)
    assert read[0] == (pytest.approx(1.0, abs=1e-6), 32)

    trimmed = [1.05 * (1 - 19 * TRIM_STEP), 0.97 * (1 + 11 * TRIM_STEP), 1.0]
    assert model_bench.printed(log, "flat_spread_untrimmed_lsb") == pytest.approx(0.08 * FULL_SCALE_V / 0.03, abs=0.02)
    assert model_bench.printed(log, "flat_spread_trimmed_lsb") == pytest.approx(
        (max(trimmed) - min(trimmed)) * FULL_SCALE_V / 0.03, abs=0.01)


def test_trim_code_moves_the_column_the_right_way(tmp_path):
    # column 5 trimmed up instead of down doubles its error
    log = run(tmp_path, table(codes={5: 51, 9: 43}))
    trimmed = [1.05 * (1 + 19 * TRIM_STEP), 0.97 * (1 + 11 * TRIM_STEP), 1.0]
    assert model_bench.printed(log, "flat_spread_trimmed_lsb") == pytest.approx(
        (max(trimmed) - min(trimmed)) * FULL_SCALE_V / 0.03, abs=0.01)


def test_missing_table_fails(tmp_path):
    with pytest.raises(model_bench.RunFailed, match="cannot be opened"):
        run(tmp_path, None)


def test_short_table_fails_by_name(tmp_path):
    with pytest.raises(model_bench.RunFailed, match="15 samples, 16 needed"):
        run(tmp_path, table(samples=15))


@pytest.mark.parametrize("line", ["3 0.93 twelve 0.93", "3 0.93 12", "3 0.93 12 0.93 7", "3 0.93 64 0.93", "3 -0.93 12 0.93"])
def test_garbled_sample_fails(tmp_path, line):
    lines = table().splitlines()
    lines[5] = line
    with pytest.raises(model_bench.RunFailed, match="line 6 is not"):
        run(tmp_path, "\n".join(lines) + "\n")


@pytest.mark.parametrize("target", ["", "target_span_v = 0.93\n", "target_span_v = 0\n"])
def test_table_needs_one_positive_target(tmp_path, target):
    text = table().replace(f"target_span_v = {TARGET_V}\n", target)
    with pytest.raises(model_bench.RunFailed, match="target_span_v"):
        run(tmp_path, text + target)

"""Fine-code search of one mismatch sample in the column deck itself.

The production test finds a column's code from the DC span of its bit line. This bench asks
whether that code is also the one that the written cell needs. In one deck, so under one draw
of mismatch, it searches the code twice: once on the bit line's DC span against the code
table's target, as the test does, and once on the span written into the far cell against the
written span that TRIM was set for. It prints both codes and the written span's error, in LSB,
at the bit line's code.

A seeded column deck does not draw the same mismatch as the gain_trim deck at the same seed
(ngspice draws over the whole deck, and the column holds more devices), so neither code can be
compared with the table's entry for that seed.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import BadData  # noqa: E402
from measure.trim import FINE_CODES, MIDDLE_CODE, STEPS, nearest_code, read_table  # noqa: E402
from scripts.gain_trim import read_spans  # noqa: E402
from scripts.model_bench import RunFailed, assemble, check_log  # noqa: E402
from scripts.trim import TARGET  # noqa: E402

DECK = "benches/trim_column.sp"

# Each code is one 75 ns run that writes code 31 and then code 0 into the far cell. Code 31
# stands on the bit line from the operating point to 45 ns, and code 0 from 45.1 ns, so the bit
# line at 44 ns and 69 ns gives its DC span to well under 0.01 %, and the far cell, closed at
# 40 ns and 65 ns, gives the written span.
BITS = "".join(f"""
let bit = 1.6 * (floor(code / {2 ** k}) - 2 * floor(code / {2 ** (k + 1)}))
alter vtc{k} dc = $&bit""" for k in range(6))

RUN = BITS + """
tran 100p 75n
meas tran mir_high find v(xbench.mir15) at=44n
meas tran mir_low find v(xbench.mir15) at=69n
meas tran bl_high find v(xbench.bl) at=44n
meas tran bl_low find v(xbench.bl) at=69n
let cellspan = mir_high - mir_low
let linespan = bl_high - bl_low
echo "$&code $&cellspan" >> written.txt
echo "$&code $&linespan" >> line.txt
"""

# The code range is halved from 32 on one of the two spans.
SEARCH = """
set low = 0
set high = {codes}
while $high - $low > 1
  let code = floor(($low + $high) / 2)
  set middle = "$&code"
""" + RUN + """
  if {span} > {target}
    set high = "$middle"
  else
    set low = "$middle"
  end
end
let code = $low
""" + RUN + """
if $high < {codes}
  let code = $high
""" + RUN + """
end
"""


def control(line_target):
    """The searches on the bit line's span and then on the written span."""
    return (SEARCH.format(codes=FINE_CODES, span="linespan", target=f"{line_target:.8g}")
            + SEARCH.format(codes=FINE_CODES, span="cellspan", target=f"{TARGET:.8g}"))


def lsb_error(written, code, target=TARGET):
    """Written span at a code off the target, in LSB of the target, signed (measure.trim.error_lsb
    gives its size alone)."""
    return (written[code] - target) / (target / STEPS)


def main(argv=None):
    parser = argparse.ArgumentParser(description="fine-code search of one sample in the column deck")
    parser.add_argument("table", help="code table, for its target span")
    args = parser.parse_args(argv)

    try:
        line_target, _ = read_table(args.table)
        work = Path(os.environ["SIGNOFF_DIR"])
        text = assemble(DECK, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        body, _, _ = text.rpartition(".end")
        for name in ("written.txt", "line.txt"):
            (work / name).unlink(missing_ok=True)
        (work / "run.sp").write_text(body + ".control\nset num_threads=1\nsave v(xbench.mir15) v(xbench.bl)\n"
                                     + control(line_target) + ".endc\n.end\n")
        with open(work / "run.log", "w") as log:
            status = subprocess.call(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
        check_log((work / "run.log").read_text(errors="replace"), status, work)

        written = read_spans(work / "written.txt")
        line = read_spans(work / "line.txt")
        line_code = nearest_code(line, line_target)
        written_code = nearest_code(written, TARGET)
        if line_code not in written:
            raise RunFailed(f"code {line_code} was not written")
        print(f"line_code = {line_code}")
        print(f"written_code = {written_code}")
        print(f"line_span_middle_v = {line.get(MIDDLE_CODE, float('nan')):.8g}")
        print(f"written_span_v = {written[line_code]:.8g}")
        print(f"written_error_lsb = {lsb_error(written, line_code):.4g}")
    except (BadData, RunFailed, OSError, KeyError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

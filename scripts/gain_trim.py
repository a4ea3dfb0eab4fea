import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import BadData  # noqa: E402
from measure.trim import (FINE_CODES, MIDDLE_CODE, check_fingerprint, error_lsb,  # noqa: E402
                          nearest_code, read_table)
from scripts.model_bench import RunFailed, assemble, check_log, printed  # noqa: E402

DECK = "benches/gain_trim.sp"
SEARCH_CORNER = "tt"

# CONTROL BLOCKS
# Each code is one operating point from the last, and the search halves the code range as a
# production test would. A sweep over all 64 codes took ten times as long, because every
# carry sends ngspice into gmin stepping on the whole array.
OFF = """
alter vcode dc = 0
op
let level = v(out)
set off = "$&level"
alter vcode dc = 1.6
"""

SPAN = """
alter vfine dc = {code}
op
let span = v(out) - $off
echo "{code} $&span" >> {file}
"""

SEARCH = """
set low = 0
set high = {codes}
while $high - $low > 1
  let middle = floor(($low + $high) / 2)
  set middle = "$&middle"
  alter vfine dc = $middle
  op
  let span = v(out) - $off
  echo "$middle $&span" >> search.txt
  if span > {target}
    set high = "$middle"
  else
    set low = "$middle"
  end
end
alter vfine dc = $low
op
let span = v(out) - $off
echo "$low $&span" >> search.txt
if $high < {codes}
  alter vfine dc = $high
  op
  let span = v(out) - $off
  echo "$high $&span" >> search.txt
end
"""

# Both ends of the temperature range come from one sweep, none on and all on at each.
ENDS = """
alter vfine dc = {code}
dc vcode 0 1.6 1.6 temp -20 85 105
let level = v(out)
let {name}_cold_v = level[1] - level[0]
let {name}_hot_v = level[3] - level[2]
print {name}_cold_v {name}_hot_v
"""


def deck(target=None, code=None):
    """The run's deck: a search when a target is given, the temperature ends when a code is."""
    blocks = []
    if target is not None:
        blocks += [OFF, SPAN.format(code=MIDDLE_CODE, file="middle.txt"),
                   SEARCH.format(codes=FINE_CODES, target=f"{target:.8g}")]
        if code is not None:
            blocks.append(SPAN.format(code=code, file="committed.txt"))
    if code is not None:
        blocks.append(ENDS.format(code=code, name="full_scale"))
        blocks.append(ENDS.format(code=MIDDLE_CODE, name="untrimmed"))
    text = assemble(DECK, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    body, end, _ = text.rpartition(".end")
    if not end:
        raise RunFailed(f"{DECK} has no .end")
    return body + ".control\nset num_threads=1\n" + "".join(blocks) + ".endc\n.end\n"


def simulate(text, work):
    for name in ("run.sp", "middle.txt", "search.txt", "committed.txt"):
        (work / name).unlink(missing_ok=True)
    (work / "run.sp").write_text(text)
    with open(work / "run.log", "w") as log:
        code = subprocess.call(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    return check_log((work / "run.log").read_text(errors="replace"), code, work)


def read_spans(path):
    """Spans by fine code from lines 'code volts'."""
    spans = {}
    for number, words in enumerate((line.split() for line in path.read_text().splitlines() if line.strip()), 1):
        if len(words) != 2:
            raise RunFailed(f"{path}: line {number} has {len(words)} fields, not 2")
        spans[int(float(words[0]))] = float(words[1])
    if not spans:
        raise RunFailed(f"{path}: no spans")
    return spans


def main(argv=None):
    parser = argparse.ArgumentParser(description="gain trim of one mismatch sample")
    parser.add_argument("table", help="code table, or the target span in volts with --search")
    parser.add_argument("--search", action="store_true",
                        help="only search this sample's code against the target given in place of a table")
    args = parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR", "build/gain_trim")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    seed = os.environ.get("SIGNOFF_SEED", "")
    try:
        if args.search:
            if corner != SEARCH_CORNER:
                raise RunFailed(f"the search runs at {SEARCH_CORNER} alone, not at {corner}")
            target = float(args.table)
            if not seed.isdigit():
                # without mismatch the run only gives the target, the span at the middle code
                simulate(deck(target), work)
                print(f"target_span_v = {read_spans(work / 'middle.txt')[MIDDLE_CODE]:.8g}")
                return 0
            simulate(deck(target), work)
            spans = read_spans(work / "search.txt")
            code = nearest_code(spans, target)
            print(f"seed = {seed}")
            print(f"untrimmed_span_v = {read_spans(work / 'middle.txt')[MIDDLE_CODE]:.8g}")
            print(f"code = {code}")
            print(f"trimmed_span_v = {spans[code]:.8g}")
            return 0

        if not seed.isdigit():
            raise RunFailed("the gain trim runs on mismatch samples alone, and this run has no seed")
        target, entries = read_table(args.table)
        if int(seed) not in entries:
            raise RunFailed(f"seed {seed} is not in {args.table}")
        untrimmed, code, _ = entries[int(seed)]
        search = corner == SEARCH_CORNER
        log = simulate(deck(target if search else None, code), work)

        if search:
            middle = read_spans(work / "middle.txt")[MIDDLE_CODE]
            check_fingerprint(int(seed), middle, untrimmed)
            print(f"untrimmed_span_v = {middle:.8g}")
            print(f"searched_code = {nearest_code(read_spans(work / 'search.txt'), target)}")
            print(f"error_lsb = {error_lsb(read_spans(work / 'committed.txt')[code], target):.6g}")
        print(f"code = {code}")
        for name in ("full_scale_cold_v", "full_scale_hot_v", "untrimmed_cold_v", "untrimmed_hot_v"):
            print(f"{name} = {printed(log, name):.8g}")
    except (BadData, RunFailed, OSError, ValueError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

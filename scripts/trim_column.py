import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import BadData  # noqa: E402
from measure.trim import FINE_CODES, MIDDLE_CODE, nearest_code, read_table  # noqa: E402
from scripts.gain_trim import read_spans  # noqa: E402
from scripts.model_bench import RunFailed, assemble, check_log  # noqa: E402
from scripts.trim import TARGET  # noqa: E402

DECK = "benches/trim_column.sp"

# Each code is one 75 ns write of codes 31 and 0 into the far cell, and the search halves the
# code range from 32 against the written span that TRIM was set for.
# The six bits of a code, set on their sources before each run.
BITS = "".join(f"""
let bit = 1.6 * (floor(code / {2 ** k}) - 2 * floor(code / {2 ** (k + 1)}))
alter vtc{k} dc = $&bit""" for k in range(6))

SPAN = """
let code = {code}""" + BITS + """
tran 100p 75n
meas tran high find v(xbench.mir15) at=44n
meas tran low find v(xbench.mir15) at=69n
let span = high - low
echo "{code} $&span" >> {file}
"""

SEARCH = """
set low = 0
set high = {codes}
while $high - $low > 1
  let middle = floor(($low + $high) / 2)
  set middle = "$&middle"
  let code = $middle""" + BITS + """
  tran 100p 75n
  meas tran high find v(xbench.mir15) at=44n
  meas tran low find v(xbench.mir15) at=69n
  let span = high - low
  echo "$middle $&span" >> search.txt
  if span > {target}
    set high = "$middle"
  else
    set low = "$middle"
  end
end
""" + SPAN.format(code="$low", file="search.txt") + """
if $high < {codes}
""" + SPAN.format(code="$high", file="search.txt") + """
end
"""


def worst_sample(entries):
    """The seed whose code lies furthest from the middle; the lower seed on a tie."""
    return min(entries, key=lambda seed: (-abs(entries[seed][1] - MIDDLE_CODE), seed))


def main(argv=None):
    parser = argparse.ArgumentParser(description="search the worst sample's fine code in the column deck")
    parser.add_argument("table")
    parser.add_argument("--worst", action="store_true", help="only print the worst sample's seed")
    args = parser.parse_args(argv)

    try:
        _, entries = read_table(args.table)
        worst = worst_sample(entries)
        if args.worst:
            print(worst)
            return 0
        seed = os.environ.get("SIGNOFF_SEED", "")
        print(f"worst_seed = {worst}")
        if seed != str(worst):
            return 0

        work = Path(os.environ["SIGNOFF_DIR"])
        code = entries[worst][1]
        text = assemble(DECK, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        body, end, _ = text.rpartition(".end")
        control = (SEARCH.format(codes=FINE_CODES, target=TARGET).replace("{codes}", str(FINE_CODES))
                   + SPAN.format(code=code, file="table.txt"))
        for name in ("search.txt", "table.txt"):
            (work / name).unlink(missing_ok=True)
        (work / "run.sp").write_text(body + ".control\nset num_threads=1\nsave v(xbench.mir15)\n" + control + ".endc\n.end\n")
        with open(work / "run.log", "w") as log:
            status = subprocess.call(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
        check_log((work / "run.log").read_text(errors="replace"), status, work)

        spans = read_spans(work / "search.txt")
        found = nearest_code(spans, TARGET)
        print(f"table_code = {code}")
        print(f"column_code = {found}")
        print(f"column_span_v = {spans[found]:.8g}")
        print(f"table_code_span_v = {read_spans(work / 'table.txt')[code]:.8g}")
    except (BadData, RunFailed, OSError, KeyError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

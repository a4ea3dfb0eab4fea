"""Run-minutes of a sign-off run, by bench.

A run folder is one that holds a simulator's or a command's log (run.log or command.log). Its
run time is the log's last change less the time its deck or command line was written (run.sp
or command.log.cmd), so a run that waited in the queue counts only from its start. Runs are
grouped by their folder's parent, relative to the folder given (spec/settle, for example), and
the table gives each group's runs, run-minutes and longest run, then the sum.

    python3 scripts/run_minutes.py build/signoff/clema [build/signoff/clema_array ...]
"""

import sys
from pathlib import Path

STARTS = ("run.sp", "command.log.cmd")
ENDS = ("run.log", "command.log")


class BadRun(Exception):
    pass


def run_seconds(folder):
    """Seconds from the earliest start file to the latest log of one run folder."""
    starts = [folder / name for name in STARTS if (folder / name).is_file()]
    ends = [folder / name for name in ENDS if (folder / name).is_file()]
    if not ends:
        raise BadRun(f"{folder}: no run.log or command.log")
    if not starts:
        raise BadRun(f"{folder}: a log but no run.sp or command.log.cmd")
    start = min(path.stat().st_mtime for path in starts)
    end = max(path.stat().st_mtime for path in ends)
    if end < start:
        raise BadRun(f"{folder}: its log is older than its deck")
    return end - start


def bench_minutes(root):
    """{group: [seconds of each run]} for every run folder under root."""
    root = Path(root)
    if not root.is_dir():
        raise BadRun(f"{root}: not a folder")
    groups = {}
    for log in sorted(root.rglob("*")):
        if log.name not in ENDS or not log.is_file():
            continue
        folder = log.parent
        group = str(folder.parent.relative_to(root))
        seconds = run_seconds(folder)
        runs = groups.setdefault(group, {})
        runs[folder] = seconds
    if not groups:
        raise BadRun(f"{root}: no run folders")
    return {group: sorted(runs.values()) for group, runs in groups.items()}


def table(roots):
    lines = [f"{'bench':40s} {'runs':>5s} {'run-min':>8s} {'longest':>8s}"]
    total = 0.0
    for root in roots:
        for group, seconds in sorted(bench_minutes(root).items()):
            name = f"{Path(root).name}/{group}"
            minutes = sum(seconds) / 60
            total += minutes
            lines.append(f"{name:40s} {len(seconds):5d} {minutes:8.1f} {max(seconds) / 60:8.1f}")
    lines.append(f"{'sum':40s} {'':5s} {total:8.1f}")
    return "\n".join(lines), total


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        text, _ = table(argv[1:])
    except BadRun as error:
        print(f"run_minutes: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

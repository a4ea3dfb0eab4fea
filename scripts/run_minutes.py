"""Run-minutes of a sign-off run, by bench.

Every step that the sign-off or a bench's command starts leaves a log beside its command line
(LOG and LOG.cmd; a simulation that a command starts, run.log beside run.sp). A step's time is
the log's last change less the time its command line was written, so time spent waiting in the
queue does not count. A command whose folder holds runs of its own below it (the model bench,
or a planted fault's whole run) mostly waits on them, and is counted through them alone. Steps
are grouped by bench (spec/settle, faults/NAME/run/spec/model, cells/clema_array for DRC, LVS
and extraction), and the table gives each bench's steps, run-minutes and longest step, then
the sum.

    python3 scripts/run_minutes.py build/signoff/clema [build/signoff/clema_array ...]
"""

import sys
from pathlib import Path

WHOLE = ("run.log", "command.log")


class BadRun(Exception):
    pass


def step_seconds(log):
    """Seconds from a step's command line (LOG.cmd, or run.sp for run.log) to its log's end."""
    starts = [log.with_name(log.name + ".cmd")]
    if log.name == "run.log":
        starts.append(log.with_name("run.sp"))
    starts = [path for path in starts if path.is_file()]
    if not starts:
        raise BadRun(f"{log}: no {log.name}.cmd" + (" or run.sp" if log.name == "run.log" else ""))
    start = min(path.stat().st_mtime for path in starts)
    end = log.stat().st_mtime
    if end < start:
        raise BadRun(f"{log}: the log is older than its command line")
    return end - start


def bench_minutes(root):
    """{bench: [seconds of each step]} for every step under root."""
    root = Path(root)
    if not root.is_dir():
        raise BadRun(f"{root}: not a folder")
    logs = {path for path in root.rglob("*.log") if path.is_file()
            and (path.with_name(path.name + ".cmd").is_file() or path.name in ("run.log", "command.log"))}
    whole = [log for log in logs if log.name in WHOLE]
    groups = {}
    for log in sorted(logs):
        # A command that starts runs of its own, or a planted fault's whole run, mostly waits on
        # them, so it is counted through those runs alone: a run.log with another run below its
        # folder, or a command.log with another run in its folder or below.
        if log.name in WHOLE and any(
                other != log and (log.parent in other.parent.parents
                                  or (log.name == "command.log" and other.parent == log.parent))
                for other in whole):
            continue
        groups.setdefault(bench_of(log.parent.relative_to(root)), []).append(step_seconds(log))
    if not groups:
        raise BadRun(f"{root}: no runs")
    return {group: sorted(runs) for group, runs in groups.items()}


def bench_of(path):
    """The bench of a step's folder: its path up to the name after the last 'spec' or 'cells'."""
    parts = path.parts
    marks = [index for index, part in enumerate(parts[:-1]) if part in ("spec", "cells")]
    if marks:
        return "/".join(parts[:marks[-1] + 2])
    return "/".join(parts) or "."


def table(roots):
    lines = [f"{'bench':56s} {'steps':>5s} {'run-min':>8s} {'longest':>8s}"]
    total = 0.0
    for root in roots:
        for group, seconds in sorted(bench_minutes(root).items()):
            name = f"{Path(root).name}/{group}"
            minutes = sum(seconds) / 60
            total += minutes
            lines.append(f"{name:56s} {len(seconds):5d} {minutes:8.1f} {max(seconds) / 60:8.1f}")
    lines.append(f"{'sum':56s} {'':5s} {total:8.1f}")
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

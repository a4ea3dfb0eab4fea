import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import CODES, BadData, _rows, read_finals, read_levels, read_trace  # noqa: E402
from measure.model import (fit_dac, fit_pedestal, model_error, model_frame_errors,  # noqa: E402
                           read_frame, tail_tau)

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE)

# Block runs, each a deck of the project run on this corner's models and netlists
DAC_DECK = "benches/mismatch.sp"        # static levels of bias, array and load
PEDESTAL_DECK = "benches/pedestal.sp"   # cell and word-line driver, 16 bit-line levels
SETTLE_DECK = "benches/settle.sp"       # full-scale steps on the far cell, word line open
CELL_DECK = "benches/model_cell.sp"     # load resistance, cell capacitance and hold leakage
COLUMN_DECK = "benches/linearity.sp"    # transistor column, codes 0 to 31 into the far cell
COLUMN_RUNS = 4                         # the column's codes are written in this many runs
# Each run holds about 0.8 GB and signoff runs the bench at five corners at once, so at most
# this many of its runs go side by side.
RUNS_AT_ONCE = 3
CODE_RANGE = re.compile(r"^\.param start_code=0 code_count=32$", re.MULTILINE)
# Gains and trim codes of the frame's 16 columns, unless CLEMA_TRIM_CODES names another table
TRIM_CODES = "tests/cases/trim_codes.txt"

# A failed measure keeps its old value, and a failed operating point silently becomes a
# transient one, so a log holding either voids the run.
FAULTS = re.compile(r"^\s*error\b|failed!\s*$|^\s*transient op started", re.IGNORECASE | re.MULTILINE)


class RunFailed(RuntimeError):
    pass


# DECKS

def joined_lines(text):
    """Lines of a SPICE text with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def flatten(path, provided):
    """A deck's text with its includes inlined, leaving out files whose subcircuits the netlist provides."""
    out = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            out.append(line)
            continue
        name = os.path.expandvars(match.group(1))
        if name.endswith(KIT_CELLS):
            continue
        target = next((place for place in (path.parent / name, ROOT / name) if place.is_file()), None)
        if target is None:
            raise RunFailed(f"{path}: include {name} not found")
        defined = {cell.lower() for cell in SUBCKT.findall(target.read_text())}
        if defined and defined <= provided:
            continue
        out.append(flatten(target, provided))
    return "\n".join(out)


def kit_cells(names):
    """Text of the kit's standard cells that a deck instantiates."""
    text = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS).read_text()
    found = []
    for name in sorted(names):
        match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
        if not match:
            raise RunFailed(f"standard cell {name} is not in the kit")
        found.append(match.group(0))
    return "\n".join(found)


def assemble(deck, header, netlist):
    provided = {cell.lower() for cell in SUBCKT.findall(Path(netlist).read_text())}
    title, _, body = flatten(ROOT / deck, provided).partition("\n")
    used = {line.split()[-1].lower() for line in joined_lines(body)
            if line[:1] in ("x", "X") and "=" not in line.split()[-1]}
    defined = provided | {cell.lower() for cell in SUBCKT.findall(body)}
    standard = {name for name in used - defined if name.startswith("sky130_fd_sc_hd__")}
    parts = [title, f".include {header}", f".include {netlist}", kit_cells(standard) if standard else "", body]
    return "\n".join(parts) + "\n"


# RUNS

def codes_of(text, start_code, count):
    """The column deck's text set to write count codes from start_code."""
    text, found = CODE_RANGE.subn(f".param start_code={start_code} code_count={count}", text)
    if found != 1:
        raise RunFailed(f"the column deck holds {found} code ranges to set, not one")
    return text


def start(deck, folder, codes=None):
    folder.mkdir(parents=True, exist_ok=True)
    text = assemble(deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    if codes is not None:
        text = codes_of(text, *codes)
    (folder / "run.sp").write_text(text)
    log = open(folder / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def check_log(log, code, folder):
    fault = FAULTS.search(log)
    if code != 0 or fault:
        found = fault.group(0).strip() if fault else "see run.log"
        raise RunFailed(f"ngspice in {folder} ended with status {code}: {found}")
    return log


def finish(process, folder):
    code = process.wait()
    return check_log((folder / "run.log").read_text(errors="replace"), code, folder)


def run_all(runs, work, limit=RUNS_AT_ONCE):
    """Run (name, deck, codes) in the order given, limit at a time, and return the logs by name."""
    waiting, running, logs = list(runs), {}, {}
    try:
        while waiting or running:
            while waiting and len(running) < limit:
                name, deck, codes = waiting.pop(0)
                running[name] = start(deck, work / name, codes)
            for name, process in list(running.items()):
                if process.poll() is not None:
                    logs[name] = finish(running.pop(name), work / name)
            time.sleep(0.2)
        return logs
    finally:
        for process in running.values():
            if process.poll() is None:
                process.kill()


def printed(log, name):
    values = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if len(values) != 1:
        raise RunFailed(f"the run printed {name} {len(values)} times, not once")
    try:
        return float(values[0])
    except ValueError:
        raise RunFailed(f"{name} = {values[0]} is not a number") from None


def icarus(folder, sources, output, plusargs=()):
    """Compile and run a bench in folder; its printout is returned and kept in output.log."""
    binary = folder / (output + ".vvp")
    path = folder / (output + ".log")
    path.write_text("")
    for command in (["iverilog", "-g2012", "-I", str(folder), "-o", str(binary), *[str(ROOT / s) for s in sources]],
                    ["vvp", "-n", str(binary), *plusargs]):
        with open(path, "a") as log:
            if subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode != 0:
                fatal = re.findall(r"^FATAL: \S+ (.*)$", path.read_text(errors="replace"), re.MULTILINE)
                reason = f": {fatal[-1]}" if fatal else ""
                raise RunFailed(f"{command[0]} failed{reason}, see {output}.log")
    return path.read_text(errors="replace")


# FIT

def fit(work, logs):
    cell_log = logs["cell"]
    load_ohm = printed(cell_log, "load_ohm")
    unit_current, unit_rout = fit_dac(read_levels(work / "dac" / "levels.txt"), load_ohm)

    line, stored = zip(*_rows(work / "pedestal" / "pedestals.txt", 2))
    offset, slope = fit_pedestal(line, stored)

    moments, cell, drive = read_trace(work / "settle" / "settle.txt")
    tau = tail_tau(moments, cell, drive, 0.5, 40e-9, read_finals(work / "settle" / "settle_final.txt"))

    leakage = (printed(cell_log, "leak_total0_pa") + printed(cell_log, "leak_total1_pa")) / 2 * 1e-12
    return {
        "UNIT_CURRENT_A": unit_current,
        "LOAD_OHM": load_ohm,
        "UNIT_ROUT_OHM": min(unit_rout, 1e12),
        "SETTLE_TAU_NS": tau * 1e9,
        "PEDESTAL_OFFSET_V": offset,
        "PEDESTAL_SLOPE": slope,
        "HOLD_CONDUCTANCE_S": max(leakage, 0.0) / 1.1,
        "CELL_CAPACITANCE_F": printed(cell_log, "cell_capacitance_ff") * 1e-15,
    }


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model"))
    work.mkdir(parents=True, exist_ok=True)
    count = CODES // COLUMN_RUNS
    # the transistor column is the longest part, so its runs start first
    columns = [(f"column{index}", COLUMN_DECK, (index * count, count)) for index in range(COLUMN_RUNS)]
    blocks = [(name, deck, None) for name, deck in
              (("settle", SETTLE_DECK), ("dac", DAC_DECK), ("pedestal", PEDESTAL_DECK), ("cell", CELL_DECK))]
    try:
        logs = run_all(columns + blocks, work)
        parameters = fit(work, logs)
        overrides = ", ".join(f".{name}({value:.9g})" for name, value in parameters.items())
        (work / "clema_model_params.svh").write_text(f"`define CLEMA_MODEL_FIT #({overrides})\n")

        icarus(work, ["model/clema_column_model.sv", "model/clema_codes_bench.sv"], "codes")
        levels = "".join((work / name / "levels.txt").read_text() for name, _, _ in columns)
        (work / "column_levels.txt").write_text(levels)
        error, code = model_error(read_levels(work / "model_levels.txt"), read_levels(work / "column_levels.txt"))

        table = Path(os.environ.get("CLEMA_TRIM_CODES", ROOT / TRIM_CODES)).resolve()
        log = icarus(work, ["rtl/clema_sequencer.sv", "model/clema_column_model.sv", "model/clema_frame_bench.sv"],
                     "frame", [f"+trim_codes={table}"])
        lsb, cells = read_frame(work / "frame.txt")
        frame = model_frame_errors(lsb, cells)
        untrimmed = printed(log, "flat_spread_untrimmed_lsb")
        trimmed = printed(log, "flat_spread_trimmed_lsb")
    except (BadData, RunFailed, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    print(f"error_mv = {error * 1e3:.6g}")
    print(f"error_code = {code}")
    print(f"frame_errors = {frame}")
    print(f"unit_current_ua = {parameters['UNIT_CURRENT_A'] * 1e6:.6g}")
    print(f"load_kohm = {parameters['LOAD_OHM'] / 1e3:.6g}")
    print(f"unit_rout_mohm = {parameters['UNIT_ROUT_OHM'] / 1e6:.6g}")
    print(f"settle_tau_ns = {parameters['SETTLE_TAU_NS']:.6g}")
    print(f"pedestal_offset_mv = {parameters['PEDESTAL_OFFSET_V'] * 1e3:.6g}")
    print(f"pedestal_slope_mv_per_v = {parameters['PEDESTAL_SLOPE'] * 1e3:.6g}")
    print(f"hold_leakage_pa_per_v = {parameters['HOLD_CONDUCTANCE_S'] * 1e12:.6g}")
    print(f"cell_capacitance_ff = {parameters['CELL_CAPACITANCE_F'] * 1e15:.6g}")
    print(f"flat_spread_untrimmed_lsb = {untrimmed:.6g}")
    print(f"flat_spread_trimmed_lsb = {trimmed:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

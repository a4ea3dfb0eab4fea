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
# The column's codes are written in this many runs. Each run of the column deck spends about
# 30 s of its CPU time setting up the kit's models before it simulates, so one run of 32 codes
# costs about half of four runs of eight, and the model bench runs at every corner and again
# for a planted fault.
COLUMN_RUNS = 1
# Each run holds about 0.8 GB and signoff runs the bench at five corners at once, so at most
# this many of its runs go side by side.
RUNS_AT_ONCE = 3
CODE_RANGE = re.compile(r"^\.param start_code=0 code_count=32$", re.MULTILINE)
COLUMN_TIMING = re.compile(r"^\.param slot=25n first=20n open_time=19\.9n read_time=24n$", re.MULTILINE)
# Three-clock slot of the sequencer's rate 2, in ns: slot, first slot start, word line open
# and read moment. The word line closes 2.5 ns before the next code, and the pulse width is
# 100 ps short of that like the deck's 19.9 ns for 20 ns.
FAST_TIMING = (15.0, 20.0, 12.4, 14.0)
FAST_RATE = 2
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


def check_timing(slot, first, open_time, read_time):
    """Refuses a slot whose read moment is not after the word line closes and inside the slot."""
    if not (first >= 0 and 0 < open_time < read_time < slot):
        raise RunFailed(f"slot {slot:g} ns, first {first:g} ns, open {open_time:g} ns and read at "
                        f"{read_time:g} ns: the read must follow the close inside the slot")


def timing_of(text, slot, first, open_time, read_time):
    """The column deck's text set to the slot timing, in ns."""
    check_timing(slot, first, open_time, read_time)
    line = f".param slot={slot:g}n first={first:g}n open_time={open_time:g}n read_time={read_time:g}n"
    text, found = COLUMN_TIMING.subn(line, text)
    if found != 1:
        raise RunFailed(f"the column deck holds {found} slot timings to set, not one")
    return text


def timing_plusargs(slot, first, open_time, read_time):
    check_timing(slot, first, open_time, read_time)
    return [f"+slot_ns={slot:g}", f"+first_ns={first:g}", f"+open_ns={open_time:g}", f"+read_ns={read_time:g}"]


def start(deck, folder, codes=None, timing=None):
    folder.mkdir(parents=True, exist_ok=True)
    text = assemble(deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    if codes is not None:
        text = codes_of(text, *codes)
    if timing is not None:
        text = timing_of(text, *timing)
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
    """Run (name, deck, codes, timing) in the order given, limit at a time, and return the logs by name."""
    waiting, running, logs = list(runs), {}, {}
    try:
        while waiting or running:
            while waiting and len(running) < limit:
                name, deck, codes, timing = waiting.pop(0)
                running[name] = start(deck, work / name, codes, timing)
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


def write_parameters(work, parameters):
    """The fitted parameters as the model's overrides, in the header that the model's benches include."""
    overrides = ", ".join(f".{name}({value:.9g})" for name, value in parameters.items())
    (work / "clema_model_params.svh").write_text(f"`define CLEMA_MODEL_FIT #({overrides})\n")


# COMPARISON

def column_runs(prefix, timing=None):
    """The transistor column's runs, codes 0 to 31 split in COLUMN_RUNS ranges."""
    count = CODES // COLUMN_RUNS
    return [(f"{prefix}{index}", COLUMN_DECK, (index * count, count), timing) for index in range(COLUMN_RUNS)]


def written_error(work, runs, model_name, column_name):
    """Worst model-against-transistor difference of the written codes, and its code.

    The runs' levels are gathered in code order into column_name.
    """
    try:
        levels = "".join((work / name / "levels.txt").read_text() for name, *_ in runs)
    except OSError as error:
        raise BadData(f"{error.filename}: {error.strerror}") from None
    (work / column_name).write_text(levels)
    return model_error(read_levels(work / model_name), read_levels(work / column_name))


def model_codes(work, name, levels, timing=None):
    """Runs the model's codes bench into the file levels, at the deck's own timing unless given."""
    plusargs = [f"+levels={levels}"]
    if timing is not None:
        plusargs += timing_plusargs(*timing)
    log = icarus(work, ["model/clema_column_model.sv", "model/clema_codes_bench.sv"], name, plusargs)
    if timing is not None:
        taken = re.findall(r"^codes slot (\S+) ns, first (\S+) ns, open (\S+) ns, read (\S+) ns$", log, re.MULTILINE)
        if len(taken) != 1 or any(abs(float(value) - wanted) > 1e-6 for value, wanted in zip(taken[0], timing)):
            raise RunFailed(f"the codes bench did not take the timing {timing}, see {name}.log")
    return levels


def frame_figures(work, name, table, rate):
    """Cells off their level, and the untrimmed and trimmed flat spreads, of one frame at rate."""
    log = icarus(work, ["rtl/clema_sequencer.sv", "model/clema_column_model.sv", "model/clema_frame_bench.sv"],
                 name, [f"+trim_codes={table}", f"+rate={rate}", f"+frame={name}.txt"])
    if len(re.findall(rf"^frame rate {rate}, ", log, re.MULTILINE)) != 1:
        raise RunFailed(f"the frame bench did not run at rate {rate}, see {name}.log")
    frame = model_frame_errors(*read_frame(work / f"{name}.txt"))
    return frame, printed(log, "flat_spread_untrimmed_lsb"), printed(log, "flat_spread_trimmed_lsb")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model"))
    work.mkdir(parents=True, exist_ok=True)
    # Runs start longest first, so the short block runs fill the end: the column's at the
    # 25 ns slot, at the 15 ns slot, then the blocks.
    columns = column_runs("column")
    fast_columns = column_runs("column_fast", FAST_TIMING)
    blocks = [(name, deck, None, None) for name, deck in
              (("settle", SETTLE_DECK), ("dac", DAC_DECK), ("pedestal", PEDESTAL_DECK), ("cell", CELL_DECK))]
    try:
        logs = run_all(columns + fast_columns + blocks, work)
        parameters = fit(work, logs)
        write_parameters(work, parameters)

        error, code = written_error(work, columns, model_codes(work, "codes", "model_levels.txt"),
                                    "column_levels.txt")
        fast_error, fast_code = written_error(work, fast_columns,
                                              model_codes(work, "codes_fast", "model_levels_fast.txt", FAST_TIMING),
                                              "column_levels_fast.txt")

        table = Path(os.environ.get("CLEMA_TRIM_CODES", ROOT / TRIM_CODES)).resolve()
        frame, untrimmed, trimmed = frame_figures(work, "frame", table, 0)
        fast_frame, fast_untrimmed, fast_trimmed = frame_figures(work, "frame_fast", table, FAST_RATE)
    except (BadData, RunFailed, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    print(f"error_mv = {error * 1e3:.6g}")
    print(f"error_code = {code}")
    print(f"error_fast_mv = {fast_error * 1e3:.6g}")
    print(f"error_fast_code = {fast_code}")
    print(f"frame_errors = {frame}")
    print(f"frame_errors_fast = {fast_frame}")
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
    print(f"flat_spread_untrimmed_lsb_fast = {fast_untrimmed:.6g}")
    print(f"flat_spread_trimmed_lsb_fast = {fast_trimmed:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

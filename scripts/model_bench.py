import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import BadData, _rows, read_levels, read_trace  # noqa: E402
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
LEAKAGE_DECK = "benches/leakage.sp"     # shut cell, 1.1 V across it
CELL_DECK = "benches/model_cell.sp"     # load resistance and cell capacitance
COLUMN_DECK = "benches/linearity.sp"    # transistor column, codes 0 to 31 into the far cell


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

def start(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    text = assemble(deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    (folder / "run.sp").write_text(text)
    log = open(folder / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(process, folder):
    code = process.wait()
    log = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in log.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if code != 0 or errors:
        raise RunFailed(f"ngspice in {folder} ended with status {code}: {(errors or ['see run.log'])[0]}")
    return log


def run(deck, folder):
    return finish(start(deck, folder), folder)


def printed(log, name):
    values = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if len(values) != 1:
        raise RunFailed(f"the run printed {name} {len(values)} times, not once")
    try:
        return float(values[0])
    except ValueError:
        raise RunFailed(f"{name} = {values[0]} is not a number") from None


def icarus(folder, sources, output):
    binary = folder / (output + ".vvp")
    for command in (["iverilog", "-g2012", "-I", str(folder), "-o", str(binary), *[str(ROOT / s) for s in sources]],
                    ["vvp", "-n", str(binary)]):
        with open(folder / (output + ".log"), "a") as log:
            if subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode != 0:
                raise RunFailed(f"{command[0]} failed, see {output}.log")


# FIT

def fit(work):
    run(DAC_DECK, work / "dac")
    levels = read_levels(work / "dac" / "levels.txt")
    run(SETTLE_DECK, work / "settle")
    cell_log = run(CELL_DECK, work / "cell")
    load_ohm = printed(cell_log, "load_ohm")
    unit_current, unit_rout = fit_dac(levels, load_ohm)

    run(PEDESTAL_DECK, work / "pedestal")
    line, stored = zip(*_rows(work / "pedestal" / "pedestals.txt", 2))
    offset, slope = fit_pedestal(line, stored)

    time, cell, drive = read_trace(work / "settle" / "settle.txt")
    tau = tail_tau(time, cell, drive, 0.9, 40e-9)

    leakage_log = run(LEAKAGE_DECK, work / "leakage")
    leakage = (printed(leakage_log, "leak_total0_pa") + printed(leakage_log, "leak_total1_pa")) / 2 * 1e-12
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
    column = None
    try:
        # the transistor column is the longest run, so it starts first, beside the block runs
        column = start(COLUMN_DECK, work / "column")
        parameters = fit(work)
        overrides = ", ".join(f".{name}({value:.9g})" for name, value in parameters.items())
        (work / "clema_model_params.svh").write_text(f"`define CLEMA_MODEL_FIT #({overrides})\n")

        icarus(work, ["model/clema_column_model.sv", "model/clema_codes_bench.sv"], "codes")
        finish(column, work / "column")
        column = None
        error, code = model_error(read_levels(work / "model_levels.txt"), read_levels(work / "column" / "levels.txt"))

        icarus(work, ["rtl/clema_sequencer.sv", "model/clema_column_model.sv", "model/clema_frame_bench.sv"], "frame")
        lsb, cells = read_frame(work / "frame.txt")
        frame = model_frame_errors(lsb, cells)
    except (BadData, RunFailed, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    finally:
        if column is not None:
            column.kill()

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
    return 0


if __name__ == "__main__":
    sys.exit(main())

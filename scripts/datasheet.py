import argparse
import csv
import io
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import (CODES, STEPS, BadData, _rows, _value_at, endpoint_errors, full_scale_steps, lsb_of_span,  # noqa: E402
                     read_finals, read_levels, read_trace, settling)

LIMIT_FILES = [ROOT / "signoff/clema.limits.toml", ROOT / "signoff/clema.toml"]

# SETTLE BENCH POST
# The same threshold and window as the settle bench's post in signoff/clema.toml.
SETTLE_LEVEL = 0.5
SETTLE_WINDOW = 40e-9

# The hold deck takes the written value at 44 ns and the held value at the end of the run.
HOLD_WRITTEN_AT = 44e-9
HOLD_MATCH_V = 50e-6

COLORS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red", "sf_cold": "tab:green", "fs_cold": "tab:purple"}
STYLES = {-20: "--", 27: ":", 85: "-"}


# RUN FOLDERS

def split_folder(name):
    """Corner and temperature of a run folder: 'tt_temp_-20' gives ('tt', -20), 'tt' gives ('tt', None)."""
    corner, marker, temp = name.partition("_temp_")
    if not marker:
        return corner, None
    try:
        return corner, float(temp)
    except ValueError:
        raise BadData(f"run folder {name}: temperature {temp!r} is not a number") from None


def corner_temps(files=LIMIT_FILES):
    """Each corner's own temperature, from the limits file."""
    temps = {}
    for path in files:
        for corner in load_toml(path).get("corner", []):
            temps[corner["name"]] = corner["temp"]
    return temps


def bench_runs(run, bench, temps):
    """Run folders of one bench, keyed by (corner, temperature), without the repeats.

    A corner's plain folder runs at its own temperature, which repeats its _temp_ folder when
    that temperature is a range end, so only one of the two is kept.
    """
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise BadData(f"{folder}: no such run folder")
    found = {}
    for path in sorted(folder.iterdir(), key=lambda path: ("_temp_" not in path.name, path.name)):
        if not path.is_dir():
            continue
        corner, temp = split_folder(path.name)
        if corner not in temps:
            raise BadData(f"{path}: corner {corner} is not in the limits file")
        found.setdefault((corner, temps[corner] if temp is None else temp), path)
    if not found:
        raise BadData(f"{folder}: holds no run")
    return found


DRAWN = ["clema_bias", "clema_array", "clema_load", "clema_cell"]


def view_of(folder):
    """The netlist a bench simulated, from the cells file the run wrote."""
    cells = Path(folder) / "cells.spice"
    try:
        text = cells.read_text()
    except OSError as error:
        raise BadData(f"{cells}: {error.strerror}") from None
    drawn = [name for name in DRAWN if f"* {name}, extracted by Magic" in text]
    if not drawn:
        return "schematic"
    names = [name.removeprefix("clema_") for name in drawn]
    listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    return f"schematic, extracted {listed}"


def bench_view(run, bench):
    folders = sorted(path for path in (Path(run) / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        raise BadData(f"{Path(run) / 'spec' / bench}: holds no run")
    return view_of(folders[0])


def provenance(run):
    """Names the run by its configuration and the commit it ran on, never by a folder of this machine."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = ""
    at = f" at commit {commit}" if commit else " outside a git tree"
    return f"Made by scripts/datasheet.py from the sign-off run of signoff/{Path(run).name}.toml{at}."


# MEASUREMENTS

def worst_of(results):
    """Key of the largest value."""
    if not results:
        raise BadData("nothing to pick a worst from")
    return max(results, key=results.get)


def read_hold(path):
    """Written and held volts of codes 0 and 31 from hold.txt."""
    rows = _rows(path, 3)
    codes = sorted(row[0] for row in rows)
    if codes != [0, STEPS]:
        raise BadData(f"{path}: needs one line for code 0 and one for code {STEPS}")
    return {int(row[0]): (row[1], row[2]) for row in rows}


def hold_drift(time, volts, written, held, step):
    """Drift of a stored cell from its written value, in LSB, from the moment the deck samples it.

    The trace must meet the bench's own written and held values, so that a wave from another
    run can't be drawn against this run's figures.
    """
    start = next((index for index, moment in enumerate(time) if moment >= HOLD_WRITTEN_AT), None)
    if start is None or start == 0:
        raise BadData(f"the trace does not span the written instant {HOLD_WRITTEN_AT:g} s")
    at_written = _value_at(time, volts, HOLD_WRITTEN_AT)
    if abs(at_written - written) > HOLD_MATCH_V or abs(volts[-1] - held) > HOLD_MATCH_V:
        raise BadData(f"the trace ({at_written:.6g} V written, {volts[-1]:.6g} V held) does not match hold.txt ({written:.6g}, {held:.6g})")
    moments = [HOLD_WRITTEN_AT] + list(time[start:])
    drift = [(value - written) / step for value in [at_written] + list(volts[start:])]
    return moments, drift


# RESULTS TABLE

def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BadData(f"{path}: {error}") from None


def read_values(path):
    """Rows of values.csv as {row: [(where, value, unit)]}."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise BadData(f"{path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(lines, 2):
        if None in line or any(line.get(key) is None for key in ("row", "where", "value", "unit")):
            raise BadData(f"{path}: line {number} does not hold row, where, value and unit")
        try:
            value = float(line["value"])
        except ValueError:
            raise BadData(f"{path}: line {number} has no numeric value: {line['value']!r}") from None
        values.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
    if not values:
        raise BadData(f"{path}: no data")
    return values


def summary(entries, typical_where, bound):
    """Least, typical and greatest value, and where the worst lies against a 'min' or 'max' bound."""
    if not entries:
        raise BadData("a row without values")
    least = min(entries, key=lambda entry: entry[1])
    greatest = max(entries, key=lambda entry: entry[1])
    typical = [value for where, value, _ in entries if where == typical_where]
    worst = least if bound == "min" else greatest
    return least[1], typical[0] if typical else None, greatest[1], worst[0]


def met(spec, value):
    return ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])


def limit_text(spec, stretch=False):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if stretch:
        return f"{spec.get('max', spec.get('min')):g}"
    return f"at least {spec['min']:g}" if "min" in spec else f"at most {spec['max']:g}"


def where_text(where, temps):
    """'ff_hot temp=85' as 'ff_hot, 85 C', a corner alone at its own temperature."""
    words = where.replace("temp=", "").split()
    if len(words) == 1 and words[0] in temps:
        return f"{words[0]}, {temps[words[0]]:g} C"
    if len(words) == 2:
        try:
            return f"{words[0]}, {float(words[1]):g} C"
        except ValueError:
            pass
    return " ".join(words)


# Datasheet line: parameter, rows judged together (the first sets the limit), typical where, and
# the view of benches that write no cells file; a few lines add where their figure comes from
# and their own number of decimals
LOGIC = "RTL, COLUMNS = 1 and 16"
ROUTED = "slow and fast Liberty, 5 % derate"
WHERE = {"sequencer_bench": LOGIC, "sequencer_reset": LOGIC, "sequencer_setup_slack": ROUTED,
         "sequencer_hold_slack": ROUTED, "sequencer_route": "routed sequencer, COLUMNS = 16"}
LINE_DIGITS = {"sequencer_setup_slack": 3, "sequencer_hold_slack": 3}
LINES = [
    ("Frame errors, 16-code frame", ["function_tt", "function"], "tt", None),
    ("Frame errors at 50 Mcell/s", ["function_50_tt"], "tt", None),
    ("Frame errors at 66.7 Mcell/s", ["function_fast"], "tt", None),
    ("Written full scale at typical", ["full_scale_tt"], "tt", None),
    ("Written-cell INL", ["inl", "inl_tt", "inl_stretch"], "tt", None),
    ("Full-scale settling to 0.5 LSB", ["settling", "settling_stretch"], "tt", None),
    ("Settling for the 12.5 ns word line", ["settling_fast"], "tt", None),
    ("PCASC rise at a full-scale step", ["pcasc_excursion"], "tt", None),
    ("PCASC start-up after a 1 us supply ramp", ["pcasc_startup"], "tt", None),
    ("PCASC overshoot, 20 uA load step", ["pcasc_overshoot"], "tt", None),
    ("Mismatch INL, untrimmed, 30 samples", ["mismatch_inl"], None, None),
    ("Mismatch DNL, untrimmed, 30 samples", ["mismatch_dnl"], None, None),
    ("Gain-trim error at tt, 30 samples", ["trim_error"], None, None),
    ("Hold drift at 85 C, 100 us", ["hold"], "tt temp=85", None),
    ("Power at 40 Mcell/s", ["power"], "tt", None),
    ("Power at 66.7 Mcell/s", ["power_fast"], "tt", None),
    ("Unit output resistance to 1.11 V", ["unit_rout"], "tt temp=85", None),
    ("Device voltage, driver and cell", ["device_stress"], "tt", None),
    ("Pedestal bend", ["pedestal_bend"], "tt", None),
    ("Code 0 stored level", ["pedestal_code0"], "tt", None),
    ("Model error, written cell", ["model"], "tt", "model"),
    ("Model frame errors, 16 by 16", ["model_frame"], "tt", "model"),
    ("Model error at the 15 ns slot", ["model_fast"], "tt", "model"),
    ("Model frame errors at 66.7 Mcell/s", ["model_frame_fast"], "tt", "model"),
    ("Sequencer bench failures", ["sequencer_bench"], "tt", "RTL"),
    ("Sequencer unknown outputs after reset", ["sequencer_reset"], "tt", "RTL"),
    ("Sequencer setup slack", ["sequencer_setup_slack"], "tt", "routed layout"),
    ("Sequencer hold slack", ["sequencer_hold_slack"], "tt", "routed layout"),
    ("Sequencer routing violations", ["sequencer_route"], "tt", "routed layout"),
]
DIGITS = {"LSB": 3, "ns": 1, "V": 3, "mV": 1, "mW": 3, "uA": 1, "MOhm": 1, "us": 2, "%": 2}


def number(value, unit, digits=None):
    return "" if value is None else f"{value:.{DIGITS.get(unit, 0) if digits is None else digits}f}"


def table_rows(values, specs, run, temps):
    """One list of cells for each datasheet line."""
    rows = []
    for parameter, names, typical_where, fixed_view in LINES:
        spec = specs[names[0]]
        bound = "min" if "min" in spec and "max" not in spec else "max"
        unit = spec["unit"]
        limit = limit_text(spec)
        stretch = [specs[name] for name in names if specs[name].get("stretch")]
        if stretch:
            limit += f" (stretch {limit_text(stretch[0], stretch=True)})"
        entries = [entry for name in names for entry in values.get(name, [])]
        if not entries:
            rows.append([parameter, "", "PENDING", "", limit, unit, "", fixed_view, "pending"])
            continue
        if any(entry[2] != unit for entry in entries):
            raise BadData(f"rows {', '.join(names)} mix units")

        least, typical, greatest, worst_where = summary(entries, typical_where, bound)
        failed = [where for name in names if not specs[name].get("stretch") for where, value, _ in values.get(name, []) if not met(specs[name], value)]
        status = f"missed at {where_text(worst_where if worst_where in failed else failed[0], temps)}" if failed else "met"
        if not failed and stretch and not all(met(stretch[0], value) for name in names for _, value, _ in values.get(name, [])):
            status = "met, stretch missed"
        single = len(entries) == 1
        view = fixed_view or bench_view(run, spec["figure"].split(".")[0])
        digits = LINE_DIGITS.get(names[0])
        where = WHERE.get(names[0]) or where_text(worst_where, temps)
        rows.append([parameter, "" if single else number(least, unit, digits), number(typical, unit, digits),
                     "" if single else number(greatest, unit, digits), limit, unit, where, view, status])

        # The untrimmed span at every corner has no row, but a reader needs it beside the trimmed one.
        if names == ["full_scale_tt"]:
            spans = {key: read_levels(folder / "levels.txt") for key, folder in bench_runs(run, "linearity", temps).items()}
            spans = {key: levels[-1] - levels[0] for key, levels in spans.items()}
            low, high = min(spans, key=spans.get), max(spans, key=spans.get)
            rows.append(["Written span, every corner", number(spans[low], "V"), number(spans.get(("tt", temps["tt"])), "V"), number(spans[high], "V"),
                         "no row", "V", f"{low[0]}, {low[1]:g} C / {high[0]}, {high[1]:g} C", bench_view(run, "linearity"), ""])
    return rows


def simple_table(rows):
    """An RST simple table, first row as header."""
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule]
    for index, row in enumerate(rows):
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
        if index == 0:
            lines.append(rule)
    lines.append(rule)
    return "\n".join(lines)


def print_table(run):
    specs = {}
    for path in LIMIT_FILES:
        for spec in load_toml(path).get("spec", []):
            specs[spec["name"]] = spec
    values = read_values(Path(run) / "spec" / "values.csv")
    header = ["Parameter", "Min", "Typ", "Max", "Limit", "Unit", "Worst at", "View", "Status"]
    print(simple_table([header] + table_rows(values, specs, run, corner_temps())))


# FIGURES

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "legend.fontsize": 7})
    return plt


def finish(plt, figure, run, view, path):
    from PIL import Image

    figure.text(0.01, 0.01, f"{provenance(run)}\nView: {view}.", fontsize=6.5, color="dimgray")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    image = io.BytesIO()
    figure.savefig(image, dpi=100)
    plt.close(figure)

    # A 256-colour palette keeps each PNG under about 100 kB, and the lines show no banding.
    image.seek(0)
    Image.open(image).convert("RGB").quantize(colors=256).save(path, optimize=True)
    print(f"wrote {path} ({Path(path).stat().st_size // 1024} kB)")


def legend_handles(corners, temps):
    from matplotlib.lines import Line2D

    handles = [Line2D([], [], color=COLORS.get(corner, "gray"), label=corner) for corner in corners]
    handles += [Line2D([], [], color="gray", linestyle=STYLES.get(temp, "-"), label=f"{temp:g} C") for temp in temps]
    return handles


# Every file is read and measured before the first figure is drawn, so a bad run leaves the
# old PNGs in place rather than a mixed set.
def load_levels(run, temps):
    runs = bench_runs(run, "linearity", temps)
    return {key: read_levels(folder / "levels.txt") for key, folder in runs.items()}, view_of(next(iter(runs.values())))


def load_settle(run, temps):
    runs = bench_runs(run, "settle", temps)
    traces = {key: read_trace(folder / "settle.txt") for key, folder in runs.items()}
    finals = {key: read_finals(folder / "settle_final.txt") for key, folder in runs.items()}
    times = {key: settling(*trace, SETTLE_LEVEL, SETTLE_WINDOW, finals[key]) for key, trace in traces.items()}
    worst = worst_of({key: result[0] for key, result in times.items()})
    # The settling rows run at the ends of the temperature range, so tt is shown hot where it
    # has no run at its own temperature.
    typical = ("tt", temps["tt"])
    if typical not in traces:
        hot = sorted(temp for corner, temp in traces if corner == "tt")
        if not hot:
            raise BadData(f"{Path(run) / 'spec' / 'settle'}: holds no run at tt")
        typical = ("tt", hot[-1])
    shown = [typical] if worst == typical else [typical, worst]

    curves = {}
    for key in shown:
        time, cell, drive = traces[key]
        _, up, down, step = times[key]
        settle_times = {1: up, -1: down}
        steps = []
        for edge, way, final in full_scale_steps(time, cell, drive, SETTLE_LEVEL, SETTLE_WINDOW, finals[key]):
            after = [(moment - edge, (value - final) / step) for moment, value in zip(time, cell) if edge <= moment <= edge + SETTLE_WINDOW]
            steps.append((way, settle_times[way], after))
        curves[key] = (time, cell, steps)
    return curves, view_of(runs[worst])


def load_hold(run, temps):
    runs = bench_runs(run, "hold", temps)
    curves = {}
    for (corner, _), folder in runs.items():
        ends = read_hold(folder / "hold.txt")
        step = lsb_of_span(ends[0][0], ends[STEPS][0])
        for code in (STEPS, 0):
            wave = folder / f"hold_wave_{code}.txt"
            time, volts = read_trace(wave, columns=2)
            try:
                curves[corner, code] = hold_drift(time, volts, *ends[code], step)
            except BadData as error:
                raise BadData(f"{wave}: {error}") from None
    return curves, view_of(next(iter(runs.values())))


def load_mismatch(run):
    folder = Path(run) / "spec" / "mismatch"
    samples = sorted(folder.glob("*_sample_*"), key=lambda path: int(path.name.rpartition("_")[2]))
    if not samples:
        raise BadData(f"{folder}: holds no sample")
    errors = {int(path.name.rpartition("_")[2]): endpoint_errors(read_levels(path / "levels.txt")) for path in samples}
    return errors, view_of(samples[0])


MODEL_FIGURES = [("unit_current_ua", "Iu (uA)"), ("load_kohm", "RL (kOhm)"), ("unit_rout_mohm", "Rout (MOhm)"),
                 ("settle_tau_ns", "tau (ns)"), ("pedestal_offset_mv", "pedestal at 0 V (mV)"),
                 ("pedestal_slope_mv_per_v", "pedestal slope (mV/V)"), ("hold_leakage_pa_per_v", "G (pA/V)"),
                 ("cell_capacitance_ff", "C (fF)"), ("error_mv", "error (mV)"), ("frame_errors", "frame errors")]


def read_figures(path):
    """Figures 'name = value' that a command bench printed into its log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BadData(f"{path}: {error.strerror}") from None
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.isidentifier():
            try:
                figures[name] = float(value)
            except ValueError:
                raise BadData(f"{path}: {name} = {value} is not a number") from None
    return figures


def load_model(run, temps):
    """Per corner: model minus transistor at every code (V), and the fitted figures."""
    runs = bench_runs(run, "model", temps)
    found = {}
    for key, folder in runs.items():
        model = read_levels(folder / "model_levels.txt")
        circuit = read_levels(folder / "column_levels.txt")
        figures = read_figures(folder / "command.log")
        missing = [name for name, _ in MODEL_FIGURES if name not in figures]
        if missing:
            raise BadData(f"{folder / 'command.log'}: no {', '.join(missing)}")
        found[key] = ([high - low for high, low in zip(model, circuit)], figures)
    return found, view_of(next(iter(runs.values())))


def print_model_table(run):
    found, _ = load_model(run, corner_temps())
    header = ["Corner"] + [label for _, label in MODEL_FIGURES]
    rows = [[f"{corner}, {temp:g} C"] + [f"{figures[name]:.4g}" for name, _ in MODEL_FIGURES] for (corner, temp), (_, figures) in found.items()]
    print(simple_table([header] + rows))


def plot_model(plt, run, data, output):
    found, view = data
    figure, axes = plt.subplots(figsize=(8, 3.4))
    for (corner, temp), (errors, figures) in found.items():
        axes.plot(range(CODES), [error * 1e3 for error in errors], color=COLORS.get(corner, "gray"), linewidth=1,
                  label=f"{corner}, {temp:g} C, worst {figures['error_mv']:.2f} mV")
    for limit in (-6, 6):
        axes.axhline(limit, color="tab:red", linewidth=0.8, linestyle=":", label="limit" if limit > 0 else None)
    axes.set(xlabel="code", ylabel="model minus transistors (mV)", ylim=(-7, 7), title="Column model against the transistor column, far cell")
    axes.legend(ncol=3, loc="lower left")
    finish(plt, figure, run, f"model fitted at each corner, against the {view}", Path(output) / "datasheet_model.png")


def plot_levels(plt, run, data, output):
    levels, view = data
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4))
    for (corner, temp), volts in levels.items():
        inl, _ = endpoint_errors(volts)
        style = {"color": COLORS.get(corner, "gray"), "linestyle": STYLES.get(temp, "-"), "linewidth": 1}
        left.plot(range(CODES), volts, **style)
        right.plot(range(CODES), inl, **style)
    left.set(xlabel="code", ylabel="written level (V)", title="Far cell, written level")
    right.set(xlabel="code", ylabel="INL (LSB)", title="INL against the endpoint line")
    corners = sorted({corner for corner, _ in levels}, key=lambda corner: list(COLORS).index(corner) if corner in COLORS else len(COLORS))
    right.legend(handles=legend_handles(corners, sorted({temp for _, temp in levels})), ncol=2)
    finish(plt, figure, run, view, Path(output) / "datasheet_levels.png")


def plot_settle(plt, run, data, output):
    curves, view = data
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4))
    for (corner, temp), (time, cell, steps) in curves.items():
        color = COLORS.get(corner, "gray")
        label = f"{corner}, {temp:g} C"
        left.plot([moment * 1e9 for moment in time], cell, color=color, linewidth=1, label=label)
        for way, settle_time, after in steps:
            right.plot([moment * 1e9 for moment, _ in after], [error for _, error in after], color=color, linestyle="-" if way > 0 else "--",
                       linewidth=1, label=f"{label}, {'up' if way > 0 else 'down'} {settle_time * 1e9:.1f} ns")
    right.axhspan(-0.5, 0.5, color="tab:green", alpha=0.15, label="0.5 LSB")
    right.set(xlim=(0, SETTLE_WINDOW * 1e9), ylim=(-3, 3), xlabel="time after the step (ns)", ylabel="cell minus final value (LSB)",
              title="Settling into 0.5 LSB")
    left.set(xlabel="time (ns)", ylabel="far cell (V)", title="Full-scale step, word line open")
    left.legend()
    right.legend(loc="upper right")
    finish(plt, figure, run, view, Path(output) / "datasheet_settle.png")


def plot_hold(plt, run, data, output):
    curves, view = data
    figure, axes = plt.subplots(figsize=(8, 3.4))
    for (corner, code), (moments, drift) in curves.items():
        axes.plot([moment * 1e6 for moment in moments], drift, color=COLORS.get(corner, "gray"), linestyle="-" if code else "--", linewidth=1,
                  label=f"{corner}, code {code}")
    for limit in (-0.5, 0.5):
        axes.axhline(limit, color="tab:red", linewidth=0.8, linestyle=":", label="limit" if limit > 0 else None)
    axes.set(xlabel="time (us)", ylabel="drift from written value (LSB)", ylim=(-0.6, 0.6),
             title="Stored cell at 85 C, bit line at the opposite full scale")
    axes.legend(ncol=4, loc="upper left")
    finish(plt, figure, run, view, Path(output) / "datasheet_hold.png")


def plot_mismatch(plt, run, data, output):
    errors, view = data
    worst = worst_of({sample: max(map(abs, inl)) for sample, (inl, _) in errors.items()})
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4))
    for sample, (inl, dnl) in errors.items():
        color, width = ("tab:red", 1.2) if sample == worst else ("gray", 0.5)
        left.plot(range(CODES), inl, color=color, linewidth=width)
        right.plot(range(1, CODES), dnl, color=color, linewidth=width)
    left.set(xlabel="code", ylabel="INL (LSB)", title=f"INL, {len(errors)} samples at tt (red: sample {worst}, the worst)")
    right.set(xlabel="code", ylabel="DNL (LSB)", title="DNL, same samples")
    finish(plt, figure, run, f"{view}, DC transfer of bias, array and load, untrimmed", Path(output) / "datasheet_mismatch.png")


# GAIN TRIM

def sample_folders(run, bench):
    """Sample run folders of one bench by corner, in sample order."""
    folder = Path(run) / "spec" / bench
    found = {}
    for path in sorted(folder.glob("*_sample_*"), key=lambda path: int(path.name.rpartition("_")[2])):
        found.setdefault(path.name.rpartition("_sample_")[0], []).append(path)
    if not found:
        raise BadData(f"{folder}: holds no sample")
    return found


def load_trim_transfer(bias_run):
    """Per corner, each sample's unit current against the 64 fine codes, in % of code 32."""
    found, runs = {}, sample_folders(bias_run, "trim_transfer")
    for corner, folders in runs.items():
        curves = []
        for folder in folders:
            rows = _rows(folder / "transfer.txt", 2)
            if [row[0] for row in rows] != list(range(64)):
                raise BadData(f"{folder / 'transfer.txt'}: codes must run 0 to 63 once each, in order")
            curves.append([row[1] for row in rows])
        found[corner] = curves
    return found, view_of(next(iter(runs.values()))[0])


def deviations(values):
    """Each value's deviation from the mean and the sigma over mean, both in %."""
    if len(values) < 2:
        raise BadData("a spread needs two samples or more")
    mean = sum(values) / len(values)
    sigma = (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5
    return [100 * (value / mean - 1) for value in values], 100 * sigma / mean


SPANS = ["untrimmed_cold_v", "full_scale_cold_v", "untrimmed_hot_v", "full_scale_hot_v"]


def load_gain_trim(run):
    """Per corner, the four spans of every sample, from the gain_trim bench's logs."""
    found, runs = {}, sample_folders(run, "gain_trim")
    for corner, folders in runs.items():
        spans = {name: [] for name in SPANS}
        for folder in folders:
            figures = read_figures(folder / "command.log")
            missing = [name for name in SPANS if name not in figures]
            if missing:
                raise BadData(f"{folder / 'command.log'}: no {', '.join(missing)}")
            for name in SPANS:
                spans[name].append(figures[name])
        found[corner] = spans
    return found, view_of(next(iter(runs.values()))[0])


def plot_trim_transfer(plt, run, data, output):
    found, view = data
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4))
    for corner, curves in found.items():
        color = COLORS.get(corner, "gray")
        for index, curve in enumerate(curves):
            left.plot(range(64), [value - 100 for value in curve], color=color, linewidth=0.4,
                      label=corner if index == 0 else None)
            right.plot(range(1, 64), [high - low for low, high in zip(curve, curve[1:])], color=color, linewidth=0.4)
    left.set(xlabel="fine code", ylabel="unit current (% from code 32)", title="Fine trim transfer, 30 samples a corner")
    left.legend(loc="upper left")
    right.axhline(0.3, color="tab:red", linewidth=0.8, linestyle=":", label="step limit")
    right.set(xlabel="fine code", ylabel="step (%)", ylim=(0.2, 0.32), title="Step of each code")
    right.legend(loc="lower right")
    finish(plt, figure, run, f"{view}, bias with one unit", Path(output) / "datasheet_trim_transfer.png")


def plot_gain_trim(plt, run, data, output):
    found, view = data
    figure, axes = plt.subplots(figsize=(8, 3.4))
    ticks = []
    for place, (corner, spans) in enumerate(found.items()):
        for offset, (end, label) in enumerate((("cold", "-20 C"), ("hot", "85 C"))):
            x = 3 * place + offset
            ticks.append((x, f"{corner}\n{label}"))
            for name, marker, shift in ((f"untrimmed_{end}_v", "o", -0.15), (f"full_scale_{end}_v", "s", 0.15)):
                values, spread = deviations(spans[name])
                trimmed = name.startswith("full")
                axes.plot([x + shift] * len(values), values, marker, markersize=3, linestyle="none",
                          color=COLORS.get(corner, "gray"), fillstyle="full" if trimmed else "none",
                          label=("trimmed" if trimmed else "untrimmed") if place == 0 and offset == 0 else None)
                axes.annotate(f"{spread:.2f}", (x + shift, max(values)), textcoords="offset points", xytext=(0, 3),
                              ha="center", fontsize=6)
    axes.set_xticks([x for x, _ in ticks], [label for _, label in ticks], fontsize=6)
    axes.set(ylabel="full scale (% from the corner's mean)",
             title="Full scale over the samples, untrimmed and with the codes found at tt (sigma/mean in %)")
    axes.legend(loc="lower left")
    finish(plt, figure, run, f"{view}, DC span of bias, array and load", Path(output) / "datasheet_trim_spread.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the datasheet's curves from a sign-off run, or print its results table.")
    parser.add_argument("run", nargs="?", default="build/signoff/clema", help="sign-off run folder")
    parser.add_argument("--bias", default="build/signoff/clema_bias", help="sign-off run folder of the bias")
    parser.add_argument("--output", default="doc", help="folder for the PNGs")
    parser.add_argument("--table", action="store_true", help="print the results as an RST table instead of plotting")
    parser.add_argument("--model-table", action="store_true", help="print the model's fitted parameters at each corner")
    args = parser.parse_args(argv)

    try:
        if args.table:
            print_table(args.run)
            return 0
        if args.model_table:
            print_model_table(args.run)
            return 0
        temps = corner_temps()
        data = [(plot_levels, args.run, load_levels(args.run, temps)), (plot_settle, args.run, load_settle(args.run, temps)),
                (plot_hold, args.run, load_hold(args.run, temps)), (plot_mismatch, args.run, load_mismatch(args.run)),
                (plot_model, args.run, load_model(args.run, temps)), (plot_gain_trim, args.run, load_gain_trim(args.run)),
                (plot_trim_transfer, args.bias, load_trim_transfer(args.bias))]
    except BadData as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    plt = pyplot()
    Path(args.output).mkdir(parents=True, exist_ok=True)
    for plot, run, loaded in data:
        plot(plt, run, loaded, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())

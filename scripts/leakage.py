#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tempfile

try:
    import tomllib
except ImportError:  # Python before 3.11
    tomllib = None

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "leakage.sp")
CELL = os.path.join(ROOT, "spice", "clema_cell.spice")
LIMITS = os.path.join(ROOT, "signoff", "clema.limits.toml")

BUDGET_NCH = 8.0   # pA, NMOS channel
BUDGET_JUNC = 2.0  # pA, net junction current
BUDGET_PCH = 1.0   # pA, PMOS held off

# the locked corners, used if the limits file cannot be read
DEFAULT_CORNERS = [
    {"name": "tt", "process": "tt", "vdd": 1.80},
    {"name": "ss_cold", "process": "ss", "vdd": 1.62, "res": "high", "cap": "high"},
    {"name": "ff_hot", "process": "ff", "vdd": 1.98, "res": "low", "cap": "low"},
    {"name": "sf_cold", "process": "sf", "vdd": 1.62},
    {"name": "fs_cold", "process": "fs", "vdd": 1.62},
]

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def corners():
    if tomllib is None or not os.path.exists(LIMITS):
        return DEFAULT_CORNERS
    with open(LIMITS, "rb") as f:
        return tomllib.load(f).get("corner", DEFAULT_CORNERS)


def header(corner, temp, vdd):
    """The kit's model sections for one corner, as signoff lays them out."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       os.environ.get("PDK", "sky130A"), "libs.tech", "combined")
    proc = corner["process"]
    res = {"high": "high", "low": "low"}.get(corner.get("res"), "nom")
    cap = {"high": "high", "low": "low"}.get(corner.get("cap"), "nom")
    rescap = "res_%s__cap_%s" % ({"nom": "typical"}.get(res, res),
                                 {"nom": "typical"}.get(cap, cap))
    inc = [
        "continuous/parameters_fet_%s.spice" % proc,
        "continuous/parameters_res_%s.spice" % res,
        "continuous/parameters_cap_%s.spice" % cap,
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        "corners/%s.spice" % proc,
        "corners/%s/specialized_cells.spice" % proc,
        "rescap/%s.spice" % rescap,
        "rescap/%s__lin.spice" % rescap,
    ]
    lines = ["* leakage at %s (%s), %.2f V, %g C" % (corner["name"], proc, vdd, temp)]
    lines += [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
              ".param corner_factor=1", ".param process_mc_factor=1",
              ".param mismatch_factor=1"]
    lines += [".include %s" % os.path.join(kit, i) for i in inc]
    lines += [".temp %g" % temp, ".param vdd=%g" % vdd]
    for k, v in corner.get("params", {}).items():
        lines.append(".param %s=%g" % (k, v))
    return "\n".join(lines) + "\n"


NMOS_RE = re.compile(r"^XMN (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__nfet_01v8 (.*?)\n(\+.*\n)*",
                     re.M)


def drawn_nmos(cell):
    m = NMOS_RE.search(cell)
    if not m:
        sys.exit("leakage.py: no XMN nfet_01v8 line in %s" % CELL)
    params = dict(re.findall(r"(\w+)=([0-9.eE+-]+)", m.group(0)))
    return m, float(params["w"]), float(params["l"])


def nmos_line(name, d, g, s, b, w, l, ext_d=0.29, ext_s=0.29):
    """One nfet_01v8 with junction areas: 0.29 um contacted diffusion, or the
    0.21 um uncontacted gap between the two gates of a stack."""
    def perim(ext):
        return 2 * (w + ext) if ext >= 0.29 else 2 * ext
    return ("%s %s %s %s %s sky130_fd_pr__nfet_01v8 w=%g l=%g\n"
            "+ ad=%.4f as=%.4f pd=%.4f ps=%.4f\n"
            % (name, d, g, s, b, w, l, w * ext_d, w * ext_s, perim(ext_d), perim(ext_s)))


def options(cell):
    """Cell netlists with each NMOS option in place of the drawn device."""
    m, w, l = drawn_nmos(cell)
    d, g, s, b = m.group(1), m.group(2), m.group(3), m.group(4)
    opts = [("drawn %g/%g" % (w, l), m.group(0))]
    for ll in (0.5, 1, 2):
        opts.append(("L %g, W %g" % (ll, w), nmos_line("XMN", d, g, s, b, w, ll)))
    # stack: XMN stays on MIR so the deck reads its channel current
    stack = (nmos_line("XMN2", d, g, "nstk", b, w, 0.5, 0.29, 0.21)
             + nmos_line("XMN", "nstk", g, s, b, w, 0.5, 0.21, 0.29))
    opts.append(("stack 2x0.5, W %g" % w, stack))
    return [(name, cell[:m.start()] + text + cell[m.end():]) for name, text in opts]


def run_one(corner, temp, vdd, cell_text):
    with open(DECK) as f:
        deck = f.read()
    title, body = deck.split("\n", 1)
    body = re.sub(r"^\.include\s+\S*clema_cell\.spice\s*$", lambda _: cell_text, body,
                  count=1, flags=re.M)
    text = header(corner, temp, vdd) + body
    with tempfile.TemporaryDirectory(prefix="leakage.") as d:
        with open(os.path.join(d, ".spiceinit"), "w") as f:
            f.write(SPICEINIT)
        with open(os.path.join(d, "run.sp"), "w") as f:
            f.write(text)
        r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, capture_output=True,
                           text=True, timeout=300)
    out = r.stdout + r.stderr
    figs = {k: float(v) for k, v in re.findall(r"^(leak_\w+)\s*=\s*([-+0-9.eE]+)", out, re.M)}
    if r.returncode != 0 or "leak_total_pa" not in figs or re.search(r"^Error", out, re.M):
        raise RuntimeError("ngspice failed at %s:\n%s" % (corner["name"], out[-2000:]))
    return figs


def main():
    ap = argparse.ArgumentParser(description="Hold leakage of clema_cell at every locked corner,"
                                 " for several NMOS options in place of the drawn one")
    ap.add_argument("--vdd", type=float,
                    help="one supply for every corner instead of its own (1.62 is the PMOS's worst)")
    ap.add_argument("--temp", type=float, default=85.0, help="temperature in C")
    ap.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1),
                    help="simulations run at once")
    a = ap.parse_args()

    with open(CELL) as f:
        cell = f.read()
    opts = options(cell)
    cs = corners()
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(a.jobs) as ex:
        for c in cs:
            vdd = a.vdd if a.vdd else c["vdd"]
            for name, text in opts:
                jobs[c["name"], name] = (vdd, ex.submit(run_one, c, a.temp, vdd, text))
        try:
            res = {k: (v, f.result()) for k, (v, f) in jobs.items()}
        except RuntimeError as e:
            print(e, file=sys.stderr)
            return 1

    print("Hold leakage of clema_cell at %g C, WL at VSS, WLB at VDD, BL at the opposite"
          " end (1.1 V / 0 V), gmin 1e-15." % a.temp)
    print("pA, the worse of the two stored values, positive toward the bit line."
          " Budgets: NMOS channel %g, junctions %g, PMOS %g." % (BUDGET_NCH, BUDGET_JUNC, BUDGET_PCH))
    print()
    hdr = "| corner | process | VDD | NMOS option | NMOS channel | PMOS channel | junctions | total |"
    print(hdr)
    print("|---|---|---|---|---|---|---|---|")
    worst = {name: 0.0 for name, _ in opts}
    for c in cs:
        for name, _ in opts:
            vdd, f = res[c["name"], name]
            pch = max(f["leak_pch0_pa"], f["leak_pch1_pa"])
            junc = max(f["leak_junc0_pa"], f["leak_junc1_pa"], key=abs)
            flag = lambda v, b: "%.2f%s" % (v, " !" if v > b else "")
            print("| %s | %s | %.2f | %s | %s | %s | %s | %.2f |" % (
                c["name"], c["process"], vdd, name, flag(f["leak_nch_pa"], BUDGET_NCH),
                flag(pch, BUDGET_PCH), flag(junc, BUDGET_JUNC), f["leak_total_pa"]))
            worst[name] = max(worst[name], f["leak_nch_pa"])
    print()
    print("'!' marks a figure over its budget.")
    print("Worst NMOS channel over the corners: "
          + ", ".join("%s %.2f pA" % (n, v) for n, v in worst.items()))
    fits = [n for n, v in worst.items() if v <= BUDGET_NCH]
    if fits:
        print("path A: WL low at VSS. NMOS options within %g pA at every corner: %s"
              % (BUDGET_NCH, "; ".join(fits)))
    else:
        print("path B: no NMOS option holds %g pA at every corner; the word line needs VNEG"
              % BUDGET_NCH)
    return 0


if __name__ == "__main__":
    sys.exit(main())

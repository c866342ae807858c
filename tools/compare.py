# ----------------------------------------------------------------------------
# compare.py    lean, finger-by-finger and schematic core; step limits
# ----------------------------------------------------------------------------
# Writes doc/extracted.rst from runs in build/compare:
#   lean, full        signoff sim of pulse, noise and function (lean: and
#                     linearity, for the steps) at the four
#                     corners on the lean and the finger-by-finger netlist
#   schematic         the pulse and noise benches at tt on the core's schematic
#   steps             each deck that steps finely only around its charges
#                     (pulse, noise, linearity), run from the lean run's folder
#                     as it is and as a copy with a 1 ns limit over the whole
#                     run; ngspice's CPU seconds are taken for both
#   timing            the pulse deck at tt of each netlist, run again alone,
#                     for its CPU seconds

import argparse
import datetime
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pukeko.records import list_table               # noqa: E402
from stamp import commit                            # noqa: E402

OUT = Path("build/compare")
CONFIG = "signoff/channel.toml"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
NETLISTS = {
    "lean": {"vars": [], "benches": ["pulse", "noise", "linearity", "function"], "corners": CORNERS,
             "file": "build/lean/core.spice", "about": "lean extraction"},
    "full": {"vars": ["-D", "core_extracted=build/lean/core_full.spice"],
             "benches": ["pulse", "noise", "function"], "corners": CORNERS,
             "file": "build/lean/core_full.spice", "about": "finger-by-finger extraction"},
    "schematic": {"vars": ["-D", "core_layout=", "-D", "core_extracted=", "-D", "core_schematic=cells/core.spice"],
                  "benches": ["pulse", "noise"], "corners": ["tt"],
                  "file": None, "about": "schematic with estimated wire loads"},
}
# Deck, its 1 ns limit over the whole run, and the tolerance that the deck states.
STEPS = {
    "pulse": {"tran": "tran 1n 31u", "figures": {"peaking_ns": ("ns", 0.2), "gain_mv_per_fc": ("%", 0.2),
                                                  "undershoot_pct": ("abs", 0.01), "power_mw": ("abs", 0.01)}},
    "noise": {"tran": "tran 1n 13u", "figures": {"gain_mv_per_fc": ("%", 0.2), "enc_e": ("%", 0.2)}},
    "linearity": {"tran": "tran 1n 73u", "figures": {"inl_pct": ("abs", 0.02), "inl80_pct": ("abs", 0.02),
                                                      "gain_mv_per_fc": ("%", 0.2)}},
}
# Agreement of the lean netlist with the finger-by-finger one.
AGREEMENT = {"peaking_ns": ("ns", 0.5), "gain_mv_per_fc": ("%", 0.5), "enc_e": ("%", 1.0)}
FUNCTION_FIGURES = ["errors", "near_pulses", "recovery_pct"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


class RecordError(Exception):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(name, bench, jobs):
    """One bench on one netlist at its corners, into build/compare/NAME/BENCH."""
    spec = NETLISTS[name]
    folder = OUT / name / bench
    command = ["signoff", "sim", CONFIG, bench, *spec["vars"], "--samples", "0", "-j", str(jobs),
               "--out", str(folder)]
    if spec["corners"] != CORNERS:
        for corner in spec["corners"]:
            command += ["--corner", corner]
    print(" ".join(command), flush=True)
    folder.parent.mkdir(parents=True, exist_ok=True)
    started = f"{commit()} {datetime.date.today().isoformat()}"
    result = subprocess.run(command, capture_output=True, text=True)
    Path(f"{folder}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    Path(f"{folder}.commit").write_text(f"{started} {result.returncode}\n")
    return result.returncode


def rerun(source, target, bench, tran=None):
    """Copy one run's deck, with a 1 ns limit if tran is given, run it and its post; CPU seconds and figures."""
    shutil.rmtree(target, ignore_errors=True)
    target.mkdir(parents=True)
    for name in ("run.sp", "cells.spice"):
        shutil.copy(source / name, target / name)
    deck = (target / "run.sp").read_text().splitlines()
    if tran:
        deck = [tran if line.startswith("tran ") else line for line in deck
                if not line.startswith(("Vgrid", "Rgrid"))]
    (target / "run.sp").write_text("\n".join(deck) + "\n")
    spice = source.parent.parent.parent / "spice"   # NAME/BENCH/spec/BENCH/CORNER
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spice.resolve()), PDK="ihp-sg13g2")
    start = time.time()
    with open(target / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=target, env=env, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    seconds = usage.ru_utime + usage.ru_stime
    post = subprocess.run(["python3", "-m", "pukeko.post", bench], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(target)))
    (target / "post.log").write_text(post.stdout + post.stderr)
    (target / "cpu.txt").write_text(f"{seconds:.1f} {time.time() - start:.1f} {status} {post.returncode}\n")
    return status == 0 and post.returncode == 0


def steps(jobs):
    started = f"{commit()} {datetime.date.today().isoformat()}"
    tasks = []
    for bench, spec in STEPS.items():
        for corner in CORNERS:
            source = OUT / "lean" / bench / "spec" / bench / corner
            tasks.append((source, OUT / "steps" / bench / corner / "grid", bench, None))
            tasks.append((source, OUT / "steps" / bench / corner / "fine", bench, spec["tran"]))
    for name in NETLISTS:
        tasks.append((OUT / name / "pulse" / "spec" / "pulse" / "tt", OUT / "timing" / name, "pulse", None))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda task: rerun(*task), tasks))
    (OUT / "steps.commit").write_text(f"{started} {0 if all(results) else 1}\n")
    return 0 if all(results) else 1


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def run(name, bench, corner):
    return OUT / name / bench / "spec" / bench / corner


def figures(folder):
    """Figures that the deck and its post printed as name = number."""
    values = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.is_file():
            raise RecordError(f"{path} is missing")
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                values[match.group(1)] = float(match.group(2))
    return values


def cpu(folder):
    path = folder / "cpu.txt"
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    return float(path.read_text().split()[0])


def stamp(name):
    path = OUT / f"{name}.commit"
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    ran_on, ran_at, code = (path.read_text().split() + ["unknown"] * 3)[:3]
    if code != "0":
        raise RecordError(f"the {name} runs exited with {code}")
    return ran_on, ran_at


def counts(path):
    """MOS instances, other devices, wiring capacitors and their sum in fF of one flat netlist."""
    mos = others = caps = 0
    total = 0.0
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0].startswith("X"):
            if any(field.startswith("sg13_hv") for field in fields):
                mos += 1
            else:
                others += 1
        elif fields[0].startswith("C"):
            caps += 1
            total += float(fields[3]) * 1e15
    return mos, others, caps, total


def schematic_counts():
    mos = others = caps = 0
    total = 0.0
    for cell in ("csa", "conveyor"):
        for line in Path(f"build/cells/bare/{cell}.spice").read_text().splitlines():
            if line.startswith("X"):
                mos += "sg13_hv" in line
                others += "sg13_hv" not in line
        for line in Path(f"cells/wires/{cell}.spice").read_text().splitlines():
            match = re.search(r"\bc=([0-9.]+)f\b", line)
            if line.startswith("XCw") and match:
                caps += 1
                total += float(match.group(1))
    network = Path("cells/core.spice").read_text().split(".subckt pz_network")[1]
    others += sum(1 for line in network.splitlines() if line.startswith("X"))
    return mos, others, caps, total


def change(kind, before, after):
    return after - before if kind in ("ns", "abs") else (after - before) / before * 100


def mismatch_sentence():
    """The 200-sample offset run of doc/mismatch.rst, as its record gives it."""
    text = Path("doc/mismatch.rst").read_text() if Path("doc/mismatch.rst").is_file() else ""
    sigma = re.search(r"\* - (\d+) of \d+\n\s+- [-0-9.]+\n\s+- ([0-9.]+)\n", text)
    ran_on = re.search(r"on the sources of commit (\S+?)\.", text)
    if not sigma or not ran_on or "Schematic of core" in text:
        raise RecordError("doc/mismatch.rst holds no offset run on the lean netlist")
    return (f"``make mismatch`` ran the offset bench over {sigma.group(1)} samples on the lean netlist "
            f"(doc/mismatch.rst, commit {ran_on.group(1)}): sigma {float(sigma.group(2)):.3f} fC, against "
            "0.202 fC on the core's schematic.")


def record(output):
    runs = {f"{name}/{bench}": stamp(f"{name}/{bench}") for name, spec in NETLISTS.items()
            for bench in spec["benches"]}
    runs["steps"] = stamp("steps")
    lines = [
        ".. " + "-" * 75,
        ".. extracted.rst    the drawn core's lean netlist and the benches' steps",
        ".. " + "-" * 75,
        ".. Written by tools/compare.py (make compare); do not edit by hand.",
        "",
        "The drawn core in simulation",
        "============================",
        "",
        "Every channel bench simulates the drawn core from its lean netlist, which ``make lean`` writes",
        "from the kit's Magic extraction of the current GDS (``tools/lean.py``). Parallel fingers with",
        "the same nets, model, width and length become one instance whose m is the finger count, with",
        "the fingers' mean junction areas and perimeters, and dummies whose terminals share one net are",
        "dropped. The wiring capacitance is kept, less the capacitors under 0.1 fF. The kit hands m to",
        "PSP as its multiplier, which simulates exactly the parallel fingers. A merge into one instance",
        "with ng instead gave the 320-finger input device 41 % more input noise at 10 MHz, and an ENC",
        "of 753 e- at tt against 529 e-, so ng is not used.",
        "",
        "The kit's mismatch library draws delvto and factuo with a sigma proportional to",
        "1/sqrt(m l w), so a merged instance keeps the statistics of its fingers (only the small",
        "absolute draws of w and l are drawn once for the instance). The kit draws per instance in",
        "netlist order, so samples of two netlists are not paired, and the threshold offset figure of",
        "CI moved on this change by redrawing alone. " + mismatch_sentence(),
        "",
        "1 Netlists",
        "----------",
        "",
        "The table gives each netlist of the core with its size, the CPU seconds of ngspice for the",
        "pulse deck at tt run alone from that netlist's run folder, and the figures at tt (pulse and",
        "noise benches with their present decks).",
        "",
    ]
    rows = []
    for name, spec in NETLISTS.items():
        mos, others, caps, total = counts(spec["file"]) if spec["file"] else schematic_counts()
        pulse = figures(run(name, "pulse", "tt"))
        noise = figures(run(name, "noise", "tt"))
        rows.append([spec["about"], mos, others, f"{caps} ({total:.0f} fF)", f"{cpu(OUT / 'timing' / name):.1f}",
                     f"{pulse['peaking_ns']:.3f}", f"{pulse['gain_mv_per_fc']:.4f}", f"{noise['enc_e']:.1f}"])
    lines += list_table(["netlist", "MOS instances", "other devices", "wiring capacitors", "pulse deck CPU s",
                    "peaking time ns", "gain mV/fC", "ENC e-"], rows)
    lines += [
        "The schematic's wiring capacitors are the estimated wire loads of the charge amplifier and the",
        "conveyor. The MOS count of the schematic is that of its instances, some of which hold several",
        "units.",
        "",
        "2 Lean against finger-by-finger",
        "-------------------------------",
        "",
        "The lean netlist must give the finger-by-finger netlist's figures within 0.5 ns of peaking",
        "time, 0.5 % of gain and 1 % of ENC, with the function rows identical. The table gives both at",
        "the four corners.",
        "",
    ]
    rows, worst, same = [], {}, True
    for corner in CORNERS:
        lean = {**figures(run("lean", "pulse", corner)), **figures(run("lean", "noise", corner))}
        full = {**figures(run("full", "pulse", corner)), **figures(run("full", "noise", corner))}
        cells = [corner]
        for figure, (kind, _) in AGREEMENT.items():
            moved = change(kind, full[figure], lean[figure])
            worst[figure] = max(worst.get(figure, 0.0), abs(moved))
            unit = " %" if kind == "%" else " ns"
            cells.append(f"{lean[figure]:.4g} / {full[figure]:.4g} ({moved:+.3f}{unit})")
        folders = sorted(run("lean", "function", corner).parent.glob(f"{corner}*"))
        if not folders:
            raise RecordError(f"no function run at {corner} on the lean netlist")
        for folder in folders:
            a = figures(folder)
            b = figures(run("full", "function", folder.name))
            if any(a[key] != b[key] for key in ("errors", "near_pulses")):
                same = False
            setting = folder.name[len(corner):].strip("_") or "own setting"
            cells.append(f"{setting}: errors {a['errors']:g} / {b['errors']:g}, near pulses "
                         f"{a['near_pulses']:g} / {b['near_pulses']:g}, recovery {a['recovery_pct']:.3f} / "
                         f"{b['recovery_pct']:.3f} %")
        rows.append([cells[0], *cells[1:4], "; ".join(cells[4:])])
    lines += list_table(["corner", "peaking time ns, lean / full", "gain mV/fC, lean / full", "ENC e-, lean / full",
                    "function bench, lean / full"], rows)
    verdict = all(worst[figure] <= limit for figure, (_, limit) in AGREEMENT.items()) and same
    lines += [
        f"Largest differences: {', '.join(f'{figure} {worst[figure]:.3f}' for figure in AGREEMENT)}; the "
        f"function rows are {'identical' if same else 'not identical'}. "
        f"The lean netlist {'agrees' if verdict else 'does not agree'} within the bounds above.",
        "",
        "At ss_hot the finger-by-finger netlist's aout left its operating point by 1.4 mV within the",
        "first microsecond of the pulse bench's transient and settled 1.5 mV above the lean netlist's",
        "baseline (801.6 against 800.1 mV); at the other corners the two baselines lie within",
        "0.02 mV. The overload recovery figure, read against the baseline, differs most there (table",
        "above). The cause was not traced.",
        "",
        "3 Step limits",
        "-------------",
        "",
        "The pulse, linearity and noise decks read their figures after charges injected at known times.",
        "A grid source puts a breakpoint every 2 ns for 400 ns from each charge, and elsewhere the step",
        "may grow to 100 ns. The start-up, function, rate and offset decks keep a limit of 1 to 5 ns over",
        "the whole run, because the events they read fall where the circuit puts them. Each deck below",
        "was run from the lean run's folder as it is and as a copy with a 1 ns limit over the whole run",
        "and no grid. The table gives each figure with both, the change and the deck's tolerance, and",
        "ngspice's CPU seconds for both.",
        "",
    ]
    rows, clean = [], True
    for bench, spec in STEPS.items():
        for corner in CORNERS:
            grid = figures(OUT / "steps" / bench / corner / "grid")
            fine = figures(OUT / "steps" / bench / corner / "fine")
            cells = []
            for figure, (kind, limit) in spec["figures"].items():
                moved = change(kind, fine[figure], grid[figure])
                clean = clean and abs(moved) <= limit
                unit = {"%": " %", "ns": " ns", "abs": ""}[kind]
                cells.append(f"{figure} {fine[figure]:.5g} to {grid[figure]:.5g} ({moved:+.4f}{unit}, "
                             f"tolerance {limit:g}{unit})")
            rows.append([bench, corner, "; ".join(cells),
                         f"{cpu(OUT / 'steps' / bench / corner / 'fine'):.1f} to "
                         f"{cpu(OUT / 'steps' / bench / corner / 'grid'):.1f}"])
    lines += list_table(["deck", "corner", "figure with 1 ns, with the grid (change, tolerance)", "CPU s"], rows)
    lines += [
        f"Every figure {'moved less than its tolerance' if clean else 'did not stay within its tolerance'}.",
        "",
        "4 Runs",
        "------",
        "",
        "Each part of ``make compare`` and the sources checked out when it started:",
        "",
        *[f"- {name}: sources of commit {ran_on}, {ran_at}." for name, (ran_on, ran_at) in runs.items()],
        "",
        "The CPU seconds were taken while other runs shared the machine's cores; they compare runs of",
        "one table, not machines.",
        "",
        ".. include:: extracted_drawn.rst",
        "",
    ]
    Path(output).write_text("\n".join(lines))
    return verdict and clean


def main(argv=None):
    parser = argparse.ArgumentParser(description="lean, finger-by-finger and schematic core; step limits")
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--part", choices=["all", "lean", "full", "schematic", "steps"], default="all")
    parser.add_argument("--benches", nargs="*", help="with --part NAME: only these of its benches")
    parser.add_argument("--collect", action="store_true", help="write the record from the runs in build/compare")
    parser.add_argument("--output", default="doc/extracted.rst")
    args = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    status = 0
    if not args.collect:
        for name, spec in NETLISTS.items():
            if args.part in ("all", name):
                for bench in spec["benches"]:
                    if not args.benches or bench in args.benches:
                        status |= simulate(name, bench, args.jobs)
        if args.part in ("all", "steps"):
            status |= steps(args.jobs)
    try:
        clean = record(args.output)
    except (RecordError, KeyError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 2
    print(f"wrote {args.output}: {'lean netlist and steps within bounds' if clean else 'a bound was missed'}")
    return status or (0 if clean else 1)


if __name__ == "__main__":
    sys.exit(main())

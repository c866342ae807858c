# ----------------------------------------------------------------------------
# crossings.py    runs the crossings and writes doc/crossings.rst
# ----------------------------------------------------------------------------

import argparse
import datetime
import re
import subprocess
import sys
from pathlib import Path

from stamp import commit

CONFIG = "benches/crossings.toml"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
CROSSINGS = ["ff_hot", "ss_bcs_hot", "ff_wcs_cold"]
EVERYWHERE = CORNERS + CROSSINGS

# ----------------------------------------------------------------------------
# Runs: title, bench, corners, parameters, figures shown
# ----------------------------------------------------------------------------
RUNS = [
    ("Pulse", "pulse", CROSSINGS, [],
     ["peaking_ns", "undershoot_pct", "gain_mv_per_fc", "power_mw"]),
    ("Stability", "stability", CROSSINGS, [],
     ["csa_pm_deg", "csa_crossover_mhz", "shaper_pm_deg", "shaper_crossover_mhz"]),
    ("Start-up", "startup", CROSSINGS, [],
     ["settle_us", "probe_mv", "ringing_swings"]),
    ("Function, ihyst 1 uA, vth = vref + 30 mV", "function", CROSSINGS, [],
     ["errors", "recovery_pct", "near_pulses", "near_margin_mv"]),
    ("Function at the largest ihyst, 5 uA, and the least threshold there, vth = vref + 37 mV",
     "function", EVERYWHERE, ["ihyst_a=5e-6", "thr=0.037"],
     ["errors", "recovery_pct", "near_pulses", "near_margin_mv"]),
    ("Function with 1 nA of leakage out of in", "function", EVERYWHERE, ["ileak=1e-9"],
     ["errors", "recovery_pct", "near_pulses", "near_margin_mv"]),
    ("Function with 1 nA of leakage into in", "function", EVERYWHERE, ["ileak=-1e-9"],
     ["errors", "recovery_pct", "near_pulses", "near_margin_mv"]),
    ("Discriminator trip on a slow ramp (2 edges is a clean trip and release)", "hysteresis", EVERYWHERE, [],
     ["rise_mv", "hyst_mv", "edges", "hyst_5ua_mv", "edges_5ua", "edges_half_least"]),
    ("Restore trip against the csa_out baseline and ceiling", "trip", EVERYWHERE, [],
     ["baseline_v", "trip_above_baseline_v", "ceiling_v", "trip_below_ceiling_v"]),
    ("Pulse at ss_hot with the largest aout load of the pin table", "pulse", ["ss_hot"], ["caout=2p"],
     ["peaking_ns", "undershoot_pct", "gain_mv_per_fc"]),
]

# what the runs read: a resumed run must find these as the earlier one did
SOURCES = ["cells", "layout", "benches", "signoff", "pukeko", "Makefile"]

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(folder):
    """Every 'name = number' line that the deck and its post script printed."""
    found = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    found[match.group(1)] = match.group(2)
    return found


def run(index, title, bench, corners, parameters, jobs, netlist, collect):
    out = Path("build/crossings") / f"{index:02d}_{bench}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0",
               "-j", str(jobs), "--out", str(out)]
    for parameter in parameters:
        command += ["--at", parameter]
    if netlist == "schematic":
        # the core's schematic with its estimated wire loads, in place of the lean drawn core
        command += ["-D", "core_layout=", "-D", "core_extracted=", "-D", "core_schematic=cells/core.spice"]
    log = out.parent / f"{index:02d}_{bench}.log"
    if collect == "resume":
        # a section that an earlier run of this command finished is kept
        collect = log.is_file() and "Not a sign-off" in log.read_text()
    if collect:
        # Only what an earlier run of this command left behind
        stdout = log.read_text() if log.is_file() else ""
        recorded = re.search(r"^crossings: signoff sim exited with (\S+)$", stdout, re.M)
        if "Not a sign-off" not in stdout:
            code = "not finished"
        else:
            code = int(recorded.group(1)) if recorded else "not recorded"
    else:
        print(" ".join(command), flush=True)
        result = subprocess.run(command, capture_output=True, text=True)
        stdout, code = result.stdout, result.returncode
        log.write_text(result.stdout + result.stderr + f"\ncrossings: signoff sim exited with {code}\n")
    rows = [line for line in stdout.splitlines() if line.startswith("row ")]
    folders = sorted((out / "spec" / bench).glob("*")) if (out / "spec" / bench).is_dir() else []
    return command, code, rows, {folder.name: figures(folder) for folder in folders}


def table(names, corners, parameters, results):
    suffix = "_" + "_".join(parameter.replace("=", "_") for parameter in parameters) if parameters else ""
    lines = ["   * - corner", *[f"     - {name}" for name in names]]
    for corner in corners:
        values = results.get(corner + suffix)
        if values is None:
            values = next((found for folder, found in results.items() if folder.startswith(corner)), {})
        lines.append(f"   * - {corner}")
        lines += [f"     - {values.get(name, 'no figure')}" for name in names]
    return [".. list-table::", "   :header-rows: 1", "", *lines, ""]


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the crossings and write doc/crossings.rst")
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--netlist", choices=["layout", "schematic"], default="layout",
                        help="the core as the configuration gives it (layout), or its schematic")
    parser.add_argument("--output", default="doc/crossings.rst")
    parser.add_argument("--collect", action="store_true",
                        help="write the record from the runs already in build/crossings, running none")
    parser.add_argument("--resume", action="store_true",
                        help="run only the sections that an earlier run on the same sources left unfinished")
    args = parser.parse_args(argv)

    stamp = Path("build") / f"crossings.{args.netlist}.commit"
    if args.resume:
        # the sections still to run must simulate what the finished ones did
        earlier = stamp.read_text().strip() if stamp.is_file() else "none"
        same = subprocess.run(["git", "diff", "--quiet", earlier, "--", *SOURCES]).returncode == 0
        if earlier.endswith("-dirty") or not same:
            print(f"crossings: the sources differ from those of the earlier run ({earlier}); run without --resume")
            return 1
    elif not args.collect:
        stamp.parent.mkdir(parents=True, exist_ok=True)
        stamp.write_text(commit() + "\n")
    ran_on = stamp.read_text().strip() if stamp.is_file() else "unknown (no record of the commit)"

    sections, failed = [], 0
    for index, (title, bench, corners, parameters, names) in enumerate(RUNS):
        command, code, rows, results = run(index, title, bench, corners, parameters, args.jobs, args.netlist,
                                           "resume" if args.resume else args.collect)
        missed = [row for row in rows if not re.match(r"row \S+, met\b", row)]
        failed += int(code != 0 or not results)
        if code == "not finished":
            state = "was stopped before it ended; the figures are those of its runs that finished"
        elif code == "not recorded":
            state = "finished, in a run of this command that did not record its exit code"
        else:
            state = f"exited with {code}"
        section = [title, "-" * len(title), "", f"``{' '.join(command)}`` {state}.", ""]
        section += table(names, corners, parameters, results)
        if missed:
            section += ["Rows missed or not measured in this run:", "", *[f"- ``{row}``" for row in missed], ""]
        elif rows:
            section += ["Every row that this run judged was met.", ""]
        else:
            section += ["This run judged no row.", ""]
        sections.append(section)

    head = [
        ".. " + "-" * 75,
        ".. crossings.rst    runs outside the sign-off corners",
        ".. " + "-" * 75,
        ".. Written by tools/crossings.py (make crossings); do not edit by hand.",
        "",
        "Crossings",
        "=========",
        "",
        "The crossings are ff transistors at 3.0 V and 85 C (ff_hot, typical passives), ss transistors with bcs",
        "passives at 3.0 V and 85 C (ss_bcs_hot), and ff transistors with wcs passives at 3.6 V and -20 C",
        "(ff_wcs_cold). In the part Drawn channel the core, the shaper and the discriminator are each the lean",
        "extraction of its layout, with the straps between them as the channel's estimated loads. The part",
        "Schematic core is kept from an earlier run on the sources that it names, with the core's schematic",
        "and its estimated wire loads and the shaper and the discriminator as they stood then. A figure shown",
        "as 'no figure' was not printed by its run, which then failed.",
        "",
    ]
    title = {"schematic": "Schematic core", "layout": "Drawn channel"}[args.netlist]
    part = [title, "*" * len(title), "",
            f"These runs were made on {datetime.date.today().isoformat()} by ``make crossings"
            f"{' NETLIST=schematic' if args.netlist == 'schematic' else ''}``"
            f"{', with the core schematic and its estimated wire loads (cells/core.spice)' if args.netlist == 'schematic' else ', with every block extracted'}"
            f", on the sources of commit {ran_on}.", ""]
    part += [line for section in sections for line in section]

    # The other netlist's part, from an earlier run, is kept as it was; the
    # part of the core alone drawn gives way to the drawn channel's.
    names = ("Schematic core", "Extracted core", "Drawn channel")
    parts = {}
    output = Path(args.output)
    if output.is_file():
        text = output.read_text().splitlines()
        for name in names:
            if name in text:
                start = text.index(name)
                stop = next((index for index in range(start + 1, len(text))
                             if text[index] in names), len(text))
                parts[name] = text[start:stop]
    parts[title] = part
    if title == "Drawn channel":
        parts.pop("Extracted core", None)
    body = [line for name in names if name in parts for line in parts[name]]
    output.write_text("\n".join(head + body).rstrip() + "\n")
    print(f"wrote {args.output}; {failed} sections without figures or without a zero exit code")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

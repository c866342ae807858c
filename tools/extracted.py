# ----------------------------------------------------------------------------
# extracted.py    the channel's benches on the drawn core; writes doc/extracted.rst
# ----------------------------------------------------------------------------
# CI judges the channel's rows on the core's schematic (signoff/channel.toml
# as it stands) and the drawn core's own rows in signoff/core.toml. This runs
# the channel's benches with the extracted core in place of its schematic, in
# two parts side by side, and records every row line, misses too:
#   corners    every bench but the offset bench, once at the four corners
#   mismatch   the pulse bench at tt over the 30 fixed-seed samples that the
#              row undershoot_mismatch asks
# The offset bench's 30 samples (threshold_offset) are left out: one sample
# took 9.2 minutes on the extracted core; CI runs that row on the core's
# schematic.

import argparse
import datetime
import re
import subprocess
import sys
from pathlib import Path

from stamp import commit

CONFIG = "signoff/channel.toml"
DRAWN = ["-D", "core_layout=build/layout/core.gds", "-D", "core_schematic=build/cells/bare/core.spice"]
PARTS = {
    "corners": {
        "benches": ["pulse", "noise", "linearity", "rate", "function", "stability", "startup"],
        "options": ["--samples", "0"],
        "out": Path("build/extracted"),
        "about": "every bench of the channel but the offset bench, at the four corners, without mismatch",
    },
    "mismatch": {
        "benches": ["pulse"],
        "options": ["--corner", "tt", "--samples", "30"],
        "out": Path("build/extracted_mismatch"),
        "about": "the pulse bench at tt over 30 fixed-seed mismatch samples, for the row "
                 "undershoot_mismatch",
    },
}
ROW = re.compile(r"^row (\S+), (met|missed)[^:]*: (.*)$")


def command(part, jobs):
    spec = PARTS[part]
    return ["signoff", "sim", CONFIG, *spec["benches"], *DRAWN, *spec["options"],
            "-j", str(jobs), "--out", str(spec["out"])]


def files(part):
    out = PARTS[part]["out"]
    return out.parent / f"{out.name}.log", out.parent / f"{out.name}.commit"


def run(parts, jobs):
    """Start the parts side by side; each keeps its log and a stamp of commit, date and exit status."""
    started = {}
    for part in parts:
        log, stamp = files(part)
        stamp.parent.mkdir(parents=True, exist_ok=True)
        stamp.write_text(f"{commit()} {datetime.date.today().isoformat()} running\n")
        print(" ".join(command(part, jobs[part])), flush=True)
        started[part] = subprocess.Popen(command(part, jobs[part]), stdout=subprocess.PIPE,
                                         stderr=subprocess.STDOUT, text=True)
    for part, process in started.items():
        output, _ = process.communicate()
        log, stamp = files(part)
        log.write_text(output)
        ran_on, ran_at = stamp.read_text().split()[:2]
        stamp.write_text(f"{ran_on} {ran_at} {process.returncode}\n")


def section(part, jobs):
    """The record of one part, and whether it is clean (ended, exit 0, every row read and met)."""
    log, stamp = files(part)
    title = f"Part {part}: {PARTS[part]['about']}"
    lines = [title, "-" * len(title), ""]
    if not log.is_file() or not stamp.is_file():
        return lines + [f"This part has no run: {log} or {stamp} is missing.", ""], False
    ran_on, ran_at, code = (stamp.read_text().split() + ["unknown"] * 3)[:3]
    stdout = log.read_text()
    rows = [ROW.match(line) for line in stdout.splitlines() if line.startswith("row ")]
    unread = [line for line in stdout.splitlines() if line.startswith("row ") and not ROW.match(line)]
    netlist = next((line for line in stdout.splitlines() if line.startswith("Not a sign-off")), "")
    finished = bool(netlist) and code != "running"
    lines += [
        f"Run on {ran_at}, on the sources of commit {ran_on}. signoff reported:",
        f"{netlist or 'nothing; the run did not end'}",
        "",
        f"``{' '.join(command(part, jobs))}`` {'exited with ' + code if finished else 'did not end'}.",
        "",
        ".. list-table::", "   :header-rows: 1", "",
        "   * - row", "     - verdict", "     - worst value as signoff printed it",
    ]
    for match in rows:
        if match:
            lines += [f"   * - {match.group(1)}", f"     - {match.group(2)}", f"     - {match.group(3)}"]
    lines.append("")
    missed = [match.group(1) for match in rows if match and match.group(2) == "missed"]
    if unread:
        lines += ["Row lines that this record could not read:", "", *[f"- ``{line}``" for line in unread], ""]
    lines += [f"Rows missed: {', '.join(missed)}." if missed else
              ("Every row that this part judged was met." if rows else "This part judged no row."), ""]
    return lines, bool(rows) and not missed and not unread and finished and code == "0"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the channel's benches on the extracted core")
    parser.add_argument("--jobs", type=int, default=6, help="parallel runs of the corners part")
    parser.add_argument("--mismatch-jobs", type=int, default=2, help="parallel runs of the mismatch part")
    parser.add_argument("--part", choices=["both", *PARTS], default="both",
                        help="simulate only this part; the record is written from both parts' logs")
    parser.add_argument("--output", default="doc/extracted.rst")
    parser.add_argument("--collect", action="store_true",
                        help="write the record from the last runs in build/, simulating nothing")
    args = parser.parse_args(argv)
    jobs = {"corners": args.jobs, "mismatch": args.mismatch_jobs}

    if not args.collect:
        run(list(PARTS) if args.part == "both" else [args.part], jobs)

    lines = [
        ".. " + "-" * 75,
        ".. extracted.rst    the channel's rows on the extracted core",
        ".. " + "-" * 75,
        ".. Written by tools/extracted.py (make extracted); do not edit by hand.",
        "",
        "The channel on the extracted core",
        "=================================",
        "",
        "These runs were made by ``make extracted``, outside CI: the channel's benches with the drawn",
        "core's extraction (capacitance only) in place of its schematic; the shaper and the",
        "discriminator are schematics with their estimated wire loads. The row model_agreement has no",
        "bench yet and was not run. The row threshold_offset (the offset bench over 30 mismatch samples)",
        "was not run on the extracted core: one sample took 9.2 minutes there; CI runs it on the core's",
        "schematic.",
        "",
    ]
    clean = True
    for part in PARTS:
        text, ok = section(part, jobs[part])
        lines += text
        clean = clean and ok
    Path(args.output).write_text("\n".join(lines))
    print(f"wrote {args.output}: {'every part ended with every row met' if clean else 'a part missed or did not end'}")
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main())

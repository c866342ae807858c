# ----------------------------------------------------------------------------
# extracted.py    the channel's benches on the drawn core; writes doc/extracted.rst
# ----------------------------------------------------------------------------
# CI judges the channel's rows on the core's schematic (signoff/channel.toml
# as it stands) and the drawn core's own rows in signoff/core.toml. This runs
# the channel's benches once at the four corners with the extracted core in
# place of its schematic, and records every row line, misses too.

import argparse
import datetime
import re
import subprocess
import sys
from pathlib import Path

from stamp import commit

CONFIG = "signoff/channel.toml"
DRAWN = ["-D", "core_layout=build/layout/core.gds", "-D", "core_schematic=build/cells/bare/core.spice"]
BENCHES = ["pulse", "noise", "linearity", "rate", "function", "stability", "startup"]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
OUT = Path("build/extracted")
ROW = re.compile(r"^row (\S+), (met|missed)[^:]*: (.*)$")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the channel's benches on the extracted core")
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--samples", type=int, default=0,
                        help="mismatch samples for the rows that have them; 0 leaves those rows out")
    parser.add_argument("--output", default="doc/extracted.rst")
    parser.add_argument("--collect", action="store_true",
                        help="write the record from the last run in build/extracted, simulating nothing")
    args = parser.parse_args(argv)

    log = OUT.parent / "extracted.log"
    stamp = OUT.parent / "extracted.commit"
    command = ["signoff", "sim", CONFIG, *BENCHES, *DRAWN, "--samples", str(args.samples),
               "-j", str(args.jobs), "--out", str(OUT)]
    if args.collect:
        if not log.is_file() or not stamp.is_file():
            print(f"extracted: --collect needs {log} and {stamp} from a run", file=sys.stderr)
            return 2
        stdout, code = log.read_text(), 0
    else:
        stamp.write_text(f"{commit()} {datetime.date.today().isoformat()}\n")
        print(" ".join(command), flush=True)
        result = subprocess.run(command, capture_output=True, text=True)
        log.write_text(result.stdout + result.stderr)
        stdout, code = result.stdout, result.returncode
    ran_on, ran_at = (stamp.read_text().split() + ["unknown", "unknown"])[:2]

    rows = [ROW.match(line) for line in stdout.splitlines() if line.startswith("row ")]
    unread = [line for line in stdout.splitlines() if line.startswith("row ") and not ROW.match(line)]
    netlist = next((line for line in stdout.splitlines() if line.startswith("Not a sign-off")), "")
    finished = bool(netlist)

    lines = [
        ".. " + "-" * 75,
        ".. extracted.rst    the channel's rows on the extracted core",
        ".. " + "-" * 75,
        ".. Written by tools/extracted.py (make extracted); do not edit by hand.",
        "",
        "The channel on the extracted core",
        "=================================",
        "",
        f"This run was made on {ran_at} by ``make extracted``, outside CI, on the sources of commit",
        f"{ran_on}: every bench of the channel at the four corners, with the drawn core's extraction",
        "(capacitance only) in place of its schematic; the shaper and the discriminator are schematics",
        f"with their estimated wire loads. signoff reported: {netlist or 'nothing; the run did not end'}",
        "",
        f"``{' '.join(command)}`` {'exited with ' + str(code) if finished else 'did not end'}.",
        "",
    ]
    if args.samples == 0:
        lines += ["With no mismatch samples, the rows threshold_offset and undershoot_mismatch were not run",
                  "on the extracted core; CI runs them on the core's schematic.", ""]
    lines += ["The row model_agreement has no bench yet and was not run.", ""]
    lines += [".. list-table::", "   :header-rows: 1", "",
              "   * - row", "     - verdict", "     - worst value as signoff printed it"]
    for match in rows:
        if match:
            lines += [f"   * - {match.group(1)}", f"     - {match.group(2)}", f"     - {match.group(3)}"]
    lines.append("")
    missed = [match.group(1) for match in rows if match and match.group(2) == "missed"]
    if unread:
        lines += ["Row lines that this record could not read:", "", *[f"- ``{line}``" for line in unread], ""]
    lines += [f"Rows missed: {', '.join(missed)}." if missed else
              ("Every row that this run judged was met." if rows else "This run judged no row."), ""]
    Path(args.output).write_text("\n".join(lines))
    print(f"wrote {args.output}: {len(rows)} rows, {len(missed)} missed")
    return 1 if missed or unread or code or not finished else 0


if __name__ == "__main__":
    sys.exit(main())

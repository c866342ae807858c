# ----------------------------------------------------------------------------
# mismatch.py    runs 200 offset samples and writes doc/mismatch.rst
# ----------------------------------------------------------------------------

import argparse
import datetime
import re
import statistics
import subprocess
import sys
from pathlib import Path

from stamp import commit

FIGURE = re.compile(r"^\s*threshold_fc\s*=\s*([-+0-9.eE]+)\s*$")
LIMIT_FC = 0.35
TARGET_FC = 0.28
SCHEMATIC_SIGMA_FC = 0.2021    # this record on the core's schematic, sources of commit 21e5831
CORE_ALONE_SIGMA_FC = 0.2232   # this record with the core alone drawn, sources of commit 479bfba


def threshold(folder):
    path = folder / "post.log"
    if not path.is_file():
        return None
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            return float(match.group(1))
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description="offset over many fixed-seed samples at tt")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--output", default="doc/mismatch.rst")
    parser.add_argument("--collect", action="store_true",
                        help="write the record from the last run in build/mismatch, simulating nothing")
    args = parser.parse_args(argv)

    out = Path("build/mismatch")
    log = out.parent / "mismatch.log"
    stamp = out.parent / "mismatch.commit"
    if args.collect:
        # the record of an earlier run: its log and the commit it ran on
        if not log.is_file() or not stamp.is_file():
            print(f"mismatch: --collect needs {log} and {stamp} from a run", file=sys.stderr)
            return 2
        stdout, returncode = log.read_text(), 0
    else:
        stamp.write_text(commit() + "\n")
        command = ["signoff", "sim", "signoff/channel.toml", "offset", "--corner", "tt",
                   "--samples", str(args.samples), "-j", str(args.jobs), "--out", str(out)]
        print(" ".join(command), flush=True)
        result = subprocess.run(command, capture_output=True, text=True)
        log.write_text(result.stdout + result.stderr)
        stdout, returncode = result.stdout, result.returncode
    ran_on = stamp.read_text().strip()
    rows = [line for line in stdout.splitlines() if line.startswith("row ")]
    netlist = next((line for line in stdout.splitlines() if line.startswith("Not a sign-off")), "")

    folders = sorted((out / "spec" / "offset").glob("tt_sample_*"), key=lambda path: int(path.name.split("_")[-1]))
    values = {folder.name: threshold(folder) for folder in folders}
    good = [value for value in values.values() if value is not None]
    lost = [name for name, value in values.items() if value is None] + \
        [f"tt_sample_{index}" for index in range(len(folders) + 1, args.samples + 1)]
    sigma = statistics.pstdev(good) if len(good) > 1 else float("nan")
    mean = statistics.fmean(good) if good else float("nan")

    lines = [
        ".. " + "-" * 75,
        ".. mismatch.rst    threshold offset over 200 mismatch samples",
        ".. " + "-" * 75,
        ".. Written by tools/mismatch.py (make mismatch); do not edit by hand.",
        "",
        "Threshold offset over many samples",
        "==================================",
        "",
        f"This run was made on {datetime.date.today().isoformat()} by ``make mismatch``: the offset bench at tt",
        f"over {args.samples} fixed-seed mismatch samples, outside CI, on the sources of commit {ran_on}.",
        f"signoff reported: {netlist}",
        "",
        "Each drawn block (core, shaper, discriminator) is simulated from its lean extraction in build/lean/",
        "unless signoff's line above names it among the schematics. Samples of two netlists are not paired,",
        "because the kit draws per instance in netlist order; the same record gave a sigma of",
        f"{CORE_ALONE_SIGMA_FC} fC with the core alone drawn (commit 479bfba) and {SCHEMATIC_SIGMA_FC} fC on",
        "the core's schematic.",
        "",
        "The table gives the threshold referred to input charge, in fC.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - samples with a figure",
        "     - mean",
        "     - sigma",
        "     - least",
        "     - largest",
        f"   * - {len(good)} of {args.samples}",
        f"     - {mean:.4f}",
        f"     - {sigma:.4f}",
        f"     - {min(good) if good else float('nan'):.4f}",
        f"     - {max(good) if good else float('nan'):.4f}",
        "",
        f"The specification's limit on the sigma is {LIMIT_FC} fC and the design's target {TARGET_FC} fC;",
        f"this sigma {'meets' if sigma <= TARGET_FC else 'misses'} the target and "
        f"{'meets' if sigma <= LIMIT_FC else 'misses'} the limit.",
        "",
        "signoff's row lines for this run:",
        "",
        *[f"- ``{row}``" for row in rows],
        "",
    ]
    if lost:
        lines += ["Samples that gave no figure (failed runs): " + ", ".join(lost) + ".", ""]
    else:
        lines += ["Every sample gave a figure.", ""]
    Path(args.output).write_text("\n".join(lines))
    print(f"wrote {args.output}: sigma {sigma:.4f} fC over {len(good)} samples")
    return 1 if lost or returncode else 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# characteristics.py    datasheet table from signoff's values
# ----------------------------------------------------------------------------
# Writes doc/characteristics.rst, which the datasheet includes, from the
# spec/values.csv that `signoff run` leaves for each configuration. Each row
# gives its least, typical (tt) and greatest value over the corners, the
# limit, the netlist and the run.
# The ripple bench has no row, so `signoff run` does not run it; its figures
# come from `signoff sim signoff/channel.toml ripple --out build/ripple`.
#   python3 tools/characteristics.py RUN_NAME build/ripple build/signoff/channel build/signoff/core

import csv
import re
import sys
import tomllib
from pathlib import Path

# Where each configuration's benches take the core from; signoff's own
# netlist column names every simulated netlist "schematic" in kind models.
NETLIST = {
    "channel": "lean extractions of the drawn core, shaper and discriminator; straps estimated",
    "core": "lean extraction of the drawn core; shaper and discriminator schematics",
    "shaper": "lean extraction of the drawn shaper",
    "discriminator": "lean extraction of the drawn discriminator",
    "macro": "lean extraction of the whole macro",
}
MODEL_ROWS = {"model_agreement", "model_enc", "model_peaking_time"}


def limits(configs):
    """Limit text, unit and stretch flag of every row named in the configurations and their includes."""
    rows = {}
    for config in configs:
        data = tomllib.loads(Path(config).read_text())
        for include in [data.get("include")] if isinstance(data.get("include"), str) else data.get("include", []):
            for spec in tomllib.loads(Path(include).read_text()).get("spec", []):
                rows[spec["name"]] = spec
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec
    return rows


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = ", ".join(parts)
    if spec.get("samples"):
        text += f" ({spec.get('statistic', 'every sample')}, {spec['samples']} samples)"
    return text + (" (stretch)" if spec.get("stretch") else "")


def read(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"characteristics: {path} is missing")
    values = {}
    with open(path, newline="") as stream:
        for row in csv.DictReader(stream):
            try:
                value = float(row["value"])
            except (KeyError, ValueError):
                raise SystemExit(f"characteristics: unreadable value in {path}: {row}")
            values.setdefault(row["row"], []).append((row["where"], value, row["unit"]))
    if not values:
        raise SystemExit(f"characteristics: {path} holds no value")
    return values


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: characteristics.py RUN_NAME RIPPLE_FOLDER RUN_FOLDER [RUN_FOLDER ...]")
    run, ripple, folders = argv[0], Path(argv[1]), argv[2:]
    specs = limits([f"signoff/{Path(folder).name}.toml" for folder in folders])
    lines = [
        ".. " + "-" * 75,
        ".. characteristics.rst    electrical characteristics over the corners",
        ".. " + "-" * 75,
        f".. Written by tools/characteristics.py from {run}; do not edit by hand.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 24 22 10 10 10 8 16",
        "",
        "   * - Row", "     - Limit", "     - Least", "     - Typical (tt)", "     - Greatest", "     - Unit",
        "     - Netlist",
    ]
    for folder in folders:
        config = Path(folder).name
        for name, entries in read(folder).items():
            spec = specs.get(name)
            if spec is None:
                raise SystemExit(f"characteristics: row {name} of {folder} is in no configuration")
            numbers = [value for _, value, _ in entries]
            typical = [value for where, value, _ in entries if re.match(r"tt\b", where)]
            if len(typical) > 1:
                # mismatch samples at tt: their mean
                typical = [sum(typical) / len(typical)]
            netlist = "model, parameters from block runs on the " + NETLIST[config] if name in MODEL_ROWS \
                else NETLIST[config]
            lines += [
                f"   * - {name} ({config})", f"     - {limit_text(spec)}", f"     - {min(numbers):.4g}",
                f"     - {typical[0]:.4g}" if typical else "     - not run at tt",
                f"     - {max(numbers):.4g}", f"     - {entries[0][2]}", f"     - {netlist}",
            ]
    Path("doc/characteristics.rst").write_text("\n".join(lines) + "\n")
    channel = Path(folders[0]) / "spec"
    notes(run, ripple / "spec" / "ripple", "ripple.rst", "run.log",
          [("vdd_fc_per_mv", "fC per mV on vdd"), ("vss_fc_per_mv", "fC per mV on vss"),
           ("vdd_ripple_mv", "aout mV per mV on vdd"), ("vss_ripple_mv", "aout mV per mV on vss")])
    notes(run, channel / "startup", "powerup.rst", "post.log",
          [("dout_valid_us", "dout valid from (us)"), ("settle_us", "settled from (us)"),
           ("release_us", "restore released at (us)")])
    print("wrote doc/characteristics.rst, doc/ripple.rst, doc/powerup.rst")


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def notes(run, folder, name, log, figures):
    """A small table of one bench's printed figures at each corner, for the application notes."""
    corners = ["tt", "ss_hot", "ss_cold", "ff_cold"]
    rows = []
    for corner in corners:
        path = folder / corner / log
        if not path.is_file():
            raise SystemExit(f"characteristics: {path} is missing")
        found = {}
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
        missing = [figure for figure, _ in figures if figure not in found]
        if missing:
            raise SystemExit(f"characteristics: {path} lacks {', '.join(missing)}")
        rows.append([corner] + [f"{found[figure]:.4g}" for figure, _ in figures])
    lines = [".. " + "-" * 75, f".. {name}    {folder.name} bench figures at the four corners", ".. " + "-" * 75,
             f".. Written by tools/characteristics.py from {run}; do not edit by hand.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Corner"]
    lines += [f"     - {label}" for _, label in figures]
    for row in rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    Path("doc", name).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])

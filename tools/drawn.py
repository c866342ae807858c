# ----------------------------------------------------------------------------
# drawn.py    channel rows before and after the shaper and discriminator were drawn
# ----------------------------------------------------------------------------
# Writes doc/extracted_drawn.rst, which doc/extracted.rst includes, from two
# spec/values.csv files that signoff leaves: one with the shaper and the
# discriminator as schematics with estimated wire loads, one with every
# block from its lean extraction. Rows sampled over mismatch are given with
# their statistic at tt.
#   python3 tools/drawn.py --before DIR --before-run TEXT --after DIR --after-run TEXT

import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pukeko.records import list_table  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]

# Rows of the offset record that are not in either values file
MISMATCH_BEFORE_FC = 0.2232    # doc/mismatch.rst, 200 samples, drawn core alone, commit 479bfba


class RecordError(Exception):
    pass


def values(folder):
    """Row -> (setting, corner) -> (value, unit) from a run's spec/values.csv.

    A row sampled over mismatch keeps its largest sample, since every sample must hold.
    """
    path = Path(folder) / "values.csv"
    if not path.is_file():
        path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise RecordError(f"no values.csv in {folder}")
    rows = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise RecordError(f"{path}: not a values file")
        for line in reader:
            words = line["where"].split()
            if not words:
                raise RecordError(f"{path}: a row without a corner: {line}")
            try:
                value = float(line["value"])
            except ValueError as error:
                raise RecordError(f"{path}: {line['row']} at {line['where']}: {line['value']!r}") from error
            corner, setting = words[0].rstrip(","), " ".join(words[1:])
            if len(words) == 3 and words[1] == "sample":
                setting = "largest of the samples"
                value = max(value, rows.get(line["row"], {}).get((setting, corner), (value, ""))[0])
            rows.setdefault(line["row"], {})[(setting, corner)] = (value, line["unit"])
    if not rows:
        raise RecordError(f"{path}: no rows")
    return rows


def cell(before, after, key):
    old, new = before.get(key), after.get(key)
    return f"{old[0]:.4g}" if old else "not run", f"{new[0]:.4g}" if new else "not run"


def record(before, after, before_run, after_run, mismatch_after):
    rows = []
    for name in list(after) + [name for name in before if name not in after]:
        old, new = before.get(name, {}), after.get(name, {})
        unit = next(iter((new or old).values()))[1]
        for setting in dict.fromkeys(setting for setting, _ in list(new) + list(old)):
            label = f"{name} ({setting})" if setting else name
            cells = [" / ".join(cell(old, new, (setting, corner))) for corner in CORNERS]
            rows.append([label, unit] + ["" if text == "not run / not run" else text for text in cells])
    lines = [
        ".. ---------------------------------------------------------------------------",
        ".. extracted_drawn.rst    rows before and after the shaper and discriminator were drawn",
        ".. ---------------------------------------------------------------------------",
        ".. Written by tools/drawn.py; do not edit by hand.",
        "",
        "5 The shaper and the discriminator drawn",
        "----------------------------------------",
        "",
        "The table gives every row of the channel's configuration at the four corners, first with",
        "the shaper and the discriminator as schematics with estimated wire loads and the core from",
        "its lean extraction, then with all three blocks from their lean extractions and the straps",
        "between them as the loads that the macro's extraction gives. Each cell reads before /",
        "after; a row sampled over mismatch gives its figure at tt. function_threshold_min is judged",
        "on the whole macro's extraction after the change.",
        "",
        f"Before: {before_run}",
        "",
        f"After: {after_run}",
        "",
    ]
    lines += list_table(["row", "unit", "tt", "ss_hot", "ss_cold", "ff_cold"], rows)
    lines += [
        "The threshold offset over 200 fixed-seed samples at tt (``make mismatch``) was "
        f"{MISMATCH_BEFORE_FC:.3f} fC with the core alone drawn (doc/mismatch.rst of commit 479bfba)"
        + (f" and is {mismatch_after} with the three blocks drawn." if mismatch_after else
           "; it has not been run on the three drawn blocks."),
        "",
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="channel rows before and after the blocks were drawn")
    parser.add_argument("--before", required=True, help="a signoff run folder or its spec folder")
    parser.add_argument("--before-run", required=True, help="the run that made it, in words")
    parser.add_argument("--after", required=True, nargs="+", help="one or more run folders")
    parser.add_argument("--after-run", required=True)
    parser.add_argument("--mismatch", help="the 200-sample sigma on the drawn blocks, in words")
    parser.add_argument("--output", default="doc/extracted_drawn.rst")
    args = parser.parse_args(argv)
    try:
        after = {}
        for folder in args.after:
            after.update(values(folder))
        lines = record(values(args.before), after, args.before_run, args.after_run, args.mismatch)
    except RecordError as error:
        print(f"drawn: {error}", file=sys.stderr)
        return 2
    Path(args.output).write_text("\n".join(lines))
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# plots.py    README plots from a signoff run's bench data
# ----------------------------------------------------------------------------
# Writes doc/plots/*.png from the bench data of a sign-off run
# (build/signoff/channel) or, where that has none, of `signoff sim` runs of
# the bench (build/signoff/channel.sim.BENCH), and the offset histogram from
# the samples of `make mismatch`. The PNG files it writes are generated, and
# are committed with this script.

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pukeko import measure, post

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def runs(base, bench):
    whole = base / "spec" / bench
    spec = whole if whole.is_dir() else base.with_name(f"{base.name}.sim.{bench}") / "spec" / bench
    found = [(corner, spec / corner) for corner in CORNERS if (spec / corner).is_dir()]
    if not found:
        raise SystemExit(f"no runs of bench {bench} under {base}")
    return found


def pulse_plot(base, target, label):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, folder in runs(base, "pulse"):
        data = measure.read_table(folder / "pulse.dat")
        time, aout = data["time"], data["v(aout)"]
        chosen = (time > post.PULSE_AT - 0.2e-6) & (time < post.PULSE_AT + 1.5e-6)
        axes.plot((time[chosen] - post.PULSE_AT) * 1e9, aout[chosen] * 1e3, label=corner)
    axes.set_xlabel("time after the charge (ns)")
    axes.set_ylabel("aout (mV)")
    axes.set_title(f"20 fC at 20 pF, {label}")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(target)


def linearity_plot(base, target, label):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    charges = np.array(post.LINEARITY_CHARGES, float)
    for corner, folder in runs(base, "linearity"):
        data = measure.read_table(folder / "linearity.dat")
        heights = []
        for index in range(len(charges)):
            at = post.LINEARITY_AT + index * post.LINEARITY_SPACING
            heights.append(measure.peaking_time(data["time"], data["v(aout)"], at, at + 2e-6)[1])
        inside = charges <= post.LINEARITY_RANGE
        slope, offset = np.polyfit(charges[inside], np.array(heights)[inside], 1)
        error = (np.array(heights) - offset - slope * charges) / max(heights[:inside.sum()]) * 100
        axes.plot(charges, np.clip(error, -1.5, 1.5), marker="o", label=corner)
        for charge, value in zip(charges, error):
            if abs(value) > 1.5:
                axes.annotate(f"{value:.0f} %", (charge, np.clip(value, -1.5, 1.5)), textcoords="offset points",
                              xytext=(-40, -12), fontsize=8)
    axes.axvline(post.LINEARITY_RANGE, color="grey", lw=0.8)
    axes.set_ylim(-1.6, 1.6)
    axes.set_xlabel("charge (fC)")
    axes.set_ylabel("deviation from 1-60 fC line (%)")
    axes.set_title(f"Linearity, {label}")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(target)


def offset_plot(base, target, label):
    values = []
    folders = sorted((base / "spec" / "offset").glob("tt_sample_*"))
    if not folders:
        raise SystemExit(f"no offset samples under {base}")
    for folder in folders:
        found = [line.split("=")[1] for line in (folder / "post.log").read_text().splitlines()
                 if line.strip().startswith("threshold_fc")]
        if len(found) != 1:
            raise SystemExit(f"{folder / 'post.log'} holds no threshold_fc figure")
        values.append(float(found[0]))
    values = np.array(values)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.hist(values, bins=20, color="tab:blue", alpha=0.8)
    axes.set_xlabel("threshold offset referred to input (fC)")
    axes.set_ylabel("samples")
    axes.set_title(f"{len(values)} samples at tt, {label}: sigma {values.std():.3f} fC")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def main():
    # plots.py RUN_FOLDER NETLIST_WORDS [MISMATCH_FOLDER]: the pulse and linearity runs of a
    # sign-off run (build/signoff/channel), and the offset samples of `make mismatch` (build/mismatch)
    base = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/channel"
    label = sys.argv[2] if len(sys.argv) > 2 else "lean drawn core"
    out = ROOT / "doc/plots"
    out.mkdir(parents=True, exist_ok=True)
    pulse_plot(base, out / "pulse.png", label)
    linearity_plot(base, out / "linearity.png", label)
    if len(sys.argv) > 3:
        offset_plot(Path(sys.argv[3]), out / "offset.png", label)


if __name__ == "__main__":
    main()

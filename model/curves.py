# ----------------------------------------------------------------------------
# curves.py    ENC, linearity and time-over-threshold plots of the model
# ----------------------------------------------------------------------------

import argparse
import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

from . import parameters
from .channel import Channel
from .figures import peak_heights, time_over_threshold
from .network import ModelError
from .noise import channel_enc

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

CAPACITANCES = np.arange(0, 51, 5)                                   # pF
CHARGES = np.array([1, 2, 5, 10, 20, 30, 40, 50, 60, 70, 80], float)  # fC
TOT_CHARGES = np.array([3, 5, 10, 20, 50, 100, 200, 500, 1000], float)


def write(path, header, rows, source):
    with open(path, "w", newline="") as stream:
        stream.write(f"# {source}\n")
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)


def plot(path, x, y, xlabel, ylabel, title, log=False):
    figure, axis = pyplot.subplots(figsize=(4.0, 3.0), dpi=100)
    axis.plot(x, y, "o-", markersize=3)
    if log:
        axis.set_xscale("log")
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.curves", description="model curves from a parameter file")
    parser.add_argument("parameters", type=Path)
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    args = parser.parse_args(argv)
    try:
        model = parameters.load(args.parameters)
        channel = Channel(model)
        source = f"model at {model.corner}, parameters from block runs on {model.netlist}"
        title = f"model, {model.corner}"
        args.out.mkdir(parents=True, exist_ok=True)

        # ENC against detector capacitance
        enc = np.array([channel_enc(model, capacitance * 1e-12) for capacitance in CAPACITANCES])
        write(args.out / "model_enc.csv", ["detector_pf", "enc_e"], zip(CAPACITANCES, np.round(enc, 1)), source)
        plot(args.out / "model_enc.png", CAPACITANCES, enc, "detector capacitance (pF)", "ENC (e- rms)",
             f"{title}: ENC, a .noise-based estimate")

        # Linearity: residual from the 1 to 60 fC line
        heights = peak_heights(channel, CHARGES) * 1e3
        inside = CHARGES <= 60
        slope, offset = np.polyfit(CHARGES[inside], heights[inside], 1)
        residual = (heights - (offset + slope * CHARGES)) / np.max(heights[inside]) * 100
        write(args.out / "model_inl.csv", ["charge_fc", "peak_mv", "residual_pct"],
              zip(CHARGES, np.round(heights, 3), np.round(residual, 3)), source)
        plot(args.out / "model_inl.png", CHARGES, residual, "charge (fC)", "residual (% of 60 fC peak)",
             f"{title}: deviation from the 1 to 60 fC line")

        # Time over threshold
        tot = time_over_threshold(channel, TOT_CHARGES) * 1e9
        write(args.out / "model_tot.csv", ["charge_fc", "tot_ns"], zip(TOT_CHARGES, np.round(tot, 1)), source)
        plot(args.out / "model_tot.png", TOT_CHARGES, tot, "charge (fC)", "time over threshold (ns)",
             f"{title}: threshold {channel.threshold_fc():.2f} fC", log=True)
    except (ModelError, parameters.ParameterError) as error:
        print(f"error: model curves: {error}", file=sys.stderr)
        return 1
    print(f"model curves of {model.corner} written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

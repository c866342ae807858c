# ----------------------------------------------------------------------------
# curves.py    ENC, linearity and time-over-threshold plots of the model
# ----------------------------------------------------------------------------

import argparse
import json
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

from pukeko.measure import inl_percent
from pukeko.records import list_table

from . import parameters
from .channel import Channel
from .figures import peak_heights, time_over_threshold
from .network import ModelError
from .noise import channel_enc

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

CAPACITANCES = np.arange(0, 51, 5, dtype=float)                       # pF
CHARGES = np.array([1, 2, 5, 10, 20, 30, 40, 50, 60, 70, 80], float)   # fC, as the linearity bench
TOT_CHARGES = np.array([3, 5, 10, 20, 50, 100, 150, 200, 300, 500, 700, 1000], float)
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
LINEAR_RANGE = 60.0
TOT_AGREEMENT = 10.0                  # %, the model's time over threshold against the transistors'


class CurveError(Exception):
    pass


def load_corner(folder):
    """Parameters and the transistors' points of one model bench run."""
    folder = Path(folder)
    model = parameters.load(folder / "parameters.json")
    path = folder / "transistors.json"
    if not path.is_file():
        raise CurveError(f"{path}: no such file")
    try:
        points = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CurveError(f"{path}: not a JSON file ({error})") from None
    for key in ("enc", "peaks", "tot"):
        if not isinstance(points.get(key), list) or not points[key]:
            raise CurveError(f"{path}: no {key} points")
    return model, points


def residual_percent(charges, heights, line_charges=None, line_heights=None):
    """Deviation from the line with offset through the peaks up to 60 fC, in percent of the largest of them.

    The line goes through line_charges and line_heights where given, so that two sets of peaks are
    measured from lines fitted at the same charges.
    """
    if line_charges is None:
        line_charges, line_heights = charges, heights
    inside = line_charges <= LINEAR_RANGE
    slope, offset = np.polyfit(line_charges[inside], line_heights[inside], 1)
    return (heights - (offset + slope * charges)) / np.max(line_heights[inside]) * 100


def curves(model, points):
    channel = Channel(model)
    enc = np.array([channel_enc(model, capacitance * 1e-12) for capacitance in CAPACITANCES])
    heights = peak_heights(channel, CHARGES)
    tot = time_over_threshold(channel, TOT_CHARGES)
    measured = np.array([[point["charge_fc"], point["peak_mv"] * 1e-3] for point in points["peaks"]])
    model_at_measured = peak_heights(channel, measured[:, 0])
    return {
        "enc": enc, "heights": heights, "tot": tot,
        "residual": residual_percent(CHARGES, heights, measured[:, 0], model_at_measured),
        "inl": inl_percent(CHARGES[CHARGES <= LINEAR_RANGE], heights[CHARGES <= LINEAR_RANGE])[0],
        "inl80": inl_percent(CHARGES, heights)[0],
        "measured_charges": measured[:, 0], "measured_heights": measured[:, 1],
        "measured_inl80": inl_percent(measured[:, 0], measured[:, 1])[0],
        "model_inl80": inl_percent(measured[:, 0], model_at_measured)[0],
    }


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def figure():
    return pyplot.subplots(figsize=(4.6, 3.2), dpi=90)


def finish(axis, fig, path, xlabel, ylabel, title):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    pyplot.close(fig)


def plot_all(results, folder):
    colours = dict(zip(CORNERS, ["C0", "C3", "C2", "C1"]))

    fig, axis = figure()
    for corner, (model, points, result) in results.items():
        axis.plot(CAPACITANCES, result["enc"], "-", color=colours[corner], label=f"model {corner}")
        axis.plot([point["detector_pf"] for point in points["enc"]], [point["noise_enc_e"] for point in points["enc"]],
                  "o", color=colours[corner], markersize=4)
    finish(axis, fig, folder / "model_enc.png", "detector capacitance (pF)", "ENC (e- rms)",
           "ENC, .noise estimates: lines model, dots transistors")

    fig, axis = figure()
    for corner, (model, points, result) in results.items():
        axis.plot(CHARGES, result["residual"], "-", color=colours[corner], label=f"model {corner}")
        axis.plot(result["measured_charges"],
                  residual_percent(result["measured_charges"], result["measured_heights"]), "o",
                  color=colours[corner], markersize=4)
    finish(axis, fig, folder / "model_inl.png", "charge (fC)", "deviation (% of the 60 fC peak)",
           "deviation from the line through 5 to 60 fC:\nlines model, dots transistors")

    fig, axis = figure()
    for corner, (model, points, result) in results.items():
        axis.plot(TOT_CHARGES, result["tot"] * 1e9, "-", color=colours[corner], label=f"model {corner}")
        axis.plot([point["charge_fc"] for point in points["tot"]], [point["tot_ns"] for point in points["tot"]], "o",
                  color=colours[corner], markersize=4)
    axis.set_xscale("log")
    finish(axis, fig, folder / "model_tot.png", "charge (fC)", "time over threshold (ns)",
           "time over threshold: lines model, dots transistors")


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def tot_errors(results):
    """{charge in fC: {corner: model's time over threshold against the transistors' in percent}}."""
    errors = {}
    for corner, (_, points, result) in results.items():
        for point in points["tot"]:
            charge = point["charge_fc"]
            if charge not in TOT_CHARGES:
                raise CurveError(f"no model time over threshold at the transistors' {charge:g} fC")
            modelled = result["tot"][list(TOT_CHARGES).index(charge)] * 1e9
            errors.setdefault(charge, {})[corner] = (modelled - point["tot_ns"]) / point["tot_ns"] * 100
    return dict(sorted(errors.items()))


def relative(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def commit():
    """The commit the curves start from, marked -dirty when the work tree differs from it."""
    result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def record(results, path, ran_on):
    corners = list(results)
    first = results[corners[0]]
    lines = [
        ".. ---------------------------------------------------------------------------",
        ".. model_curves.rst    ENC, linearity and time over threshold of the model",
        ".. ---------------------------------------------------------------------------",
        ".. Written by model/curves.py (make model-curves); do not edit by hand.",
        "",
        "Model curves",
        "============",
        "",
        f"These curves come from the model bench's parameter files at {', '.join(corners)}, which",
        f"``make model-curves`` ran on the model sources of commit {ran_on}. Each parameter file was",
        f"fitted to block runs on the netlist \"{first[0].netlist}\"; the runs are in "
        + ", ".join(f"``{relative(points['run'])}``" for _, points, _ in results.values()) + ".",
        "The model's ENC is an estimate from .noise densities, as is the transistors' ENC beside it. The",
        "transistors' ENC at 5 and 40 pF divides their .noise output by the 20 fC gain of the transient run,",
        "scaled by the model's gain at that capacitance.",
        "",
        ".. image:: plots/model_enc.png",
        "",
        "The table gives the ENC in electrons rms.",
        "",
    ]
    rows = []
    for capacitance_index, capacitance in enumerate(CAPACITANCES):
        rows.append([f"{capacitance:g}"] + [f"{results[corner][2]['enc'][capacitance_index]:.0f}" for corner in corners])
    lines += list_table(["pF"] + [f"model {corner}" for corner in corners], rows)
    rows = []
    for index, point in enumerate(first[1]["enc"]):
        rows.append([f"{point['detector_pf']:g}"]
                    + [f"{results[corner][1]['enc'][index]['noise_enc_e']:.0f}" for corner in corners])
    lines += ["The transistors' .noise points of the same runs are these.", ""]
    lines += list_table(["pF"] + [f".noise {corner}" for corner in corners], rows)

    lines += [
        ".. image:: plots/model_inl.png",
        "",
        "In the plot, each set of peaks is measured from its own line through its peaks at 5, 20, 40 and",
        "60 fC. The transistors' points are the five charges of the model bench (5, 20, 40, 60 and 80 fC),",
        "not the linearity bench's eleven. The table gives the model's INL at the linearity bench's eleven",
        "charges, in percent of the largest peak of each range, and the INL of both over the five charges.",
        "",
    ]
    rows = [[corner, f"{result['inl']:.2f}", f"{result['inl80']:.2f}", f"{result['model_inl80']:.2f}",
             f"{result['measured_inl80']:.2f}"] for corner, (_, _, result) in results.items()]
    lines += list_table(["corner", "model 1 to 60 fC", "model 1 to 80 fC", "model, five charges",
                         "transistors, five charges"], rows)
    rows = []
    for index, charge in enumerate(CHARGES):
        rows.append([f"{charge:g}"] + [f"{results[corner][2]['heights'][index] * 1e3:.1f}" for corner in corners])
    lines += ["The model's peaks in mV are these.", ""]
    lines += list_table(["fC"] + corners, rows)

    errors = tot_errors(results)
    spread = ", ".join(f"{min(values.values()):+.1f} to {max(values.values()):+.1f} % at {charge:g} fC"
                       for charge, values in errors.items())
    worst = max(abs(value) for values in errors.values() for value in values.values())
    outside = [f"{charge:g} fC" for charge, values in errors.items()
               if max(abs(value) for value in values.values()) > TOT_AGREEMENT]
    lines += [
        ".. image:: plots/model_tot.png",
        "",
        "Time over threshold at vth = vref + 30 mV and ihyst 1 uA, the function bench's setting, follows. A",
        "charge that lifts csa_out past the restore path's trip is cleared within a few hundred nanoseconds,",
        "so the transistors' time over threshold at 200 fC is shorter than at 100 fC; the model does the",
        "same. The transistors' times come from dout in the model bench's runs: 5, 20 and 50 fC from its",
        "pulse deck, 100 fC to 1 pC from its large-charge deck. Against the transistors, the model's times",
        f"over the corners are {spread}. The worst is {worst:.1f} %; "
        + (f"the model is within {TOT_AGREEMENT:g} % at every charge and corner."
           if not outside else f"the model misses {TOT_AGREEMENT:g} % at {', '.join(outside)}."),
        "",
    ]
    rows = [[f"{charge:g}"] + [f"{values[corner]:+.1f}" if corner in values else "not run" for corner in corners]
            for charge, values in errors.items()]
    lines += ["The model's time against the transistors', in percent, is this.", ""]
    lines += list_table(["fC"] + [f"model - transistors {corner}" for corner in corners], rows)
    rows = []
    for index, charge in enumerate(TOT_CHARGES):
        rows.append([f"{charge:g}"] + [f"{results[corner][2]['tot'][index] * 1e9:.0f}" for corner in corners])
    lines += list_table(["fC"] + [f"model {corner}" for corner in corners], rows)
    rows = []
    measured = {corner: {point["charge_fc"]: point["tot_ns"] for point in results[corner][1]["tot"]}
                for corner in corners}
    for charge in sorted({charge for values in measured.values() for charge in values}):
        rows.append([f"{charge:g}"] + [f"{measured[corner][charge]:.0f}" if charge in measured[corner]
                                       else "no dout pulse" for corner in corners])
    lines += ["The transistors' times in ns, from the same runs, are these.", ""]
    lines += list_table(["fC"] + [f"transistors {corner}" for corner in corners], rows)
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.curves",
                                     description="model curves from the model bench's run folders")
    parser.add_argument("folders", type=Path, nargs="+", help="run folders holding parameters.json")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    parser.add_argument("--record", type=Path, default=Path("doc/model_curves.rst"))
    args = parser.parse_args(argv)
    ran_on = commit()
    try:
        results = {}
        for folder in args.folders:
            model, points = load_corner(folder)
            results[model.corner] = (model, points, curves(model, points))
        unknown = [corner for corner in results if corner not in CORNERS]
        if unknown:
            raise CurveError(f"unknown corners {', '.join(unknown)}")
        results = {corner: results[corner] for corner in CORNERS if corner in results}
        args.out.mkdir(parents=True, exist_ok=True)
        plot_all(results, args.out)
        record(results, args.record, ran_on)
    except (ModelError, CurveError, parameters.ParameterError) as error:
        print(f"error: model curves: {error}", file=sys.stderr)
        return 1
    print(f"model curves of {', '.join(results)} written to {args.out} and {args.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

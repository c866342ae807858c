# ----------------------------------------------------------------------------
# bench.py    block runs, parameter fit and the model's figures
# ----------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from pukeko import measure
from pukeko.measure import MeasurementError

from . import fit, parameters
from .channel import FEMTO, Channel
from .network import ModelError
from .noise import channel_enc
from .figures import inl_percent, peak_heights

ROOT = Path(__file__).resolve().parent.parent
DECKS = ["small", "pulse", "large", "trip"]
THRESHOLD = 0.030                     # V, vth less vref in the decks
CZ_OVER_CF = 10.0                     # ten Cf units make Cz in the layout
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such vector|Unable to open|^Undefined parameter", re.M)


class BenchError(Exception):
    pass


def say(name, value):
    print(f"{name} = {value:.6g}")


def note(text):
    print(f"# {text}")


def environment():
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set; the bench runs under signoff")
        values[name] = value
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise BenchError(f"{name}: no such file {values[name]}")
    return values


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# The channel and its board come from the project's own files, without their
# includes: signoff's netlist already holds every cell.

def without_includes(path):
    return "".join(line for line in path.read_text().splitlines(keepends=True)
                   if not line.lower().startswith(".include"))


def write_decks(folder, header, netlist):
    (folder / "library.spice").write_text(f"* library.spice    models and cells of this corner\n"
                                          f".include {header}\n.include {netlist}\n")
    board = ("* board.spice    channel on its board\n.include library.spice\n"
             + without_includes(ROOT / "cells" / "channel.spice")
             + without_includes(ROOT / "benches" / "board.spice"))
    (folder / "board.spice").write_text(board)
    for deck in DECKS:
        shutil.copy(ROOT / "model" / "decks" / f"{deck}.sp", folder / f"{deck}.sp")


def simulate(folder, deck):
    """Runs one deck in the folder; its log must hold no error."""
    log = folder / f"{deck}.log"
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    found = ERROR.search(text)
    if status != 0 or found:
        reason = found.group(0).strip() if found else f"exit status {status}"
        raise BenchError(f"{deck}.sp failed ({reason}); see {log}")


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def small_signal(corner, netlist, amplifier, noise, network, transient):
    """Parameters of the linear channel before the large-signal and discriminator fits: restore path off."""
    return parameters.Parameters(
        corner=corner, netlist=netlist, detector_capacitance=fit.NOMINAL_DETECTOR, cz_over_cf=CZ_OVER_CF,
        **amplifier, **noise, **network, csa_quadratic=transient["csa_quadratic"],
        aout_quadratic=transient["aout_quadratic"], csa_ceiling=10.0, restore_trip=10.0, restore_delay=0.0,
        restore_release=9.0, restore_current=0.0, restore_share=0.0, aout_ceiling=10.0, aout_offset=0.0,
        threshold=THRESHOLD, discriminator_offset=0.0, hysteresis=0.0, rise_delay=0.0, fall_delay=0.0,
        rise_overdrive=0.0, fall_overdrive=0.0, shaper_noise=0.0)


def fit_parameters(folder, corner, netlist, notes):
    amplifier = fit.amplifier(folder, notes)
    noise = fit.input_noise(folder, notes)
    amplifier = fit.finish_amplifier(amplifier, noise["input_capacitance"], notes)
    network = fit.pole_zero_and_shaper(folder, amplifier["decay_time"], amplifier["conveyor_time"], CZ_OVER_CF, notes)
    transient = fit.pulse(folder, notes)
    network.update(fit.late_share(folder, lambda share, time: Channel(small_signal(
        corner, netlist, amplifier, noise, {**network, "settle_share": share, "settle_time": time}, transient)),
        [network["settle_share"], network["settle_time"]], notes))
    effective = amplifier["feedback_capacitance"] * (1 + (fit.NOMINAL_DETECTOR + noise["input_capacitance"])
                                                    / (amplifier["feedback_capacitance"] * amplifier["open_loop_gain"]))
    network_gain = (network["pz_gain"] * network["pz_time"] * network["conveyor_ratio"]
                    / (CZ_OVER_CF * amplifier["decay_time"]) * network["shaper_gain"] * (1 + network["settle_share"]))
    large = fit.large(folder, effective, amplifier["decay_time"], network_gain, transient["aout_quadratic"], notes)
    values = {
        "corner": corner, "netlist": netlist, "detector_capacitance": fit.NOMINAL_DETECTOR, "cz_over_cf": CZ_OVER_CF,
        **amplifier, **noise, **network, **fit.discriminator(folder, THRESHOLD, notes),
        **{name: value for name, value in large.items() if name not in ("tot", "falls")},
        "csa_quadratic": transient["csa_quadratic"], "aout_quadratic": transient["aout_quadratic"],
        "aout_offset": transient["aout_offset"], "shaper_noise": 0.0,
    }
    values["restore_delay"] = 0.0
    small = fit.small_tot(folder, notes)
    large["tot"] = {**small, **large["tot"]}
    say("tot_small_missing", len(fit.TOT_SMALL) - len(small))
    values.update(fit.restore_timing(
        lambda current, delay: Channel(parameters.Parameters(**{**values, "restore_current": current,
                                                                 "restore_delay": delay})),
        large, notes))
    shaper = Channel(parameters.Parameters(**values)).shaper()
    values.update(fit.shaper_noise(folder, shaper, notes))
    return parameters.Parameters(**values), transient, large


def run():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    write_decks(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    for deck in DECKS:
        simulate(folder, deck)

    notes = []
    netlist = netlist_name(Path(env["SIGNOFF_NETLIST"]))
    model, transient, large = fit_parameters(folder, env["SIGNOFF_CORNER"], netlist, notes)
    parameters.save(model, folder / "parameters.json")
    for text in notes:
        note(text)

    # Transistors against the model at 20 fC
    channel = Channel(model)
    peaking, per_coulomb = channel.peak()
    model_peak = channel.peak_height(fit.PULSE_CHARGE)
    say("transistor_peak_mv", transient["peak"] * 1e3)
    say("model_peak_mv", model_peak * 1e3)
    say("peak_error_pct", abs(model_peak - transient["peak"]) / transient["peak"] * 100)
    say("transistor_peaking_ns", transient["peaking"] * 1e9)
    say("peaking_ns", peaking * 1e9)
    say("gain_mv_per_fc", per_coulomb * FEMTO * 1e3)

    # Noise: the model's ENC against the .noise estimate of the same corner
    enc, shares = channel_enc(model, parts=True)
    noise_enc = fit.noise_enc(folder, transient["peak"] / (fit.PULSE_CHARGE / FEMTO))
    say("enc_e", enc)
    say("noise_enc_e", noise_enc)
    say("enc_error_pct", abs(enc - noise_enc) / noise_enc * 100)
    for name, value in shares.items():
        note(f"model ENC share {name:15s} {value:7.1f} e-")

    # .noise at 5 and 40 pF, over the 20 fC gain scaled as the model's gain
    enc_points = {}
    for name, detector in fit.DETECTORS.items():
        scale = Channel(model, detector).gain_mv_per_fc() / channel.gain_mv_per_fc()
        enc_points[detector] = (fit.noise_enc(folder, transient["peak"] / (fit.PULSE_CHARGE / FEMTO) * scale, name),
                                channel_enc(model, detector))
        note(f"ENC at {name}F: .noise {enc_points[detector][0]:6.1f} e-, model {enc_points[detector][1]:6.1f} e-")

    # Linearity at the pulse deck's charges, on both
    charges, heights = transient["charges"], transient["heights"]
    inside = charges <= 60
    model_heights = peak_heights(channel, charges)
    note("linearity at " + ", ".join(f"{charge:g}" for charge in charges) + " fC only, not the linearity bench's "
         "eleven charges; peaks in mV, transistors and model: "
         + ", ".join(f"{a * 1e3:.2f}/{b * 1e3:.2f}" for a, b in zip(heights, model_heights)))
    say("transistor_inl_pct", measure.inl_percent(charges[inside], heights[inside])[0])
    say("inl_pct", measure.inl_percent(charges[inside], model_heights[inside])[0])
    say("transistor_inl80_pct", measure.inl_percent(charges, heights)[0])
    say("inl80_pct", measure.inl_percent(charges, model_heights)[0])
    full, full80 = inl_percent(channel)
    note(f"model INL at the linearity bench's eleven charges: {full:.3f} % to 60 fC, {full80:.3f} % to 80 fC")

    # Threshold and time over threshold
    say("threshold_fc", channel.threshold_fc())
    errors = []
    for charge, value in large["tot"].items():
        model_tot = channel.time_over_threshold(charge * FEMTO)
        errors.append((model_tot - value) / value * 100)
        note(f"time over threshold at {charge:4d} fC: transistors {value * 1e9:6.0f} ns, model {model_tot * 1e9:6.0f} ns, "
             f"{errors[-1]:+.1f} %")
    say("tot_error_max_pct", max(abs(error) for error in errors))
    model_tot = channel.time_over_threshold(fit.OVERLOAD_CHARGE)
    transistor_tot = large["tot"][round(fit.OVERLOAD_CHARGE / FEMTO)]
    say("tot_1pc_ns", model_tot * 1e9)
    say("transistor_tot_1pc_ns", transistor_tot * 1e9)
    say("tot_1pc_error_pct", abs(model_tot - transistor_tot) / transistor_tot * 100)

    # The transistors' figures beside the parameters, for the model's curves
    points = {
        "corner": model.corner, "netlist": netlist, "run": str(folder),
        "enc": [{"detector_pf": detector * 1e12, "noise_enc_e": value[0], "model_enc_e": value[1]}
                for detector, value in enc_points.items()],
        "peaks": [{"charge_fc": float(charge), "peak_mv": height * 1e3} for charge, height in zip(charges, heights)],
        "tot": [{"charge_fc": float(charge), "tot_ns": value * 1e9} for charge, value in large["tot"].items()],
    }
    (folder / "transistors.json").write_text(json.dumps(points, indent=2) + "\n")
    return 0


def netlist_name(path):
    """The core's netlist as signoff's cells file names it on its second line."""
    lines = path.read_text(errors="replace").splitlines()
    return lines[1].lstrip("* ").strip() if len(lines) > 1 else str(path)


def main():
    try:
        return run()
    except (BenchError, ModelError, MeasurementError, parameters.ParameterError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

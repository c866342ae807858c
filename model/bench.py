# ----------------------------------------------------------------------------
# bench.py    block runs, parameter fit and the model's figures
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from pukeko.measure import MeasurementError

from . import fit, parameters
from .channel import FEMTO, Channel
from .network import ModelError
from .noise import channel_enc
from .figures import inl_percent

ROOT = Path(__file__).resolve().parent.parent
DECKS = ["small", "pulse", "trip"]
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

def fit_parameters(folder, corner, netlist, notes):
    amplifier = fit.amplifier(folder, notes)
    noise = fit.input_noise(folder, notes)
    amplifier = fit.finish_amplifier(amplifier, noise["input_capacitance"], notes)
    network = fit.pole_zero_and_shaper(folder, amplifier["decay_time"], CZ_OVER_CF, notes)
    transient = fit.pulse(folder, notes)
    effective = amplifier["feedback_capacitance"] * (1 + (fit.NOMINAL_DETECTOR + noise["input_capacitance"])
                                                    / (amplifier["feedback_capacitance"] * amplifier["open_loop_gain"]))
    restore = fit.restore(transient, effective, amplifier["decay_time"], notes)
    values = {
        "corner": corner, "netlist": netlist, "detector_capacitance": fit.NOMINAL_DETECTOR, "cz_over_cf": CZ_OVER_CF,
        **amplifier, **noise, **network, **restore, **fit.discriminator(folder, THRESHOLD, notes),
        "csa_ceiling": transient["csa_ceiling"], "aout_ceiling": transient["aout_ceiling"],
        "aout_offset": transient["aout_offset"], "shaper_noise": 0.0,
    }
    shaper = Channel(parameters.Parameters(**values)).shaper()
    values.update(fit.shaper_noise(folder, shaper, notes))
    return parameters.Parameters(**values), transient


def run():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    write_decks(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    for deck in DECKS:
        simulate(folder, deck)

    notes = []
    netlist = netlist_name(Path(env["SIGNOFF_NETLIST"]))
    model, transient = fit_parameters(folder, env["SIGNOFF_CORNER"], netlist, notes)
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
    say("enc_ratio_pct", abs(enc - noise_enc) / noise_enc * 100)
    for name, value in shares.items():
        note(f"model ENC share {name:15s} {value:7.1f} e-")

    # Linearity, threshold and time over threshold
    inl, inl80 = inl_percent(channel)
    say("inl_pct", inl)
    say("inl80_pct", inl80)
    say("threshold_fc", channel.threshold_fc())
    say("tot_1pc_ns", channel.time_over_threshold(fit.OVERLOAD_CHARGE) * 1e9)
    say("transistor_tot_1pc_ns", transient["tot_overload"] * 1e9)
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

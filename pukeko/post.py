# ----------------------------------------------------------------------------
# post.py    figures from the data that each bench deck writes
# ----------------------------------------------------------------------------

import argparse
import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasurementError

# ----------------------------------------------------------------------------
# Schedules of the decks in benches/
# ----------------------------------------------------------------------------
# Each must match its deck: injection times in s, charges in fC.

PULSE_AT = 10e-6
PULSE_CHARGE = 20.0
UNDERSHOOT_SPAN = 20e-6

NOISE_AT = 10e-6
NOISE_CHARGE = 20.0

LINEARITY_AT = 10e-6
LINEARITY_SPACING = 6e-6
LINEARITY_CHARGES = [1, 2, 5, 10, 20, 30, 40, 50, 60, 70, 80]
LINEARITY_RANGE = 60.0

RATE_AT = 10e-6
RATE_PERIOD = 10e-6
RATE_PULSES = 15

PILEUP_AT = 10e-6
PILEUP_PERIOD = 1e-6
PILEUP_PULSES = 40

OFFSET_GAIN_AT = 10e-6
OFFSET_GAIN_CHARGE = 10.0
OFFSET_RAMP = (12e-6, 22e-6)

FUNCTION_AT = 10e-6
FUNCTION_SPACING = 10e-6
FUNCTION_CHARGES = [1, 4, 5, 20, 60, 20, 1000, 5, None]   # the sixth over 105 ns
FUNCTION_PULSES = [0, 1, 1, 1, 1, 1, 1, 1, 1]
FUNCTION_LATE = 7                                         # 5 fC 10 us after 1 pC
FUNCTION_NEAR = 8                                         # peak about 3 mV past vth

TRIP_RAMP = (10e-6, 110e-6)
TRIP_STEP = (112e-6, 130e-6)

STARTUP_PROBE_AT = 100e-6
STARTUP_PROBE_CHARGE = 5.0
STARTUP_END = 250e-6
STARTUP_QUIET = 10e-6                                # settled this long before the probe
STARTUP_NOMINAL_GAIN = 10.9                          # mV/fC, the drawn core's typical gain (pulse bench, lean netlist, tt)
STARTUP_RAMP_END = 10e-6                             # supplies and biases at their values
STARTUP_SWING = 50e-3                                # V at aout, a ringing swing
STARTUP_OVERLOAD = 0.5                               # V at aout above its final level while restoring
VREF = 0.8


def say(name, value):
    print(f"{name} = {value:.6g}")


def note(text):
    print(f"# {text}")


def folder():
    where = os.environ.get("SIGNOFF_DIR")
    if not where:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(where)


def table(name):
    return measure.read_table(folder() / name)


def waveform(name, node):
    data = table(name)
    return measure.column(data, "time"), measure.column(data, node)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def pulse():
    time, aout = waveform("pulse.dat", "v(aout)")
    peaking, height = measure.peaking_time(time, aout, PULSE_AT, PULSE_AT + 2e-6)
    level = measure.baseline(time, aout, PULSE_AT - 1e-6, PULSE_AT)
    undershoot = measure.undershoot_percent(time, aout, PULSE_AT + peaking, height, level,
                                            PULSE_AT + peaking + UNDERSHOOT_SPAN)
    say("peaking_ns", peaking * 1e9)
    say("undershoot_pct", undershoot)
    say("gain_mv_per_fc", height * 1e3 / PULSE_CHARGE)
    say("baseline_mv", level * 1e3)


def noise():
    time, aout = waveform("noise_pulse.dat", "v(aout)")
    _, height = measure.peaking_time(time, aout, NOISE_AT, NOISE_AT + 2e-6)
    gain = height / NOISE_CHARGE
    spectra = measure.read_raw(folder() / "noise_spectra.raw")
    frequency = measure.column(spectra, "frequency")
    enc = measure.enc_electrons(frequency, measure.column(spectra, "onoise_spectrum"), gain)
    say("enc_e", enc)
    say("gain_mv_per_fc", gain * 1e3)
    contributions(spectra, frequency, gain)


def contributions(spectra, frequency, gain):
    """Each device's part of the ENC, from its own output spectrum, in electrons."""
    names = [name for name in spectra if name.startswith("onoise_") and name != "onoise_spectrum"]
    # A device's own spectrum comes first; its parts extend its name with _PART.
    devices = [name for name in names if not any(name.startswith(other + "_") for other in names)]
    if not devices:
        raise MeasurementError("ngspice wrote no noise spectrum of any device")
    rows = sorted(((measure.enc_electrons(frequency, spectra[name], gain), device_name(name[len("onoise_"):]))
                   for name in devices), reverse=True)
    with open(folder() / "noise_contributions.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["device", "enc_e"])
        writer.writerows([device, f"{enc:.1f}"] for enc, device in rows)
    for enc, device in rows[:12]:
        note(f"contribution {device:50s} {enc:8.1f} e-")


def device_name(name):
    """xchannel.xcore.xcsa.xm1 from ngspice's n.xchannel.xcore.xcsa.xm1.nsg13_hv_pmos."""
    name = re.sub(r"^[nr]\.", "", name)
    return re.sub(r"\.(nsg13_hv_[np]mos|nsg13_lv_[np]mos|nr1|r1)$", "", name)


def linearity():
    time, aout = waveform("linearity.dat", "v(aout)")
    heights = []
    for index, charge in enumerate(LINEARITY_CHARGES):
        at = LINEARITY_AT + index * LINEARITY_SPACING
        heights.append(measure.peaking_time(time, aout, at, at + 2e-6)[1])
    charges = np.array(LINEARITY_CHARGES, float)
    heights = np.array(heights)
    inside = charges <= LINEARITY_RANGE
    inl, slope, _ = measure.inl_percent(charges[inside], heights[inside])
    inl80, _, _ = measure.inl_percent(charges, heights)
    say("inl_pct", inl)
    say("inl80_pct", inl80)
    say("gain_mv_per_fc", slope * 1e3)
    for charge, height in zip(charges, heights):
        note(f"peak {charge:5.0f} fC {height * 1e3:9.3f} mV")


def rate():
    time, aout = waveform("rate.dat", "v(aout)")
    last = RATE_AT + (RATE_PULSES - 1) * RATE_PERIOD
    first_level = measure.baseline(time, aout, RATE_AT - 1e-6, RATE_AT)
    last_level = measure.baseline(time, aout, last - 1e-6, last)
    _, height = measure.peaking_time(time, aout, RATE_AT, RATE_AT + 2e-6)
    say("shift_pct", abs(last_level - first_level) / height * 100)
    say("shift_mv", (last_level - first_level) * 1e3)


def pileup():
    time, aout = waveform("pileup.dat", "v(aout)")
    levels, peaks = measure.pile_up(time, aout, PILEUP_AT, PILEUP_PERIOD, PILEUP_PULSES)
    say("level_last_pct", levels[-1] / peaks[0] * 100)
    say("level_max_pct", float(np.max(levels[1:])) / peaks[0] * 100)
    say("peak_change_pct", (peaks[-1] - peaks[0]) / peaks[0] * 100)
    say("first_peak_mv", peaks[0] * 1e3)
    note("before pulses 2, 5, 10, 20, 40 (% of the first peak): "
         + ", ".join(f"{levels[index - 1] / peaks[0] * 100:.3f}" for index in (2, 5, 10, 20, 40)))


def offset():
    data = table("offset.dat")
    time = measure.column(data, "time")
    aout, dout = measure.column(data, "v(aout)"), measure.column(data, "v(dout)")
    vth, vref = measure.column(data, "v(vth)"), measure.column(data, "v(vref)")
    _, height = measure.peaking_time(time, aout, OFFSET_GAIN_AT, OFFSET_GAIN_AT + 2e-6)
    gain = height / OFFSET_GAIN_CHARGE
    supply = float(np.max(dout))
    ramp = measure.window(time, *OFFSET_RAMP)
    rising, _ = measure.edges(time[ramp], dout[ramp], supply / 2)
    if len(rising) != 1:
        raise MeasurementError(f"dout rose {len(rising)} times during the threshold ramp, not once")
    trip = float(np.interp(rising[0], time, vth - vref))
    say("threshold_fc", trip / gain)
    say("trip_mv", trip * 1e3)
    say("gain_mv_per_fc", gain * 1e3)


def function():
    data = table("function.dat")
    time = measure.column(data, "time")
    aout, dout = measure.column(data, "v(aout)"), measure.column(data, "v(dout)")
    vth = measure.column(data, "v(vth)")
    starts = [FUNCTION_AT + index * FUNCTION_SPACING for index in range(len(FUNCTION_CHARGES))]
    windows = [(start, start + FUNCTION_SPACING) for start in starts]
    end = starts[-1] + FUNCTION_SPACING
    supply = float(np.max(measure.column(data, "v(vddd)")))
    errors, counts = measure.decision_errors(time, dout, supply / 2, windows, FUNCTION_PULSES, end - 1e-6)
    say("errors", errors)
    late = measure.peaking_time(time, aout, starts[FUNCTION_LATE], starts[FUNCTION_LATE] + 2e-6)[1]
    early = measure.peaking_time(time, aout, starts[2], starts[2] + 2e-6)[1]
    say("recovery_pct", abs(late - early) / early * 100)

    # How far the near charge's peak really passed vth at this corner
    near = starts[FUNCTION_NEAR]
    height = measure.peaking_time(time, aout, near, near + 2e-6)[1]
    top = measure.baseline(time, aout, near - 1e-6, near) + height
    say("near_pulses", counts[FUNCTION_NEAR])
    say("near_margin_mv", (top - float(np.interp(near, time, vth))) * 1e3)
    for charge, count, want in zip(FUNCTION_CHARGES, counts, FUNCTION_PULSES):
        label = "near vth" if charge is None else f"{charge:5.0f} fC"
        note(f"{label:>9s}  pulses {count}  expected {want}")


def stability():
    for loop in ("csa", "shaper"):
        data = table(f"{loop}_loop.dat")

        def signal(name):
            return measure.column(data, f"{name}_re") + 1j * measure.column(data, f"{name}_im")

        gain = measure.tian_loop_gain((signal("vdriver_v"), signal("vload_v"), signal("iforward_v")),
                                      (signal("vdriver_i"), signal("vload_i"), signal("iforward_i")))
        margin, crossover = measure.phase_margin(measure.column(data, "frequency"), gain)
        say(f"{loop}_pm_deg", margin)
        say(f"{loop}_crossover_mhz", crossover / 1e6)


def startup():
    data = table("startup.dat")
    time = measure.column(data, "time")
    aout, dout = measure.column(data, "v(aout)"), measure.column(data, "v(dout)")
    supply = measure.column(data, "v(vddd)")
    final = measure.baseline(time, aout, STARTUP_END - 10e-6, STARTUP_END)
    high = dout > supply / 2
    unsettled = (np.abs(aout - final) > 1e-3) | high
    before = time < STARTUP_PROBE_AT
    late = np.flatnonzero(unsettled[before])
    settle = float(time[before][late[-1] + 1]) if late.size else 0.0

    # The probe charge shows that the channel settled to a working state, not a stuck one.
    rising, _ = measure.edges(time[~before], dout[~before], float(np.max(supply)) / 2)
    _, height = measure.peaking_time(time, aout, STARTUP_PROBE_AT, STARTUP_PROBE_AT + 2e-6)
    expected = STARTUP_PROBE_CHARGE * STARTUP_NOMINAL_GAIN * 1e-3
    working = len(rising) == 1 and 0.5 < height / expected < 1.5 and abs(final - VREF) < 0.05
    if settle > STARTUP_PROBE_AT - STARTUP_QUIET or not working:
        note(f"not settled and working: settle {settle * 1e6:.1f} us, probe pulses {len(rising)}, "
             f"probe height {height * 1e3:.1f} mV, baseline {final * 1e3:.1f} mV")
        settle = STARTUP_END
    say("settle_us", settle * 1e6)
    say("probe_mv", height * 1e3)

    # dout is valid from its last power-up edge on; one that never rose is valid once vddd is up.
    _, falling = measure.edges(time[before], (dout - supply / 2)[before], 0.0)
    say("dout_valid_us", max(falling[-1] if falling else 0.0, STARTUP_RAMP_END) * 1e6)

    # Ringing is counted from the restore path's last release before the probe. While it restores,
    # csa_out stands at its ceiling and aout far above its final level; the release is the last
    # moment aout stood STARTUP_OVERLOAD above that level (within 0.1 us of the restore gate's rise).
    overload = np.flatnonzero(before & (aout > final + STARTUP_OVERLOAD))
    release = float(time[overload[-1]]) if overload.size else STARTUP_RAMP_END
    if not overload.size:
        note("aout never stood above its final level by the overload margin; "
             "ringing counted from the end of the supply ramp")
    say("ringing_swings", measure.swing_count(time, aout, release, STARTUP_PROBE_AT, STARTUP_SWING))
    say("release_us", release * 1e6)


def trip():
    time, csa_out = waveform("trip.dat", "v(xchannel.csa_out)")
    start, stop = TRIP_RAMP
    level = measure.baseline(time, csa_out, start - 1e-6, start)
    tripped = float(np.max(csa_out[measure.window(time, start, stop)]))
    ceiling = float(np.max(csa_out[measure.window(time, *TRIP_STEP)]))
    say("baseline_v", level)
    say("trip_v", tripped)
    say("ceiling_v", ceiling)
    say("trip_above_baseline_v", tripped - level)
    say("trip_below_ceiling_v", ceiling - tripped)


BENCHES = {name: globals()[name] for name in
           ("pulse", "noise", "linearity", "rate", "pileup", "offset", "function", "stability", "startup",
            "trip")}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pukeko.post", description="figures from a bench's data")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        BENCHES[args.bench]()
    except MeasurementError as error:
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

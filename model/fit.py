# ----------------------------------------------------------------------------
# fit.py    model parameters from the block runs' data
# ----------------------------------------------------------------------------

import math

import numpy as np
from scipy.optimize import least_squares

from pukeko import measure

from .network import ModelError

DETECTORS = {"5p": 5e-12, "20p": 20e-12, "40p": 40e-12}
NOMINAL_DETECTOR = 20e-12
TRANSFER_BAND = (1e3, 30e6)           # Hz, where the channel's signal lies
NOISE_BAND = (1e3, 50e6)
DIVISION_FREQUENCY = 100e6            # Hz, where pz over csa_out is Cz over the node's capacitance


# ----------------------------------------------------------------------------
# Data
# ----------------------------------------------------------------------------

def transfers(path):
    """(frequency, csa_out, pz, aout) over the current drawn from in, from an ac wrdata file."""
    data = measure.read_table(path)
    frequency = measure.column(data, "frequency")
    values = np.loadtxt(path, skiprows=1)
    if values.ndim != 2 or values.shape[1] != 7:
        raise ModelError(f"{path}: expected frequency and three complex voltages")
    # Iin drives current into in; signal charge leaves it, hence the sign.
    csa_out, pz, aout = (-(values[:, column] + 1j * values[:, column + 1]) for column in (1, 3, 5))
    return frequency, csa_out, pz, aout


def spectrum(path):
    data = measure.read_table(path)
    return (measure.column(data, "frequency"), measure.column(data, "onoise_spectrum"),
            measure.column(data, "inoise_spectrum"))


def band(frequency, limits):
    chosen = (frequency >= limits[0]) & (frequency <= limits[1])
    if np.count_nonzero(chosen) < 10:
        raise ModelError(f"fewer than ten points between {limits[0]:g} and {limits[1]:g} Hz")
    return chosen


def fit_transfer(frequency, measured, shape, start):
    """Positive parameters of shape(frequency, *values) that match the measured complex transfer.

    The residual is the complex log ratio: gain error in nepers and phase error in radians.
    """
    def residual(logs):
        ratio = shape(frequency, *np.exp(logs)) / measured
        error = np.log(ratio)
        return np.concatenate([error.real, np.angle(ratio)])

    result = least_squares(residual, np.log(start), method="lm", max_nfev=20000)
    if not result.success:
        raise ModelError(f"transfer fit failed: {result.message}")
    values = np.exp(result.x)
    worst = float(np.max(np.abs(shape(frequency, *values) / measured - 1)))
    return values, worst


# ----------------------------------------------------------------------------
# Block shapes
# ----------------------------------------------------------------------------

def csa_shape(frequency, feedback, decay, conveyor, rise, second):
    s = 2j * np.pi * frequency
    return (1 + s * conveyor) / (feedback * (s * s * conveyor + s + 1 / decay) * (1 + s * rise + s * s * rise * second))


def network_shape(frequency, scale, zero_time, pole_time, natural, quality, amplifier, lowpass):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * natural
    return (scale * (s + 1 / zero_time) / (s + 1 / pole_time) * w0 ** 2 / (s * s + s * w0 / quality + w0 ** 2)
            / ((1 + s * amplifier) * (1 + s * lowpass)))


# ----------------------------------------------------------------------------
# Charge amplifier, pole-zero network and shaper from the ac runs
# ----------------------------------------------------------------------------

def amplifier(folder, notes):
    """Cf, tau_f, A0, f_u and the second pole from csa_out at three detector capacitances.

    Cf' = Cf + Ct / A0 and tau_r = Ct / (Cf w_u) are linear in the detector capacitance.
    """
    rows = []
    for name, detector in DETECTORS.items():
        frequency, csa_out, _, _ = transfers(folder / f"transfer_{name}.dat")
        chosen = band(frequency, TRANSFER_BAND)
        values, worst = fit_transfer(frequency[chosen], csa_out[chosen], csa_shape,
                                     [115e-15, 2.5e-6, 0.5e-6, 10e-9, 2e-9])
        notes.append(f"csa_out at {name}F: Cf' {values[0] * 1e15:.2f} fF, tau_f {values[1] * 1e6:.3f} us, "
                     f"tau_c {values[2] * 1e6:.3f} us, rise {values[3] * 1e9:.2f} ns, second {values[4] * 1e9:.2f} ns, "
                     f"worst misfit {worst * 100:.1f} %")
        rows.append((detector, *values))
    detector, feedback, decay, conveyor, rise, second = (np.array(column) for column in zip(*rows))
    gain_slope, feedback_zero = np.polyfit(detector, feedback, 1)
    rise_slope, rise_zero = np.polyfit(detector, rise, 1)
    if not rise_slope > 0:
        raise ModelError("the charge amplifier's rise does not grow with the detector capacitance")
    nominal = list(DETECTORS.values()).index(NOMINAL_DETECTOR)
    return {
        "gain_slope": gain_slope, "feedback_zero": feedback_zero, "rise_slope": rise_slope,
        "rise_zero": rise_zero, "decay_time": float(decay[nominal]), "second_pole_time": float(second[nominal]),
        "conveyor_time": float(conveyor[nominal]),
    }


def finish_amplifier(fitted, input_capacitance, notes):
    """Cf, A0 and f_u once the input capacitance is known."""
    if fitted["gain_slope"] > 0:
        open_loop_gain = 1 / fitted["gain_slope"]
    else:
        # The gain deficit is below what the fit resolves; 1e6 stands for "more than that".
        open_loop_gain = 1e6
        notes.append("the charge amplifier's gain deficit does not grow with the detector: A0 set to 1e6")
    feedback = fitted["feedback_zero"] - input_capacitance / open_loop_gain
    unity = 1 / (2 * math.pi * feedback * fitted["rise_slope"])
    notes.append(f"input capacitance from the rise: {fitted['rise_zero'] / fitted['rise_slope'] * 1e12:.2f} pF, "
                 f"from the noise: {input_capacitance * 1e12:.2f} pF")
    return {"feedback_capacitance": feedback, "open_loop_gain": open_loop_gain, "unity_gain_frequency": unity,
            "decay_time": fitted["decay_time"], "second_pole_time": fitted["second_pole_time"],
            "conveyor_time": fitted["conveyor_time"]}


def pole_zero_and_shaper(folder, decay_time, cz_over_cf, notes):
    """The loaded network from csa_out to aout, and pz's capacitive division above the band."""
    frequency, csa_out, pz, aout = transfers(folder / "transfer_20p.dat")
    division = float(np.abs(pz / csa_out)[np.argmin(np.abs(frequency - DIVISION_FREQUENCY))])
    chosen = band(frequency, TRANSFER_BAND)
    values, worst = fit_transfer(frequency[chosen], (aout / csa_out)[chosen], network_shape,
                                 [1.7, decay_time, 100e-9, 4e6, 0.6, 2e-9, 10e-9])
    scale, zero_time, pole_time, natural, quality, first, second = values
    notes.append(f"aout over csa_out: worst misfit {worst * 100:.1f} %, pz division {division:.4f}")
    # The low-pass is the slower of the two real poles.
    return {"pz_gain": division, "conveyor_ratio": cz_over_cf * decay_time / zero_time, "pz_time": pole_time,
            "shaper_gain": scale / division, "shaper_frequency": natural, "shaper_q": quality,
            "amplifier_time": min(first, second), "lowpass_time": max(first, second)}


# ----------------------------------------------------------------------------
# Noise from the .noise runs
# ----------------------------------------------------------------------------

def input_noise(folder, notes):
    """e_w^2, K_f, i_n^2 and the input capacitance, fitted to the input-referred current at three detectors.

    i^2(f, C) = i_n^2 + (2 pi f (C + C_in))^2 (e_w^2 + K_f / f)
    """
    points = []
    for name, detector in DETECTORS.items():
        frequency, _, current = spectrum(folder / f"noise_csa_{name}.dat")
        chosen = band(frequency, NOISE_BAND)
        points.append((np.full(np.count_nonzero(chosen), detector), frequency[chosen], current[chosen] ** 2))
    detector, frequency, measured = (np.concatenate(part) for part in zip(*points))
    if np.any(measured <= 0):
        raise ModelError("an input-referred noise density is not positive")

    def model(values):
        white, flicker, parallel, capacitance = values
        omega = 2 * np.pi * frequency
        return parallel + (omega * (detector + capacitance)) ** 2 * (white + flicker / frequency)

    def residual(logs):
        return np.log(model(np.exp(logs)) / measured)

    start = [1e-18, 1e-13, 1e-27, 6e-12]
    result = least_squares(residual, np.log(start), method="lm", max_nfev=20000)
    if not result.success:
        raise ModelError(f"input noise fit failed: {result.message}")
    white, flicker, parallel, capacitance = np.exp(result.x)
    worst = float(np.max(np.abs(np.exp(result.fun) - 1)))
    notes.append(f"input noise: e_w {math.sqrt(white) * 1e9:.3f} nV/rtHz, 1/f corner {flicker / white / 1e3:.1f} kHz, "
                 f"i_n {math.sqrt(parallel) * 1e15:.1f} fA/rtHz, C_in {capacitance * 1e12:.2f} pF, "
                 f"worst misfit {worst * 100:.0f} % in power")
    return {"series_white": white, "series_flicker": flicker, "parallel_white": parallel,
            "input_capacitance": capacitance}


def shaper_noise(folder, shaper, notes):
    """White density at pz that gives the output noise not explained by the input-referred noise."""
    frequency, output, _ = spectrum(folder / "noise_aout_20p.dat")
    frequency_csa, _, current = spectrum(folder / "noise_csa_20p.dat")
    frequency_ac, _, pz, aout = transfers(folder / "transfer_20p.dat")
    if not (np.allclose(frequency, frequency_csa) and np.allclose(frequency, frequency_ac)):
        raise ModelError("the noise and ac sweeps do not share their frequencies")
    own = output ** 2 - np.abs(aout) ** 2 * current ** 2
    total = measure.integrated_noise(frequency, output) ** 2
    rest = integrate_power(frequency, own)
    if not rest > 0:
        raise ModelError("the output noise is no larger than the input-referred noise explains")
    density = rest / integrate_power(frequency, np.abs(shaper(frequency)) ** 2)
    notes.append(f"shaper and pz network: {rest / total * 100:.1f} % of the output noise power, "
                 f"{math.sqrt(density) * 1e9:.2f} nV/rtHz at pz")
    return {"shaper_noise": density}


def integrate_power(frequency, power):
    return float(np.trapezoid(power * frequency, np.log(frequency)))


def noise_enc(folder, gain_v_per_fc):
    """The .noise ENC of the channel at 20 pF, as the noise bench computes it."""
    frequency, output, _ = spectrum(folder / "noise_aout_20p.dat")
    return measure.enc_electrons(frequency, output, gain_v_per_fc)


# ----------------------------------------------------------------------------
# Transient of the channel: 20 fC, then 1 pC
# ----------------------------------------------------------------------------

PULSE_AT = 10e-6
PULSE_CHARGE = 20e-15
OVERLOAD_AT = 12e-6
OVERLOAD_CHARGE = 1e-12
PULSE_END = 20e-6


def pulse(folder, notes):
    data = measure.read_table(folder / "pulse.dat")
    time = measure.column(data, "time")
    aout, dout = measure.column(data, "v(aout)"), measure.column(data, "v(dout)")
    csa_out = measure.column(data, "v(xchannel.csa_out)")
    vref = measure.column(data, "v(vref)")
    peaking, height = measure.peaking_time(time, aout, PULSE_AT, OVERLOAD_AT - 0.5e-6)
    aout_base = measure.baseline(time, aout, PULSE_AT - 1e-6, PULSE_AT)
    csa_base = measure.baseline(time, csa_out, PULSE_AT - 1e-6, PULSE_AT)
    vref_base = measure.baseline(time, vref, PULSE_AT - 1e-6, PULSE_AT)
    after = measure.window(time, OVERLOAD_AT, PULSE_END)
    ceiling = float(np.max(csa_out[after])) - csa_base
    aout_ceiling = float(np.max(aout[after])) - aout_base

    # Time over threshold of the transistors at 1 pC
    supply = float(np.max(dout))
    rising, falling = measure.edges(time[after], dout[after], supply / 2)
    if len(rising) != 1 or len(falling) != 1:
        raise ModelError(f"dout rose {len(rising)} and fell {len(falling)} times after 1 pC, not once each")
    return {
        "peak": height, "peaking": peaking, "aout_offset": aout_base - vref_base, "csa_baseline": csa_base,
        "csa_ceiling": ceiling, "aout_ceiling": aout_ceiling, "tot_overload": falling[0] - rising[0],
        "time": time, "csa_out": csa_out,
    }


def restore(transient, feedback, decay_time, notes):
    """Release level and current of the restore path, from csa_out's fall after 1 pC.

    While the restore path sinks I_r, csa_out falls at (v / R_f + I_r) / Cf'; below its release only the
    feedback's v / tau_f is left. The release is the lowest csa_out at which the fall is still ten times that;
    the current is the charge that the clipped span drained beyond the feedback's share. The rising trip
    needs a slow ramp, which this bench does not run, so it is taken at the ceiling.
    """
    time, csa_out = transient["time"], transient["csa_out"] - transient["csa_baseline"]
    chosen = measure.window(time, OVERLOAD_AT, PULSE_END)
    t, v = time[chosen], csa_out[chosen]
    top = int(np.flatnonzero(v >= transient["csa_ceiling"] - 0.02)[-1])
    resistance = decay_time / feedback
    clipped = t[top] - OVERLOAD_AT
    current = (OVERLOAD_CHARGE - feedback * transient["csa_ceiling"]) / clipped - transient["csa_ceiling"] / resistance
    slope = -np.gradient(v, t)
    below = top + int(np.argmax(v[top:] < transient["csa_ceiling"] - 0.3))
    t, v, slope = t[below:], v[below:], slope[below:]
    fast = (slope > 10 * np.maximum(v, 0.05) / decay_time) & (v > 0.05)
    if not fast[0] or not current > 0:
        raise ModelError("csa_out shows no restore path after 1 pC")
    last = int(np.argmin(fast)) - 1 if not np.all(fast) else fast.size - 1
    release = float(v[last])
    notes.append(f"restore path: {clipped * 1e6:.2f} us clipped, release {release * 1e3:.0f} mV above the csa_out "
                 f"baseline, {current * 1e6:.2f} uA; trip taken at the ceiling")
    return {"restore_trip": transient["csa_ceiling"], "restore_release": release, "restore_current": current}


# ----------------------------------------------------------------------------
# Discriminator trip
# ----------------------------------------------------------------------------

RAMP_UP = (2e-6, 12e-6)
RAMP_DOWN = (12e-6, 22e-6)
STEP_UP = (24e-6, 26e-6)
STEP_DOWN = (26e-6, 28e-6)


def discriminator(folder, threshold, notes):
    data = measure.read_table(folder / "trip.dat")
    time = measure.column(data, "time")
    source, dout, vth = (measure.column(data, name) for name in ("v(aout_board)", "v(dout)", "v(vth_board)"))
    half = float(np.max(dout)) / 2

    def edge(span, upward):
        chosen = measure.window(time, *span)
        rising, falling = measure.edges(time[chosen], dout[chosen], half)
        found = rising if upward else falling
        other = falling if upward else rising
        if len(found) != 1 or other:
            raise ModelError(f"dout changed {len(rising)} up and {len(falling)} down between "
                             f"{span[0] * 1e6:g} and {span[1] * 1e6:g} us, not once")
        return found[0]

    up, down = edge(RAMP_UP, True), edge(RAMP_DOWN, False)
    rise_level = float(np.interp(up, time, source))
    fall_level = float(np.interp(down, time, source))
    reference = float(np.interp(up, time, vth))
    step_up, step_down = edge(STEP_UP, True), edge(STEP_DOWN, False)

    def crossing(span, level):
        chosen = measure.window(time, *span)
        rising, falling = measure.edges(time[chosen], source[chosen], level)
        crossings = rising + falling
        if not crossings:
            raise ModelError(f"the drive never passes {level:.4f} V")
        return crossings[0]

    rise_delay = step_up - crossing(STEP_UP, rise_level)
    fall_delay = step_down - crossing(STEP_DOWN, fall_level)
    notes.append(f"discriminator: trip {(rise_level - reference) * 1e3:+.2f} mV from vth, "
                 f"hysteresis {(rise_level - fall_level) * 1e3:.2f} mV, delays {rise_delay * 1e9:.1f} and "
                 f"{fall_delay * 1e9:.1f} ns")
    return {"threshold": threshold, "discriminator_offset": rise_level - reference,
            "hysteresis": rise_level - fall_level, "rise_delay": rise_delay, "fall_delay": fall_delay}

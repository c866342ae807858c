# ----------------------------------------------------------------------------
# fit.py    model parameters from the block runs' data
# ----------------------------------------------------------------------------

import math

import numpy as np
from scipy.optimize import brentq, least_squares, minimize_scalar

from pukeko import measure

from .network import ModelError, crossings

DETECTORS = {"5p": 5e-12, "20p": 20e-12, "40p": 40e-12}
NOMINAL_DETECTOR = 20e-12
CSA_BAND = (1e3, 100e6)               # Hz, csa_out with its delay
TRANSFER_BAND = (1e3, 30e6)           # Hz, where the shaped signal lies
NOISE_BAND = (1e3, 50e6)
DIVISION_FREQUENCY = 100e6            # Hz, where pz over csa_out is Cz over the node's capacitance
SETTLE_START = (0.6e-6, 0.2)          # s and share that start the fit of the late share; 0.03 found none at ss_cold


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

def csa_shape(frequency, feedback, decay, conveyor, rise, second, delay):
    s = 2j * np.pi * frequency
    return ((1 + s * conveyor) * np.exp(-s * delay)
            / (feedback * (s * s * conveyor + s + 1 / decay) * (1 + s * rise + s * s * rise * second)))


def network_shape(frequency, scale, zero_time, pole_time, natural, quality, amplifier, lowpass, delay, settle, share,
                  conveyor=0.0):
    """aout over csa_out; out2's copy of the conveyor current lags by the conveyor's time."""
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * natural
    return (scale * (conveyor * s * s + s + 1 / zero_time) / ((1 + s * conveyor) * (s + 1 / pole_time))
            * (1 + share / (1 + s * settle)) * w0 ** 2 / (s * s + s * w0 / quality + w0 ** 2)
            / ((1 + s * amplifier) * (1 + s * lowpass)) * np.exp(-s * delay))


# ----------------------------------------------------------------------------
# Charge amplifier, pole-zero network and shaper from the ac runs
# ----------------------------------------------------------------------------

def amplifier(folder, notes):
    """Cf, tau_f, A0, f_u, the second pole and the delay from csa_out at three detector capacitances.

    Cf' = Cf + Ct / A0 and tau_r = Ct / (Cf w_u) are linear in the detector capacitance. Without the
    delay, the fit up to 100 MHz missed by over 20 %.
    """
    rows = []
    for name, detector in DETECTORS.items():
        frequency, csa_out, _, _ = transfers(folder / f"transfer_{name}.dat")
        chosen = band(frequency, CSA_BAND)
        values, worst = fit_transfer(frequency[chosen], csa_out[chosen], csa_shape,
                                     [115e-15, 2.5e-6, 0.5e-6, 10e-9, 2e-9, 0.5e-9])
        notes.append(f"csa_out at {name}F: Cf' {values[0] * 1e15:.2f} fF, tau_f {values[1] * 1e6:.3f} us, "
                     f"tau_c {values[2] * 1e6:.3f} us, rise {values[3] * 1e9:.2f} ns, second {values[4] * 1e9:.2f} ns, "
                     f"delay {values[5] * 1e9:.2f} ns, worst misfit {worst * 100:.1f} %")
        rows.append((detector, *values))
    detector, feedback, decay, conveyor, rise, second, delay = (np.array(column) for column in zip(*rows))
    gain_slope, feedback_zero = np.polyfit(detector, feedback, 1)
    rise_slope, rise_zero = np.polyfit(detector, rise, 1)
    if not rise_slope > 0:
        raise ModelError("the charge amplifier's rise does not grow with the detector capacitance")
    nominal = list(DETECTORS.values()).index(NOMINAL_DETECTOR)
    return {
        "gain_slope": gain_slope, "feedback_zero": feedback_zero, "rise_slope": rise_slope,
        "rise_zero": rise_zero, "decay_time": float(decay[nominal]), "second_pole_time": float(second[nominal]),
        "conveyor_time": float(conveyor[nominal]), "csa_delay": float(delay[nominal]),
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
            "conveyor_time": fitted["conveyor_time"], "csa_delay": fitted["csa_delay"]}


def pole_zero_and_shaper(folder, decay_time, conveyor_time, cz_over_cf, notes):
    """The loaded network from csa_out to aout, and pz's capacitive division above the band.

    aout lags by a few nanoseconds more than the fitted poles give; without the delay the fit missed
    by 30 % at 30 MHz and the model peaked 4 ns early. The conveyor's lag comes from the csa_out fit.
    """
    frequency, csa_out, pz, aout = transfers(folder / "transfer_20p.dat")
    division = float(np.abs(pz / csa_out)[np.argmin(np.abs(frequency - DIVISION_FREQUENCY))])
    chosen = band(frequency, TRANSFER_BAND)

    def shape(frequency, scale, *values):
        return network_shape(frequency, scale, decay_time, *values, conveyor=conveyor_time)

    values, worst = fit_transfer(frequency[chosen], (aout / csa_out)[chosen], shape,
                                 [1.7, 100e-9, 4e6, 0.6, 2e-9, 10e-9, 1e-9, *SETTLE_START])
    scale, pole_time, natural, quality, first, second, delay, settle, share = values
    zero_time = decay_time
    notes.append(f"aout over csa_out: worst misfit {worst * 100:.1f} %, pz division {division:.4f}, "
                 f"delay {delay * 1e9:.2f} ns, {share * 100:.1f} % of the signal {settle * 1e9:.0f} ns late")
    # The low-pass is the slower of the two real poles.
    return {"pz_gain": division, "conveyor_ratio": cz_over_cf * decay_time / zero_time, "pz_time": pole_time,
            "shaper_gain": scale / division, "shaper_frequency": natural, "shaper_q": quality,
            "amplifier_time": min(first, second), "lowpass_time": max(first, second), "shaper_delay": delay,
            "settle_time": settle, "settle_share": share}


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


def noise_enc(folder, gain_v_per_fc, detector="20p"):
    """The .noise ENC of the channel at a detector capacitance, as the noise bench computes it at 20 pF."""
    frequency, output, _ = spectrum(folder / f"noise_aout_{detector}.dat")
    return measure.enc_electrons(frequency, output, gain_v_per_fc)


# ----------------------------------------------------------------------------
# Small charges: the 20 fC pulse and the blocks' non-linearity
# ----------------------------------------------------------------------------

PULSE_AT = 10e-6
PULSE_CHARGE = 20e-15
CHARGES = {5: 16e-6, 20: 10e-6, 40: 22e-6, 60: 28e-6, 80: 34e-6}    # fC: time of the charge
PEAK_SPAN = 0.4e-6
CSA_READ = 150e-9                     # s after the charge, past the rise, where csa_out's step is read


def pulse(folder, notes):
    """The 20 fC pulse, and quadratic fits of the csa_out step and of aout's peak over it.

    csa_out = u (1 + a u) with u linear in the charge; aout's peak = y (1 + b y) with y linear in the
    csa_out step. Both coefficients are in 1/V.
    """
    data = measure.read_table(folder / "pulse.dat")
    time = measure.column(data, "time")
    aout, csa_out = measure.column(data, "v(aout)"), measure.column(data, "v(xchannel.csa_out)")
    vref = measure.column(data, "v(vref)")
    first = min(CHARGES.values())
    peaking, height = measure.peaking_time(time, aout, PULSE_AT, PULSE_AT + PEAK_SPAN)
    aout_base = measure.baseline(time, aout, first - 1e-6, first)
    csa_base = measure.baseline(time, csa_out, first - 1e-6, first)
    vref_base = measure.baseline(time, vref, first - 1e-6, first)

    # A charge's csa_out step rides on the decay of the ones before it.
    charges, steps, heights = [], [], []
    for charge, at in sorted(CHARGES.items()):
        _, top = measure.peaking_time(time, aout, at, at + PEAK_SPAN)
        before = float(np.interp(at, time, csa_out)) - csa_base
        slope = (float(np.interp(at, time, csa_out)) - float(np.interp(at - 0.5e-6, time, csa_out))) / 0.5e-6
        step = float(np.interp(at + CSA_READ, time, csa_out)) - csa_base - (before + slope * CSA_READ)
        charges.append(charge)
        steps.append(step)
        heights.append(top)
    charges, steps, heights = np.array(charges, float), np.array(steps), np.array(heights)
    if np.any(steps <= 0) or np.any(heights <= 0):
        raise ModelError("a charge gave no positive csa_out step or aout peak")

    # u (1 + a u) = s: the step per charge grows as s = k q (1 + a k q)
    slope, per_charge = np.polyfit(charges, steps / charges, 1)
    csa_quadratic = slope / per_charge ** 2
    ratio_slope, ratio = np.polyfit(steps, heights / steps, 1)
    aout_quadratic = ratio_slope / ratio ** 2
    worst = float(np.max(np.abs(heights - (ratio * steps + ratio_slope * steps ** 2)) / heights))
    notes.append(f"linearity: csa_out {per_charge * 1e3:.3f} mV/fC, {csa_quadratic * 100:+.2f} %/V; "
                 f"aout peak over csa_out {ratio:.4f}, {aout_quadratic * 100:+.2f} %/V; worst misfit {worst * 100:.2f} %")
    return {
        "peak": height, "peaking": peaking, "aout_offset": aout_base - vref_base, "csa_baseline": csa_base,
        "charges": charges, "heights": heights, "csa_quadratic": csa_quadratic, "aout_quadratic": aout_quadratic,
    }


TAIL = (0.35e-6, 3e-6)                # s after the 20 fC charge, where the late share is fitted


def late_share(folder, channel, start, notes, step=0.5e-9):
    """Share and time of the signal that reaches aout late, fitted to aout's fall after 20 fC.

    channel(share, time) gives the model with those two values; start is the ac fit's pair. Both
    pulses are taken in percent of their own peak from 0.35 to 3 us after the charge: the ac fit's
    single doublet left the model's tail up to 40 % high from 0.5 to 1 us, where 100 fC releases.
    """
    data = measure.read_table(folder / "pulse.dat")
    time, aout = measure.column(data, "time"), measure.column(data, "v(aout)")
    _, height = measure.peaking_time(time, aout, PULSE_AT, PULSE_AT + PEAK_SPAN)
    base = measure.baseline(time, aout, PULSE_AT - 1e-6, PULSE_AT)
    chosen = measure.window(time, PULSE_AT + TAIL[0], PULSE_AT + TAIL[1])
    after, measured = time[chosen] - PULSE_AT, (aout[chosen] - base) / height

    def residual(values):
        model_time, model_aout = channel(*values).aout_waveform(PULSE_CHARGE, TAIL[1] + 0.1e-6, step)
        return (np.interp(after, model_time, model_aout) / np.max(model_aout) - measured) * 100

    result = least_squares(residual, start, x_scale=[0.01, 0.1e-6], bounds=([0.0, 50e-9], [1.0, 5e-6]))
    if not result.success:
        raise ModelError(f"late share fit failed: {result.message}")
    share, settle = (float(value) for value in result.x)
    notes.append(f"late share from the 20 fC fall: {share * 100:.1f} % of the signal {settle * 1e9:.0f} ns late, "
                 f"misfit at most {np.max(np.abs(result.fun)):.3f} % of the peak")
    return {"settle_share": share, "settle_time": settle}


TOT_SMALL = {5: 16e-6, 20: 10e-6, 50: 40e-6}                        # fC: time of the charge in the pulse deck
TOT_SPAN = 3e-6


def small_tot(folder, notes):
    """The transistors' time over threshold at the pulse deck's 5, 20 and 50 fC."""
    data = measure.read_table(folder / "pulse.dat")
    time, dout = measure.column(data, "time"), measure.column(data, "v(dout)")
    supply = float(np.max(dout))
    tot = {}
    for charge, at in sorted(TOT_SMALL.items()):
        chosen = measure.window(time, at, at + TOT_SPAN)
        rising, falling = measure.edges(time[chosen], dout[chosen], supply / 2)
        if not rising and not falling:
            # A channel whose small pulse stays under vth has no time over
            # threshold to compare; the bench says so and counts it.
            notes.append(f"transistors' time over threshold: no dout pulse after {charge} fC")
            continue
        if len(rising) != 1 or len(falling) != 1:
            raise ModelError(f"dout rose {len(rising)} and fell {len(falling)} times after {charge} fC, not once each")
        tot[charge] = falling[0] - rising[0]
    notes.append("transistors' time over threshold: " + ", ".join(f"{charge} fC {value * 1e9:.0f} ns"
                                                                 for charge, value in tot.items()))
    return tot


# ----------------------------------------------------------------------------
# Large charges: clipping, the restore path and time over threshold
# ----------------------------------------------------------------------------

LARGE = {100: 4e-6, 200: 12e-6, 500: 20e-6, 1000: 28e-6}            # fC: time of the charge
LARGE_SPAN = 3e-6
OVERLOAD_CHARGE = 1e-12
CEILING_BAND = 0.02                   # V under the ceiling that still counts as clipped


def large(folder, feedback, decay_time, network_gain, aout_quadratic, notes):
    """Ceiling, trip, release, current and pz share of the restore path, and the transistors' time over threshold.

    The trip is csa_out's level on the static ramp once the restore path holds it. While csa_out is
    clipped, the input drains at I_r + V_c / R_f, so the clipped time grows by the charge over that
    current from 500 fC to 1 pC. The release is csa_out's level where, after 1 pC, its fall slows
    to half the restore path's rate. out2 copies a share of the restore current into pz: while
    clipped, aout stands at G (V_c + R_f k I_r), G the network's DC gain.
    """
    data = measure.read_table(folder / "large.dat")
    time = measure.column(data, "time")
    aout, dout = measure.column(data, "v(aout)"), measure.column(data, "v(dout)")
    csa_out = measure.column(data, "v(xchannel.csa_out)")
    first = min(LARGE.values())
    csa_base = measure.baseline(time, csa_out, first - 1e-6, first)
    aout_base = measure.baseline(time, aout, first - 1e-6, first)
    supply = float(np.max(dout))
    resistance = decay_time / feedback

    ceiling, aout_ceiling, clipped_until, tot = 0.0, 0.0, {}, {}
    for charge, at in sorted(LARGE.items()):
        chosen = measure.window(time, at, at + LARGE_SPAN)
        t, v = time[chosen], csa_out[chosen] - csa_base
        ceiling = max(ceiling, float(np.max(v)))
        aout_ceiling = max(aout_ceiling, float(np.max(aout[chosen])) - aout_base)
        rising, falling = measure.edges(t, dout[chosen], supply / 2)
        if len(rising) != 1 or len(falling) != 1:
            raise ModelError(f"dout rose {len(rising)} and fell {len(falling)} times after {charge} fC, not once each")
        tot[charge] = falling[0] - rising[0]
    for charge in (500, 1000):
        at = LARGE[charge]
        chosen = measure.window(time, at, at + LARGE_SPAN)
        top = np.flatnonzero(csa_out[chosen] - csa_base >= ceiling - CEILING_BAND)
        if top.size == 0:
            raise ModelError(f"csa_out does not clip after {charge} fC")
        clipped_until[charge] = time[chosen][top[-1]] - at
    drained = (1000 - 500) * 1e-15 / (clipped_until[1000] - clipped_until[500])
    current = drained - ceiling / resistance
    if not current > 0:
        raise ModelError("csa_out shows no restore path after 1 pC")

    # Release after 1 pC
    at = LARGE[1000]
    chosen = measure.window(time, at + clipped_until[1000], at + LARGE_SPAN)
    t, v = time[chosen], csa_out[chosen] - csa_base
    fall = -np.gradient(v, t)
    fast = np.flatnonzero(fall > 0.5 * current / feedback)
    if fast.size == 0:
        raise ModelError("csa_out never falls at the restore path's rate after 1 pC")
    slow = fast[-1] + 1
    if slow >= v.size:
        raise ModelError("csa_out still falls at the restore path's rate at the end of the run")
    release = float(v[slow])

    # Trip on the static ramp
    ramp = measure.read_table(folder / "return.dat")
    ramp_csa = measure.column(ramp, "v(xchannel.csa_out)")
    held = ramp_csa[-ramp_csa.size // 3:]
    if float(np.ptp(held)) > CEILING_BAND:
        raise ModelError(f"the restore path does not hold csa_out on the ramp: it moves {np.ptp(held) * 1e3:.0f} mV")
    trip = float(np.median(held)) - float(ramp_csa[0])
    if not 0 < release < trip <= ceiling + CEILING_BAND:
        raise ModelError(f"restore path levels out of order: release {release:.3f} V, trip {trip:.3f} V, "
                         f"ceiling {ceiling:.3f} V")
    # Fall of csa_out after 200 fC and 1 pC, half-way from the trip to the release
    middle = (trip + release) / 2
    falls = {}
    for charge in (200, 1000):
        chosen = measure.window(time, LARGE[charge], LARGE[charge] + LARGE_SPAN)
        _, falling = measure.edges(time[chosen], csa_out[chosen] - csa_base, middle)
        if not falling:
            raise ModelError(f"csa_out never falls through {middle * 1e3:.0f} mV after {charge} fC")
        falls[charge] = falling[0] - LARGE[charge]

    # Share copied into pz, from aout on the clipped plateau
    plateau = measure.baseline(time, aout, at + clipped_until[1000] - 0.2e-6, at + clipped_until[1000]) - aout_base
    if aout_quadratic != 0:
        plateau = (math.sqrt(1 + 4 * aout_quadratic * plateau) - 1) / (2 * aout_quadratic)
    share = (plateau / network_gain - ceiling) / (resistance * current)

    notes.append(f"restore path: trip {trip * 1e3:.0f} mV, release {release * 1e3:.0f} mV, ceiling "
                 f"{ceiling * 1e3:.0f} mV above the csa_out baseline; {current * 1e6:.3f} uA, {share * 100:.0f} % into pz")
    notes.append("transistors' time over threshold: " + ", ".join(f"{charge} fC {value * 1e9:.0f} ns"
                                                                 for charge, value in tot.items()))
    return {
        "csa_ceiling": ceiling, "aout_ceiling": aout_ceiling, "restore_trip": trip, "restore_release": release,
        "restore_current": current, "restore_share": share, "tot": tot,
        "falls": falls,
    }


def restore_timing(channel, large, notes, step=1e-9, span=1.6e-6):
    """Restore current and delay with which the model's csa_out falls as soon as the transistors' after 1 pC and 200 fC.

    channel(current, delay) gives the model with those two values. Both falls are read half-way from
    the trip to the release. The clipped span alone gave a current 20 % too low: csa_out leaves the
    ceiling slowly while the amplifier recovers, and the model's feedback lags.
    """
    time = np.arange(0.0, span, step)
    middle = (large["restore_trip"] + large["restore_release"]) / 2

    def fall(charge, current, delay):
        voltage, _ = channel(current, delay).csa_waveform(charge * 1e-15, time)
        _, falling = crossings(time, voltage, middle)
        return (falling[0] if falling else span) - large["falls"][charge]

    current, delay = large["restore_current"], 0.0
    try:
        for _ in range(3):
            current = brentq(lambda value: fall(1000, value, delay), 0.3 * current, 3 * current, xtol=1e-10)
            if fall(200, current, 0.0) < 0:
                delay = brentq(lambda value: fall(200, current, value), 0.0, 0.5e-6, xtol=1e-10)
    except ValueError:
        raise ModelError("no restore current and delay give the transistors' falls after 1 pC and 200 fC") from None

    # the clipped plateau of aout holds the copied current, not the share
    share = large["restore_share"] * large["restore_current"] / current
    notes.append(f"restore path in the model: {current * 1e6:.3f} uA after a delay of {delay * 1e9:.0f} ns, "
                 f"{share * 100:.0f} % into pz")
    return {"restore_current": current, "restore_delay": delay, "restore_share": share}


# ----------------------------------------------------------------------------
# Discriminator trip
# ----------------------------------------------------------------------------

RAMP_UP = (2e-6, 12e-6)
RAMP_DOWN = (12e-6, 22e-6)
STEP_UP = (24e-6, 26e-6)
STEP_DOWN = (26e-6, 28e-6)
RAMPS_UP = [(at, at + 1.5e-6) for at in (28e-6, 31e-6, 34e-6, 37e-6)]        # 0.1, 0.3, 1 and 3 mV/ns
RAMPS_DOWN = [(at + 1.5e-6, at + 3e-6) for at in (28e-6, 31e-6, 34e-6, 37e-6)]
OVERDRIVE_LIMIT = 1e-9                # V s, the most overdrive integral the fit tries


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

    # Each edge: the drive's overdrive, integrated from its crossing, reaches a share, and a delay later dout turns.
    turns = {}
    for name, level, sign, spans in (("rise", rise_level, 1.0, [STEP_UP] + RAMPS_UP),
                                     ("fall", fall_level, -1.0, [STEP_DOWN] + RAMPS_DOWN)):
        edges = [(crossing(span, level), edge(span, sign > 0)) for span in spans]
        turns[name] = integrating_edge(time, sign * (source - level), edges)
    (rise_share, rise_delay, rise_worst), (fall_share, fall_delay, fall_worst) = turns["rise"], turns["fall"]
    notes.append(f"discriminator: trip {(rise_level - reference) * 1e3:+.2f} mV from vth, "
                 f"hysteresis {(rise_level - fall_level) * 1e3:.2f} mV; rise after {rise_share * 1e12:.1f} mV ns "
                 f"and {rise_delay * 1e9:.1f} ns, fall after {fall_share * 1e12:.1f} mV ns and {fall_delay * 1e9:.1f} ns "
                 f"(misfits {rise_worst * 1e9:.1f} and {fall_worst * 1e9:.1f} ns over the step and four ramps)")
    return {"threshold": threshold, "discriminator_offset": rise_level - reference,
            "hysteresis": rise_level - fall_level, "rise_delay": rise_delay, "fall_delay": fall_delay,
            "rise_overdrive": rise_share, "fall_overdrive": fall_share}


def integrating_edge(time, overdrive, edges):
    """(share in V s, delay in s, worst misfit in s) that give dout's edges from the drive's crossings.

    dout turns a delay after the overdrive, integrated from the crossing, reaches the share: on a ramp
    of slope k that takes sqrt(2 share / k), on a step of height V share / V.
    """
    def reach(share):
        times = []
        for start, _ in edges:
            after = time > start
            t = np.concatenate([[start], time[after]])
            v = np.concatenate([[0.0], overdrive[after]])
            total = np.concatenate([[0.0], np.cumsum((v[1:] + v[:-1]) / 2 * np.diff(t))])
            index = int(np.argmax(total >= share)) if share > 0 else 0
            if share > 0 and total[index] < share:
                raise ModelError("the drive's overdrive never reaches the share")
            times.append(float(np.interp(share, total[max(index - 1, 0):index + 1],
                                         t[max(index - 1, 0):index + 1])) if index else start)
        return np.array(times)

    turned = np.array([when for _, when in edges])

    def misfit(share):
        lag = turned - reach(share)
        return float(np.sum((lag - np.mean(lag)) ** 2))

    share = minimize_scalar(misfit, bounds=(0.0, OVERDRIVE_LIMIT), method="bounded",
                            options={"xatol": 1e-15}).x
    lag = turned - reach(share)
    return float(share), float(np.mean(lag)), float(np.max(np.abs(lag - np.mean(lag))))

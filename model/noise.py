# ----------------------------------------------------------------------------
# noise.py    equivalent noise charge from the model's noise densities
# ----------------------------------------------------------------------------

import numpy as np

from .channel import Channel
from .network import ModelError

ELECTRON = 1.602176634e-19
BAND = (100.0, 1e9)                  # Hz, the bench's .noise sweep


def frequencies(points_per_decade=200):
    low, high = np.log10(BAND[0]), np.log10(BAND[1])
    return np.logspace(low, high, int((high - low) * points_per_decade) + 1)


def integrate(frequency, density):
    """Integral of a one-sided spectral density over frequency, trapezoids in ln f."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 2 or frequency.shape != density.shape or np.any(np.diff(frequency) <= 0):
        raise ModelError("a spectrum needs two or more points at increasing frequencies")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ModelError("a noise density is negative or not finite")
    return float(np.trapezoid(density * frequency, np.log(frequency)))


def input_current_density(frequency, capacitance, series_white, series_flicker, parallel_white):
    """A^2/Hz at the input: i_n^2 + (2 pi f C)^2 (e_w^2 + K_f / f)."""
    omega = 2 * np.pi * np.asarray(frequency, float)
    return parallel_white + (omega * capacitance) ** 2 * (series_white + series_flicker / frequency)


def enc_electrons(frequency, transfer, peak_per_coulomb, input_density, output_density=0.0):
    """ENC in electrons: rms output noise over the output of one electron.

    transfer is the output over the input current (V/A) at each frequency; input_density the input current
    noise (A^2/Hz); output_density noise that arises after the input (V^2/Hz at the output).
    """
    if not peak_per_coulomb > 0:
        raise ModelError(f"the peak per charge must be positive, not {peak_per_coulomb}")
    power = np.abs(transfer) ** 2 * input_density + output_density
    return float(np.sqrt(integrate(frequency, power))) / (peak_per_coulomb * ELECTRON)


def channel_enc(parameters, detector_capacitance=None, parts=False):
    """ENC of the channel model, and with parts=True its series, parallel and shaper shares in electrons."""
    channel = Channel(parameters, detector_capacitance)
    frequency = frequencies()
    transfer = channel.transfer()(frequency)
    shaper = channel.shaper()(frequency)
    _, peak_per_coulomb = channel.peak()
    capacitance = channel.total_capacitance
    p = parameters
    sources = {
        "series_white": input_current_density(frequency, capacitance, p.series_white, 0.0, 0.0),
        "series_flicker": input_current_density(frequency, capacitance, 0.0, p.series_flicker, 0.0),
        "parallel": input_current_density(frequency, capacitance, 0.0, 0.0, p.parallel_white),
    }
    shares = {name: enc_electrons(frequency, transfer, peak_per_coulomb, density) for name, density in sources.items()}
    shares["shaper"] = enc_electrons(frequency, transfer, peak_per_coulomb, 0.0, p.shaper_noise * np.abs(shaper) ** 2)
    total = float(np.sqrt(sum(value ** 2 for value in shares.values())))
    return (total, shares) if parts else total

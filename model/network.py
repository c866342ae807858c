# ----------------------------------------------------------------------------
# network.py    rational transfer functions and their pulse response
# ----------------------------------------------------------------------------

import numpy as np
from scipy import signal

from pukeko import measure


class ModelError(Exception):
    pass


class Transfer:
    """H(s) = numerator(s) / denominator(s), coefficients from the highest power of s."""

    def __init__(self, numerator, denominator):
        self.numerator = _trim(numerator)
        self.denominator = _trim(denominator)
        if not np.any(self.denominator):
            raise ModelError("a transfer function needs a denominator that is not zero")

    def __mul__(self, other):
        if not isinstance(other, Transfer):
            other = Transfer([float(other)], [1.0])
        return Transfer(np.polymul(self.numerator, other.numerator),
                        np.polymul(self.denominator, other.denominator))

    __rmul__ = __mul__

    def __call__(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, float)
        return np.polyval(self.numerator, s) / np.polyval(self.denominator, s)

    def system(self):
        return signal.lti(self.numerator, self.denominator)


def _trim(coefficients):
    """Coefficients without leading zeros, so that a zero time constant drops its power of s."""
    coefficients = np.atleast_1d(np.asarray(coefficients, float))
    nonzero = np.flatnonzero(coefficients)
    return coefficients[nonzero[0]:] if nonzero.size else coefficients[-1:]


def gain(value):
    return Transfer([value], [1.0])


def pole(time):
    """1 / (1 + s tau)."""
    return Transfer([1.0], [time, 1.0])


def zero(time):
    """1 + s tau."""
    return Transfer([time, 1.0], [1.0])


def delay(time):
    """exp(-s T) as its (2, 2) Pade approximant, all-pass, good to a few degrees up to w T = 2."""
    return Transfer([time * time / 12, -time / 2, 1.0], [time * time / 12, time / 2, 1.0])


def integrator_with_decay(capacitance, time):
    """1 / (C (s + 1/tau)): a charge on C that decays with tau."""
    return Transfer([1.0 / capacitance], [1.0, 1.0 / time])


def complex_pair(frequency, quality):
    """w0^2 / (s^2 + s w0/Q + w0^2), unity at DC."""
    w0 = 2 * np.pi * frequency
    return Transfer([w0 ** 2], [1.0, w0 / quality, w0 ** 2])


def cr_rc(time, order):
    """CR-(RC)^n with equal time constants: s tau / (1 + s tau)^(n+1)."""
    return Transfer([time, 0.0], np.poly(np.full(order + 1, -1.0 / time)) * time ** (order + 1))


# ----------------------------------------------------------------------------
# Responses
# ----------------------------------------------------------------------------

def response(transfer, time, drive=None):
    """Output over time: the impulse response, or the response to a drive sampled on the same uniform grid."""
    time = np.asarray(time, float)
    if time.size < 3 or np.any(np.diff(time) <= 0):
        raise ModelError("a response needs three or more increasing times")
    system = transfer.system()
    if drive is None:
        _, output = signal.impulse(system, T=time)
    else:
        _, output, _ = signal.lsim(system, np.asarray(drive, float), time, interp=True)
    return np.asarray(output, float)


def peak(time, output):
    """(time, value) of the highest point, refined by a parabola through its neighbours."""
    try:
        return measure.peak(np.asarray(time), np.asarray(output), time[0], time[-1])
    except measure.MeasurementError as error:
        raise ModelError(f"the response has no inner peak: {error}") from None


crossings = measure.edges

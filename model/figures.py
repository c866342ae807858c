# ----------------------------------------------------------------------------
# figures.py    linearity, threshold and time-over-threshold curves of the model
# ----------------------------------------------------------------------------

import numpy as np

from pukeko import measure

from .channel import FEMTO

LINEARITY_CHARGES = [1, 2, 5, 10, 20, 30, 40, 50, 60, 70, 80]     # fC, as the linearity bench
LINEAR_RANGE = 60.0                                               # fC


def peak_heights(channel, charges):
    """aout peak less its baseline in V for each charge in fC."""
    return np.array([channel.peak_height(charge * FEMTO) for charge in charges])


def inl_percent(channel, charges=LINEARITY_CHARGES):
    """(INL over 1 to 60 fC, INL over every charge), in percent of the largest peak of each range."""
    charges = np.asarray(charges, float)
    heights = peak_heights(channel, charges)
    inside = charges <= LINEAR_RANGE
    return measure.inl_percent(charges[inside], heights[inside])[0], measure.inl_percent(charges, heights)[0]


def time_over_threshold(channel, charges):
    """dout's high time in s for each charge in fC."""
    return np.array([channel.time_over_threshold(charge * FEMTO) for charge in charges])

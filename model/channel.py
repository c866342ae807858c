# ----------------------------------------------------------------------------
# channel.py    charge amplifier, pole-zero network, shaper and discriminator
# ----------------------------------------------------------------------------

import math

import numpy as np

from .network import ModelError, Transfer, complex_pair, crossings, delay, gain, peak, pole, response

FEMTO = 1e-15


class Channel:
    """The readout channel from its block parameters, at one detector capacitance."""

    def __init__(self, parameters, detector_capacitance=None):
        self.p = parameters
        self.detector = parameters.detector_capacitance if detector_capacitance is None else detector_capacitance
        if self.detector < 0:
            raise ModelError(f"the detector capacitance must not be negative, not {self.detector}")

    # ------------------------------------------------------------------------
    # Charge amplifier
    # ------------------------------------------------------------------------
    # Feedback factor beta = Cf / Ct. The conveyor returns v / R_f to in a
    # time tau_c late, so the feedback admittance is s Cf' + 1 / (R_f (1 + s tau_c))
    # and the closed loop is
    #   csa_out / I_in = (1 + s tau_c) / (Cf' (s^2 tau_c + s + 1/tau_f))
    #                    / (1 + s tau_r + s^2 tau_r tau_2) exp(-s T_a)
    # with Cf' = Cf (1 + 1/(beta A0)), tau_f = R_f Cf' and tau_r = 1/(beta w_u).

    @property
    def total_capacitance(self):
        return self.detector + self.p.input_capacitance

    @property
    def beta(self):
        return self.p.feedback_capacitance / self.total_capacitance

    @property
    def effective_feedback(self):
        return self.p.feedback_capacitance * (1 + 1 / (self.beta * self.p.open_loop_gain))

    @property
    def rise_time(self):
        return 1 / (self.beta * 2 * math.pi * self.p.unity_gain_frequency)

    @property
    def feedback_resistance(self):
        """R_f of the conveyor's DC loop, so that Cf' R_f = tau_f."""
        return self.p.decay_time / self.effective_feedback

    def rise(self):
        return (Transfer([1.0], [self.rise_time * self.p.second_pole_time, self.rise_time, 1.0])
                * delay(self.p.csa_delay))

    def csa(self):
        rise = self.rise()
        tau_c = self.p.conveyor_time
        decay = Transfer(np.array([tau_c, 1.0]) / self.effective_feedback, [tau_c, 1.0, 1.0 / self.p.decay_time])
        return decay * rise

    # ------------------------------------------------------------------------
    # Conveyor and pole-zero network
    # ------------------------------------------------------------------------
    # pz collects s Cz v + M v / (R_f (1 + s tau_c)) from csa_out: out2 copies
    # the conveyor's current with its lag. That puts the zeros
    #   tau_c s^2 + s + w_z,  w_z = M / ((Cz/Cf) tau_f)
    # on the csa_out poles and cancels them when M = Cz/Cf. The Sallen-Key
    # input loads pz, so pz and the Sallen-Key stage form one network:
    #   aout / csa_out = k G (tau_c s^2 + s + w_z) / ((1 + s tau_c) (s + 1/tau_pz)) D(s)
    #                    * w0^2 / (s^2 + s w0/Q + w0^2) / ((1 + s tau_a) (1 + s tau_lp)) exp(-s T_s)
    # A share e of the signal reaches aout tau_s late, a doublet that the ac
    # runs show between csa_out and aout, refitted to the 20 fC pulse's fall:
    #   D(s) = 1 + e / (1 + s tau_s)
    # A current i that out2 copies beside its M v / R_f reaches aout as a
    # voltage R_f i would through the w_z term.

    @property
    def zero_time(self):
        return self.p.cz_over_cf * self.p.decay_time / self.p.conveyor_ratio

    def settling(self):
        tau_s, share = self.p.settle_time, self.p.settle_share
        return Transfer([tau_s, 1.0 + share], [tau_s, 1.0])

    def pole_zero(self):
        tau_c = self.p.conveyor_time
        return (gain(self.p.pz_gain) * Transfer([tau_c, 1.0, 1.0 / self.zero_time], [1.0, 1.0 / self.p.pz_time])
                * pole(tau_c) * self.settling())

    def shaper(self):
        """The Sallen-Key pair, the op-amp's pole, the RC low-pass and the delay."""
        return (gain(self.p.shaper_gain) * complex_pair(self.p.shaper_frequency, self.p.shaper_q)
                * pole(self.p.amplifier_time) * pole(self.p.lowpass_time) * delay(self.p.shaper_delay))

    def copied(self):
        """aout over R_f times a current that out2 copies into pz."""
        return gain(self.p.pz_gain / self.zero_time) * Transfer([1.0], [1.0, 1.0 / self.p.pz_time]) * self.shaper()

    def transfer(self):
        """aout over the input current, in V/A; its impulse response is aout per coulomb."""
        return self.csa() * self.pole_zero() * self.shaper()

    # ------------------------------------------------------------------------
    # Small pulses
    # ------------------------------------------------------------------------

    def impulse(self, span=2e-6, step=0.25e-9):
        time = np.arange(0.0, span, step)
        return time, response(self.transfer(), time)

    def peak(self):
        """(peaking time in s, aout per coulomb in V/C) of the linear channel."""
        return peak(*self.impulse())

    def gain_mv_per_fc(self):
        return self.peak()[1] * FEMTO * 1e3

    # ------------------------------------------------------------------------
    # Large pulses: clipping of csa_out, the restore path and aout's ceiling
    # ------------------------------------------------------------------------
    # The charge q left at the input is drained by the feedback:
    #   dq/dt = -(i_f + I_restore [restoring]),  i_f = v / R_f, tau_c late
    # while csa_out v follows min(u (1 + a u), V_ceiling), u = q / Cf', through
    # the rise of the loop. The restore path starts once csa_out has stood
    # above V_trip for its delay and stops below V_release; out2 copies the share k of its current into pz. aout is the
    # network's response y to both, expanded to y (1 + b y) and clipped.

    def csa_waveform(self, charge, time):
        """(csa_out less its baseline, restore current) over a uniform time grid."""
        step = time[1] - time[0]
        rise_state = self.rise().system().to_ss()
        a, b, c = rise_state.A, rise_state.B[:, 0], rise_state.C[0]
        propagate = _discrete(a, step)
        state = np.zeros(a.shape[0])
        remaining, output, restore = charge, np.zeros_like(time), np.zeros_like(time)
        resistance, capacitance = self.feedback_resistance, self.effective_feedback
        follow = 1 - math.exp(-step / self.p.conveyor_time) if self.p.conveyor_time > 0 else 1.0
        feedback, restoring, above = 0.0, False, 0.0
        for index in range(time.size):
            linear = remaining / capacitance
            target = min(linear * (1 + self.p.csa_quadratic * linear), self.p.csa_ceiling)
            state = propagate[0] @ state + propagate[1] @ b * target
            voltage = float(c @ state)
            output[index] = voltage
            feedback += (voltage / resistance - feedback) * follow
            above = above + step if voltage >= self.p.restore_trip else 0.0
            restoring = above > self.p.restore_delay or (restoring and voltage > self.p.restore_release)
            restore[index] = self.p.restore_current if restoring else 0.0
            remaining = max(remaining - (feedback + restore[index]) * step, 0.0)
        return output, restore

    def aout_waveform(self, charge, span=3e-6, step=0.5e-9):
        """(time, aout less its baseline) for a charge in coulombs delivered at t = 0."""
        time = np.arange(0.0, span, step)
        csa_out, restore = self.csa_waveform(charge, time)
        linear = response(self.pole_zero() * self.shaper(), time, csa_out)
        if np.any(restore) and self.p.restore_share != 0:
            linear += response(self.copied(), time, restore * self.feedback_resistance * self.p.restore_share)
        aout = linear * (1 + self.p.aout_quadratic * linear)
        return time, np.minimum(aout, self.p.aout_ceiling)

    def peak_height(self, charge):
        return peak(*self.aout_waveform(charge))[1]

    # ------------------------------------------------------------------------
    # Discriminator
    # ------------------------------------------------------------------------

    def trip_level(self):
        """aout less its baseline at which dout rises."""
        return self.p.threshold + self.p.discriminator_offset - self.p.aout_offset

    def threshold_fc(self):
        return self.trip_level() / (self.gain_mv_per_fc() * 1e-3)

    def time_over_threshold(self, charge, span=20e-6, step=1e-9):
        """dout's high time in s for a charge in coulombs; zero below the threshold.

        dout turns once the overdrive past the trip (on the way up) or past the release level (on the
        way down), integrated from its crossing, reaches its share, and a delay later.
        """
        time, aout = self.aout_waveform(charge, span, step)
        level = self.trip_level()
        rising, _ = crossings(time, aout, level)
        rise = _turn(time, aout - level, rising, self.p.rise_overdrive)
        if rise is None:
            return 0.0
        release = level - self.p.hysteresis
        _, falling = crossings(time, aout, release)
        fall = _turn(time, release - aout, [when for when in falling if when > rise], self.p.fall_overdrive)
        if fall is None:
            raise ModelError(f"aout stays above the release level for {span * 1e6:g} us after {charge / FEMTO:g} fC")
        return fall - rise + self.p.fall_delay - self.p.rise_delay


def _turn(time, overdrive, starts, share):
    """First moment after one of the crossings at which the overdrive, integrated from it, reaches the share."""
    for start in starts:
        after = time > start
        t = np.concatenate([[start], time[after]])
        v = np.concatenate([[0.0], overdrive[after]])
        total = np.concatenate([[0.0], np.cumsum((v[1:] + v[:-1]) / 2 * np.diff(t))])
        if share <= 0:
            return start
        reached = np.flatnonzero(total >= share)
        if reached.size:
            index = reached[0]
            return float(np.interp(share, total[index - 1:index + 1], t[index - 1:index + 1]))
    return None


def _discrete(a, step):
    """Zero-order-hold propagators (exp(A T), A^-1 (exp(A T) - 1)) of dx/dt = A x + B u."""
    from scipy.linalg import expm
    size = a.shape[0]
    block = np.zeros((2 * size, 2 * size))
    block[:size, :size], block[:size, size:] = a, np.eye(size)
    exponent = expm(block * step)
    return exponent[:size, :size], exponent[:size, size:]

# ----------------------------------------------------------------------------
# test_model.py    known answers of the channel model
# ----------------------------------------------------------------------------

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from model import fit, parameters
from pukeko import measure
from model.channel import FEMTO, Channel
from model.figures import inl_percent
from model.network import ModelError, Transfer, cr_rc, peak, response
from model.noise import ELECTRON, enc_electrons, frequencies, input_current_density

CASES = Path(__file__).parent / "cases"
TAU = 50e-9
FEEDBACK = 100e-15


@pytest.fixture
def ideal():
    return parameters.load(CASES / "model_ideal.json")


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def test_reads_every_parameter(ideal):
    assert ideal.corner == "ideal"
    assert ideal.pz_time == pytest.approx(50e-9)


@pytest.mark.parametrize("name, words", [("model_absent.json", "no such parameter file"),
                                         ("model_garbled.json", "not a JSON file"),
                                         ("model_missing.json", "missing shaper_q"),
                                         ("model_text_value.json", "pz_time must be a finite number")])
def test_bad_parameter_files_fail(name, words):
    with pytest.raises(parameters.ParameterError, match=words):
        parameters.load(CASES / name)


def test_saved_file_reads_back(ideal, tmp_path):
    parameters.save(ideal, tmp_path / "tt.json")
    assert parameters.load(tmp_path / "tt.json") == ideal


# ----------------------------------------------------------------------------
# Pulse shape
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, 2, 4])
def test_cr_rc_peak(order):
    """(1/Cf) tau / (1 + s tau)^(n+1) peaks at n tau with n^n e^-n / n! / Cf."""
    network = Transfer([TAU / FEEDBACK], (cr_rc(TAU, order).denominator))
    time = np.arange(0, 20 * TAU, TAU / 200)
    when, value = peak(time, response(network, time))
    assert when == pytest.approx(order * TAU, rel=1e-3)
    assert value == pytest.approx(order ** order * math.exp(-order) / math.factorial(order) / FEEDBACK, rel=1e-4)


def test_ideal_channel_peak(ideal):
    """pz cancels the decay; the rest is (k G / Cf) tau / (1 + s tau)^3, peaking at 2 tau with 2 e^-2 k G / Cf."""
    channel = Channel(ideal)
    when, per_coulomb = channel.peak()
    assert when == pytest.approx(2 * TAU, rel=2e-3)
    assert per_coulomb == pytest.approx(0.5 * 3.0 * 2 * math.exp(-2) / FEEDBACK, rel=2e-3)
    assert channel.peak_height(20 * FEMTO) == pytest.approx(20 * FEMTO * per_coulomb, rel=2e-3)


def test_pole_zero_mismatch_moves_the_tail(ideal):
    """out2 short of Cz/Cf leaves the pz zero below the decay and the tail under the baseline; long, above it.

    A 10 % mismatch leaves a tail of about 0.6 % of the peak in either direction.
    """
    def tail(ratio):
        time, shape = Channel(dataclasses.replace(ideal, decay_time=2e-6, conveyor_ratio=ratio)).impulse(10e-6, 2e-9)
        late = shape[time > 1e-6]
        return np.min(late) / np.max(shape), np.max(late) / np.max(shape)

    assert abs(tail(10.0)[0]) < 1e-5
    assert -0.008 < tail(9.0)[0] < -0.004
    assert 0.004 < tail(11.0)[1] < 0.008 and tail(11.0)[0] > -1e-5


def test_conveyor_lag_cancels_at_pz(ideal):
    """out2 copies the conveyor's lag, so with M = Cz/Cf the lagged csa_out decay leaves no tail."""
    lagged = dataclasses.replace(ideal, decay_time=2e-6, conveyor_time=0.5e-6)
    time, shape = Channel(lagged).impulse(10e-6, 2e-9)
    assert np.max(np.abs(shape[time > 1e-6])) / np.max(shape) < 1e-5


def test_late_share_tail(ideal):
    """D(s) = 1 + e / (1 + s tau_s) leaves (k G / Cf) e tau_p / (tau_s - tau_p) H(-1/tau_s) exp(-t / tau_s)."""
    share, settle = 0.1, 1e-6
    channel = Channel(dataclasses.replace(ideal, settle_share=share, settle_time=settle))
    time, shape = channel.impulse(8e-6, 2e-9)
    w0 = 2 * math.pi * ideal.shaper_frequency
    pair = w0 ** 2 / (settle ** -2 - w0 / (ideal.shaper_q * settle) + w0 ** 2)
    amplitude = (ideal.pz_gain * ideal.shaper_gain / FEEDBACK * share * ideal.pz_time / (settle - ideal.pz_time)
                 * pair)
    for when in (3e-6, 6e-6):
        assert np.interp(when, time, shape) == pytest.approx(amplitude * math.exp(-when / settle), rel=2e-3)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [2, 3, 4])
def test_cr_rc_series_white_enc(order):
    """ENC^2 = e^2 C^2 (n! e^n / n^n)^2 / (q^2 2 pi tau) * sqrt(pi) Gamma(n - 1/2) / (4 Gamma(n + 1)).

    CR-RC (n = 1) is left out: its output noise falls only as 1/f^2, and the 1 GHz end of the band cuts 0.4 %.
    """
    white, capacitance = 1e-18, 25e-12
    frequency = frequencies()
    transfer = cr_rc(TAU, order)(frequency) / (2j * np.pi * frequency * FEEDBACK)
    per_coulomb = order ** order * math.exp(-order) / math.factorial(order) / FEEDBACK
    density = input_current_density(frequency, capacitance, white, 0.0, 0.0)
    integral = math.sqrt(math.pi) * math.gamma(order - 0.5) / (4 * math.gamma(order + 1))
    expected = math.sqrt(white * capacitance ** 2 * integral / (2 * math.pi * TAU)) \
        * math.factorial(order) * math.exp(order) / order ** order / ELECTRON
    assert enc_electrons(frequency, transfer, per_coulomb, density) == pytest.approx(expected, rel=2e-3)


def test_enc_grows_with_capacitance(ideal):
    from model.noise import channel_enc
    low, high = channel_enc(ideal, 10e-12), channel_enc(ideal, 40e-12)
    # Series white noise alone: ENC follows the total capacitance, 15 against 45 pF.
    assert high / low == pytest.approx(45 / 15, rel=0.02)


# ----------------------------------------------------------------------------
# Linearity, threshold and time over threshold
# ----------------------------------------------------------------------------

def test_inl_of_a_clipped_amplifier(ideal):
    """csa_out clipped at 0.5 V: peaks follow min(Q, 50 fC), whose line fit has a known worst residual."""
    clipped = Channel(dataclasses.replace(ideal, csa_ceiling=0.5))
    charges = np.array([1, 2, 5, 10, 20, 30, 40, 50, 60, 70, 80], float)
    heights = np.minimum(charges, 50.0)

    def worst(selected):
        slope, offset = np.polyfit(charges[selected], heights[selected], 1)
        residual = heights[selected] - (offset + slope * charges[selected])
        return np.max(np.abs(residual)) / np.max(heights[selected]) * 100

    inl, inl80 = inl_percent(clipped)
    assert inl == pytest.approx(worst(charges <= 60), abs=0.1)
    assert inl80 == pytest.approx(worst(charges <= 80), abs=0.1)
    assert inl_percent(Channel(ideal))[1] < 0.01


def test_threshold_in_charge(ideal):
    """The trip at aout is vth - vref plus the comparator's offset less the baseline's."""
    channel = Channel(dataclasses.replace(ideal, discriminator_offset=0.002, aout_offset=0.005))
    gain = channel.gain_mv_per_fc() * 1e-3
    assert channel.threshold_fc() == pytest.approx((0.030 + 0.002 - 0.005) / gain, rel=1e-6)


def test_time_over_threshold(ideal):
    """For h (t/tau)^2 e^(-t/tau) the trip and release times solve the same equation; delays add."""
    channel = Channel(ideal)
    charge = 20 * FEMTO
    _, per_coulomb = channel.peak()
    scale = charge * per_coulomb / (4 * math.exp(-2))            # height of (t/tau)^2 e^(-t/tau)
    from scipy.optimize import brentq

    def cross(level, low, high):
        return brentq(lambda t: scale * (t / TAU) ** 2 * math.exp(-t / TAU) - level, low, high)

    start = cross(ideal.threshold, 1e-12, 2 * TAU)
    stop = cross(ideal.threshold - ideal.hysteresis, 2 * TAU, 40 * TAU)
    expected = stop - start + ideal.fall_delay - ideal.rise_delay
    assert channel.time_over_threshold(charge) == pytest.approx(expected, abs=2e-9)
    assert channel.time_over_threshold(1 * FEMTO) == 0.0


# ----------------------------------------------------------------------------
# Delays, non-linearity and the restore path
# ----------------------------------------------------------------------------

def test_delays_move_the_peak_alone(ideal):
    """A delay of the loop and one of the network add to the peaking time and leave the height."""
    plain = Channel(ideal).peak()
    delayed = Channel(dataclasses.replace(ideal, csa_delay=1e-9, shaper_delay=3e-9)).peak()
    assert delayed[0] - plain[0] == pytest.approx(4e-9, abs=0.2e-9)
    assert delayed[1] == pytest.approx(plain[1], rel=1e-3)


@pytest.mark.parametrize("quadratic", [0.05, -0.05])
def test_aout_quadratic(ideal, quadratic):
    """y (1 + b y): the 80 fC peak moves by b times its linear height, either way."""
    linear = Channel(ideal).peak_height(80 * FEMTO)
    bent = Channel(dataclasses.replace(ideal, aout_quadratic=quadratic)).peak_height(80 * FEMTO)
    assert bent / linear - 1 == pytest.approx(quadratic * linear, rel=1e-3)


def test_restore_path_drains_at_its_current(ideal):
    """Above the trip, past its delay, csa_out falls at I_r / Cf' until the release."""
    current, delay = 1e-6, 50e-9
    channel = Channel(dataclasses.replace(ideal, restore_trip=1.0, restore_release=0.5, restore_current=current,
                                          restore_delay=delay))
    time = np.arange(0.0, 1e-6, 0.5e-9)
    voltage, restore = channel.csa_waveform(200 * FEMTO, time)
    start = time[np.argmax(restore > 0)]
    assert start == pytest.approx(delay, abs=2e-9)
    falling = (time > start + 20e-9) & (voltage > 0.6)
    slope = np.polyfit(time[falling], voltage[falling], 1)[0]
    assert -slope == pytest.approx(current / channel.effective_feedback, rel=0.02)
    assert voltage[-1] == pytest.approx(0.5, abs=0.01)
    assert channel.csa_waveform(90 * FEMTO, time)[1].max() == 0.0


# ----------------------------------------------------------------------------
# The transistors' time over threshold at small charges
# ----------------------------------------------------------------------------

def pulse_file(folder, widths, extra=None):
    """dout of the pulse deck: one pulse of each width after each small charge, at 3.3 V."""
    time = np.arange(0.0, 43e-6, 1e-9)
    dout = np.zeros_like(time)
    for charge, at in fit.TOT_SMALL.items():
        dout[(time >= at + 50e-9) & (time < at + 50e-9 + widths[charge])] = 3.3
    if extra is not None:
        dout[(time >= extra) & (time < extra + 20e-9)] = 3.3
    np.savetxt(folder / "pulse.dat", np.column_stack([time, dout]), header=" time v(dout)", comments="")


def test_small_time_over_threshold(tmp_path):
    widths = {5: 120e-9, 20: 300e-9, 50: 450e-9}
    pulse_file(tmp_path, widths)
    tot = fit.small_tot(tmp_path, [])
    assert list(tot) == [5, 20, 50]
    for charge, width in widths.items():
        assert tot[charge] == pytest.approx(width, abs=1.1e-9)


def test_second_dout_pulse_fails(tmp_path):
    pulse_file(tmp_path, {5: 120e-9, 20: 300e-9, 50: 450e-9}, extra=fit.TOT_SMALL[20] + 1e-6)
    with pytest.raises(ModelError):
        fit.small_tot(tmp_path, [])


# ----------------------------------------------------------------------------
# The discriminator's integrated overdrive
# ----------------------------------------------------------------------------

def test_edges_of_ramps_and_a_step_give_share_and_delay():
    """On a ramp of slope k dout turns sqrt(2 share / k) after the crossing, on a step of V share / V, plus the delay."""
    share, delay = 28e-12, 8e-9
    time = np.arange(0.0, 10e-6, 0.1e-9)
    overdrive = np.full_like(time, -0.02)
    edges = []
    for index, slope in enumerate([0.1e6, 0.3e6, 1e6, 3e6]):              # V/s: 0.1 to 3 mV/ns
        start = 1e-6 + 2e-6 * index
        ramp = (time >= start - 0.5e-6) & (time < start + 0.5e-6)
        overdrive[ramp] = slope * (time[ramp] - start)
        edges.append((start, start + math.sqrt(2 * share / slope) + delay))
    step = time >= 9e-6
    overdrive[step] = 0.02
    edges.append((9e-6, 9e-6 + share / 0.02 + delay))
    found_share, found_delay, worst = fit.integrating_edge(time, overdrive, edges)
    assert found_share == pytest.approx(share, rel=0.02)
    assert found_delay == pytest.approx(delay, abs=0.2e-9)
    assert worst < 0.3e-9


def test_fall_overdrive_lengthens_the_time_over_threshold(ideal):
    """The fall's overdrive integral moves dout's fall by sqrt(2 share / k), k aout's slope at the release level."""
    channel = Channel(ideal)
    share = 20e-12
    slow = Channel(dataclasses.replace(ideal, fall_overdrive=share))
    time, aout = channel.aout_waveform(20 * FEMTO, 20e-6, 1e-9)
    _, falling = measure.edges(time, aout, ideal.threshold - ideal.hysteresis)
    slope = -np.interp(falling[0], time, np.gradient(aout, time))
    added = slow.time_over_threshold(20 * FEMTO) - channel.time_over_threshold(20 * FEMTO)
    assert added == pytest.approx(math.sqrt(2 * share / slope), rel=0.05)


def test_time_over_threshold_against_the_transistors():
    from model import curves
    modelled = np.array([(550e-9 if charge == 100 else 200e-9) for charge in curves.TOT_CHARGES])
    results = {"tt": (None, {"tot": [{"charge_fc": 100.0, "tot_ns": 500.0}, {"charge_fc": 5.0, "tot_ns": 250.0}]},
                      {"tot": modelled})}
    assert curves.tot_errors(results) == {5.0: {"tt": pytest.approx(-20.0)}, 100.0: {"tt": pytest.approx(10.0)}}
    results["tt"][1]["tot"].append({"charge_fc": 7.0, "tot_ns": 300.0})
    with pytest.raises(curves.CurveError):
        curves.tot_errors(results)


def test_late_share_from_the_20_fc_fall(ideal, tmp_path):
    """A pulse that the model itself gives with a late share of 15 % after 300 ns gives that pair back."""
    def channel(share, settle):
        return Channel(dataclasses.replace(ideal, settle_share=share, settle_time=settle))

    pulse_time, pulse = channel(0.15, 300e-9).aout_waveform(fit.PULSE_CHARGE, 4e-6, 0.5e-9)
    time = np.concatenate([np.arange(0.0, fit.PULSE_AT, 10e-9), fit.PULSE_AT + pulse_time[1:]])
    aout = 0.8 + np.concatenate([np.zeros(time.size - pulse_time.size + 1), pulse[1:]])
    np.savetxt(tmp_path / "pulse.dat", np.column_stack([time, aout]), header=" time v(aout)", comments="")
    found = fit.late_share(tmp_path, channel, [0.2, 600e-9], [])
    assert found["settle_share"] == pytest.approx(0.15, rel=0.02)
    assert found["settle_time"] == pytest.approx(300e-9, rel=0.02)


def test_small_charge_without_dout_pulse_is_left_out(tmp_path):
    pulse_file(tmp_path, {5: 0.0, 20: 300e-9, 50: 450e-9})
    notes = []
    tot = fit.small_tot(tmp_path, notes)
    assert list(tot) == [20, 50]
    assert any("no dout pulse after 5 fC" in line for line in notes)

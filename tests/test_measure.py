# ----------------------------------------------------------------------------
# test_measure.py    known answers of the measurement code
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from pukeko import measure
from pukeko.measure import MeasurementError

CASES = Path(__file__).parent / "cases"


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

def test_reads_columns_by_name():
    data = measure.read_table(CASES / "good.dat")
    assert list(data) == ["time", "v(aout)"]
    assert data["v(aout)"][2] == pytest.approx(0.82)


@pytest.mark.parametrize("name", ["empty.dat", "header_only.dat", "garbled.dat", "short_row.dat", "backwards.dat", "missing.dat"])
def test_bad_files_fail(name):
    with pytest.raises(MeasurementError):
        measure.read_table(CASES / name)


def test_reads_rawfile_names_with_spaces():
    data = measure.read_raw(CASES / "rawfile_noise.txt")
    assert list(data) == ["frequency", "onoise_spectrum", "onoise_n.x1.nr1_body thermal noise"]
    assert data["frequency"] == pytest.approx([1e2, 1e3, 1e4])
    assert data["onoise_n.x1.nr1_body thermal noise"] == pytest.approx([1e-8, 1e-8, 5e-9])


@pytest.mark.parametrize("name", ["rawfile_cut.txt", "rawfile_complex.txt", "good.dat", "missing.txt"])
def test_bad_rawfiles_fail(name):
    with pytest.raises(MeasurementError):
        measure.read_raw(CASES / name)


def test_missing_column_fails():
    with pytest.raises(MeasurementError, match="no column"):
        measure.column(measure.read_table(CASES / "good.dat"), "v(dout)")


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def lorentzian(frequency, white, corner):
    return np.sqrt(white / (1 + (frequency / corner) ** 2))


def test_noise_of_a_single_pole_spectrum():
    # S = S0 / (1 + (f/fc)^2) integrates to S0 fc (atan(f2/fc) - atan(f1/fc)).
    white, corner = 4e-16, 1e6
    frequency = np.logspace(1, 10, 1801)
    expected = math.sqrt(white * corner * (math.atan(1e10 / corner) - math.atan(10 / corner)))
    assert measure.integrated_noise(frequency, lorentzian(frequency, white, corner)) == pytest.approx(expected, rel=1e-3)


def test_noise_of_kt_over_c():
    # An RC low-pass carries kT/C in all, whatever R is.
    boltzmann, kelvin, resistance, capacitance = 1.380649e-23, 300.15, 62e3, 150e-15
    frequency = np.logspace(0, 13, 2601)
    density = lorentzian(frequency, 4 * boltzmann * kelvin * resistance, 1 / (2 * math.pi * resistance * capacitance))
    assert measure.integrated_noise(frequency, density) == pytest.approx(math.sqrt(boltzmann * kelvin / capacitance), rel=1e-3)


def test_enc_scales_with_gain():
    frequency = np.logspace(3, 9, 601)
    density = np.full_like(frequency, 1e-8)
    rms = measure.integrated_noise(frequency, density)
    # 10 mV/fC is 1.602 uV per electron.
    assert measure.enc_electrons(frequency, density, 10e-3) == pytest.approx(rms / 1.602176634e-6, rel=1e-9)
    assert measure.enc_electrons(frequency, density, 20e-3) == pytest.approx(rms / 3.204353268e-6, rel=1e-9)


@pytest.mark.parametrize("frequency,density,gain", [
    ([1e3], [1e-8], 1e-2),
    ([1e3, 1e4], [1e-8], 1e-2),
    ([1e4, 1e3], [1e-8, 1e-8], 1e-2),
    ([1e3, 1e4], [1e-8, -1e-8], 1e-2),
    ([1e3, 1e4], [1e-8, float("nan")], 1e-2),
    ([1e3, 1e4], [1e-8, 1e-8], 0.0),
    ([1e3, 1e4], [1e-8, 1e-8], -1e-2),
])
def test_bad_spectra_fail(frequency, density, gain):
    with pytest.raises(MeasurementError):
        measure.enc_electrons(np.array(frequency), np.array(density), gain)


# ----------------------------------------------------------------------------
# Pulse shape
# ----------------------------------------------------------------------------

def cr_rc(time, start, tau, order, height, level=0.8):
    """CR-RC^n pulse of the given height, which peaks n tau after its start."""
    x = np.clip(time - start, 0, None) / tau
    return level + height * (x / order) ** order * np.exp(order - x)


@pytest.mark.parametrize("order", [1, 2, 4])
def test_peaking_time_of_cr_rc(order):
    tau, start = 25e-9, 10e-6
    time = np.arange(0, 14e-6, 1e-9)
    signal = cr_rc(time, start, tau, order, 0.234)
    peaking, height = measure.peaking_time(time, signal, start, start + 2e-6)
    assert peaking == pytest.approx(order * tau, rel=2e-3)
    assert height == pytest.approx(0.234, rel=1e-4)


def test_peaking_time_on_an_uneven_grid():
    start, tau = 10e-6, 30e-9
    time = np.unique(np.concatenate([np.arange(0, 14e-6, 7e-9), np.arange(start, start + 0.3e-6, 0.37e-9)]))
    peaking, _ = measure.peaking_time(time, cr_rc(time, start, tau, 3, 0.1), start, start + 2e-6)
    assert peaking == pytest.approx(90e-9, rel=2e-3)


@pytest.mark.parametrize("first,second", [(0.3, 0.1), (0.1, 0.3)])
def test_peak_picks_the_higher_of_two(first, second):
    time = np.arange(0, 4e-6, 1e-9)
    signal = cr_rc(time, 1e-6, 20e-9, 2, first, 0) + cr_rc(time, 2e-6, 20e-9, 2, second, 0)
    when, value = measure.peak(time, signal, 0.5e-6, 3.5e-6)
    assert value == pytest.approx(max(first, second), rel=1e-3)
    assert when == pytest.approx((1e-6 if first > second else 2e-6) + 40e-9, abs=0.5e-9)


def test_negative_pulse_fails():
    time = np.arange(0, 14e-6, 1e-9)
    signal = 1.6 - cr_rc(time, 10e-6, 25e-9, 2, 0.2)
    with pytest.raises(MeasurementError):
        measure.peaking_time(time, signal, 10e-6, 12e-6)


def bipolar(time, start, tau, level, height, depth):
    """A unipolar CR-RC^2 pulse followed by a slow negative lobe of known depth."""
    lobe = -depth * cr_rc(time, start, 20 * tau, 1, 1, 0)
    return cr_rc(time, start, tau, 2, height, level) + lobe


def test_undershoot_of_a_bipolar_pulse():
    time = np.arange(0, 40e-6, 1e-9)
    start, level = 10e-6, 0.8
    signal = bipolar(time, start, 25e-9, level, 0.2, 0.004)
    peaking, height = measure.peaking_time(time, signal, start, start + 2e-6)
    undershoot = measure.undershoot_percent(time, signal, start + peaking, height, level, start + peaking + 20e-6)
    deepest = level - signal[time > start + peaking].min()
    assert deepest == pytest.approx(0.004, rel=0.02)
    assert undershoot == pytest.approx(deepest / height * 100, rel=1e-6)
    assert 1.5 < undershoot < 2.5


@pytest.mark.parametrize("depths", [(0.002, 0.006), (0.006, 0.002)])
def test_undershoot_picks_the_deeper_dip(depths):
    time = np.arange(0, 30e-6, 2e-9)
    level, height = 0.8, 0.2
    signal = cr_rc(time, 1e-6, 25e-9, 2, height, level)
    signal -= depths[0] * np.exp(-((time - 5e-6) / 0.5e-6) ** 2) + depths[1] * np.exp(-((time - 15e-6) / 0.5e-6) ** 2)
    undershoot = measure.undershoot_percent(time, signal, 1.05e-6, height, level, 25e-6)
    assert undershoot == pytest.approx(0.006 / height * 100, rel=1e-3)


def test_no_undershoot_is_zero():
    time = np.arange(0, 30e-6, 2e-9)
    signal = cr_rc(time, 1e-6, 25e-9, 2, 0.2)
    assert measure.undershoot_percent(time, signal, 1.05e-6, 0.2, 0.8, 25e-6) == 0


# ----------------------------------------------------------------------------
# Ringing
# ----------------------------------------------------------------------------

def ringing(amplitude, periods=10, frequency=2.5e6):
    time = np.arange(0, periods / frequency + 1e-9, 1e-9)
    return time, 0.8 + amplitude * np.sin(2 * np.pi * frequency * time)


@pytest.mark.parametrize("sign", [1, -1])
def test_swings_of_a_steady_ringing(sign):
    # Ten periods: the rise to the first peak is the approach, then 19 half periods and the last quarter.
    time, signal = ringing(0.1)
    assert measure.swing_count(time, sign * signal, 0, time[-1], 0.05) == 20


def test_swings_under_the_threshold_are_not_counted():
    time, signal = ringing(0.02)
    assert measure.swing_count(time, signal, 0, time[-1], 0.05) == 0


def test_swings_of_a_decaying_ringing():
    # Turns of 0.4, 0.3, 0.2, 0.1 and 0.04 V after a fall of 1 V: four above 50 mV, two above 0.25 V.
    levels = [1.0, 0.0, 0.4, 0.1, 0.3, 0.2, 0.24]
    time = np.linspace(0, 7e-6, 701)
    signal = np.interp(time, np.linspace(0, 7e-6, len(levels)), levels)
    assert measure.swing_count(time, signal, 0, 7e-6, 0.05) == 4
    assert measure.swing_count(time, signal, 0, 7e-6, 0.25) == 2


def test_a_settling_step_has_one_swing():
    time = np.linspace(0, 20e-6, 2001)
    signal = 0.8 - 0.7 * np.exp(-time / 2e-6) + 0.02 * np.exp(-((time - 8e-6) / 2e-6) ** 2)
    signal[0] = 2.9
    assert measure.swing_count(time, signal, 0, 20e-6, 0.05) == 1


@pytest.mark.parametrize("threshold", [0, -0.05])
def test_swings_need_a_positive_threshold(threshold):
    time, signal = ringing(0.1)
    with pytest.raises(MeasurementError):
        measure.swing_count(time, signal, 0, time[-1], threshold)


def test_swings_of_a_garbled_signal_fail():
    time, signal = ringing(0.1)
    signal[100] = np.nan
    with pytest.raises(MeasurementError):
        measure.swing_count(time, signal, 0, time[-1], 0.05)
    with pytest.raises(MeasurementError):
        measure.swing_count(time, signal, time[-1] + 1e-6, time[-1] + 2e-6, 0.05)


def test_a_column_that_the_table_lacks_fails():
    data = measure.read_table(CASES / "good.dat")
    with pytest.raises(MeasurementError, match="no column"):
        measure.column(data, "v(xchannel.csa_out)")


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

def test_inl_of_a_parabola():
    # y = x^2 on 0, 1, 2: the best line is 2x - 1/3, so the residuals are 1/3, -2/3, 1/3 of a 4 full scale.
    inl, slope, offset = measure.inl_percent([0, 1, 2], [0, 1, 4])
    assert inl == pytest.approx(100 * (2 / 3) / 4)
    assert slope == pytest.approx(2)
    assert offset == pytest.approx(-1 / 3)


def test_inl_of_a_straight_line_is_zero():
    charge = np.array([1, 2, 5, 10, 20, 60.0])
    assert measure.inl_percent(charge, 0.003 + 0.0117 * charge)[0] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_inl_picks_the_largest_deviation_either_way(sign):
    charge = np.array([1, 2, 5, 10, 20, 30, 40, 50, 60.0])
    height = 0.0117 * charge
    height[3] += sign * 0.004
    height[6] -= sign * 0.002
    inl, _, _ = measure.inl_percent(charge, height)
    slope, offset = np.polyfit(charge, height, 1)
    expected = np.max(np.abs(height - offset - slope * charge)) / np.max(height) * 100
    assert inl == pytest.approx(expected)
    assert inl == pytest.approx(np.abs(height - offset - slope * charge)[3] / np.max(height) * 100)


def test_inl_needs_three_points():
    with pytest.raises(MeasurementError):
        measure.inl_percent([1, 2], [1, 2])


# ----------------------------------------------------------------------------
# Logic levels
# ----------------------------------------------------------------------------

def square(time, edges, high=3.3):
    level = np.zeros_like(time)
    for rise, fall in edges:
        level[(time >= rise) & (time < fall)] = high
    return level


def test_edges_in_order_and_direction():
    time = np.arange(0, 10e-6, 1e-9)
    rising, falling = measure.edges(time, square(time, [(1e-6, 2e-6), (5e-6, 7e-6)]), 1.65)
    assert rising == pytest.approx([1e-6 - 0.5e-9, 5e-6 - 0.5e-9], abs=1e-12)
    assert falling == pytest.approx([2e-6 - 0.5e-9, 7e-6 - 0.5e-9], abs=1e-12)


def test_decision_errors_count_missed_spurious_and_stuck():
    time = np.arange(0, 50e-6, 5e-9)
    windows = [(10e-6, 20e-6), (20e-6, 30e-6), (30e-6, 40e-6)]
    good = square(time, [(20.2e-6, 20.4e-6), (30.2e-6, 30.5e-6)])
    assert measure.decision_errors(time, good, 1.65, windows, [0, 1, 1], 45e-6)[0] == 0
    missed = square(time, [(20.2e-6, 20.4e-6)])
    assert measure.decision_errors(time, missed, 1.65, windows, [0, 1, 1], 45e-6)[0] == 1
    spurious = square(time, [(10.2e-6, 10.3e-6), (20.2e-6, 20.4e-6), (30.2e-6, 30.5e-6), (30.7e-6, 30.8e-6)])
    assert measure.decision_errors(time, spurious, 1.65, windows, [0, 1, 1], 45e-6)[0] == 2
    stuck = square(time, [(20.2e-6, 20.4e-6), (30.2e-6, 60e-6)])
    assert measure.decision_errors(time, stuck, 1.65, windows, [0, 1, 1], 45e-6)[0] == 1
    outside = square(time, [(5e-6, 5.1e-6), (20.2e-6, 20.4e-6), (30.2e-6, 30.5e-6)])
    assert measure.decision_errors(time, outside, 1.65, windows, [0, 1, 1], 45e-6)[0] == 1


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def two_pole(frequency, dc, first, second):
    s = 1j * frequency
    return dc / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_poles():
    # With the second pole at the crossover of a dominant first pole, the margin is 45 deg less a little.
    frequency = np.logspace(2, 10, 1601)
    loop = two_pole(frequency, 1e4, 1e3, 1e7)
    margin, crossover = measure.phase_margin(frequency, loop)
    exact = 1e7 * math.sqrt((math.sqrt(5) - 1) / 2)
    first = math.degrees(math.atan(exact / 1e3))
    second = math.degrees(math.atan(exact / 1e7))
    assert crossover == pytest.approx(exact, rel=2e-3)
    assert margin == pytest.approx(180 - first - second, abs=0.2)


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(2, 6, 101)
    with pytest.raises(MeasurementError):
        measure.phase_margin(frequency[:76], two_pole(frequency[:76], 1e4, 1e3, 1e9))
    with pytest.raises(MeasurementError):
        measure.phase_margin(frequency, two_pole(frequency, 0.5, 1e3, 1e7))
    with pytest.raises(MeasurementError):
        measure.phase_margin(frequency, -two_pole(frequency, 1e4, 1e3, 1e7))


def test_tian_gives_the_loop_gain_of_a_loaded_driver():
    # Driver -A v(load) behind Zo, load Zin: the loop gain is A Zin / (Zin + Zo).
    gain, driver_impedance, load_impedance = 100.0, 1e3 + 500j, 1e4 - 2e3j
    load = 1 / (1 + gain + driver_impedance / load_impedance)
    voltage_run = (-gain * load - load / load_impedance * driver_impedance, load, load / load_impedance)
    assert voltage_run[1] - voltage_run[0] == pytest.approx(1)
    node = 1 / (1 / load_impedance + (gain + 1) / driver_impedance)
    current_run = (node, node, -(gain + 1) * node / driver_impedance)
    loop = measure.tian_loop_gain(voltage_run, current_run)
    assert loop == pytest.approx(gain * load_impedance / (load_impedance + driver_impedance))

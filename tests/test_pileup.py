# ----------------------------------------------------------------------------
# test_pileup.py    known answers of the pile-up measurement
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from pukeko import measure, post
from pukeko.measure import MeasurementError

CASES = Path(__file__).parent / "cases"

QUIET  = 0.8                          # V
HEIGHT = 0.175                        # V, each pulse's own height
STEP   = 0.002                        # V that each pulse leaves behind, from 0.5 us after it
FIRST  = 10e-6
PERIOD = 1e-6


def pulses(count, end):
    """Gaussian peaks (15 ns sigma) 100 ns after each charge, each leaving a step of STEP behind it."""
    time = np.arange(0.0, end, 1e-9)
    signal = np.full_like(time, QUIET)
    for index in range(count):
        at = FIRST + index * PERIOD
        signal += HEIGHT * np.exp(-0.5 * ((time - at - 100e-9) / 15e-9) ** 2)
        signal += STEP * (time >= at + 0.5e-6)
    return time, signal


def test_levels_and_peaks_of_steps():
    time, signal = pulses(5, FIRST + 5 * PERIOD)
    levels, peaks = measure.pile_up(time, signal, FIRST, PERIOD, 5)
    assert levels == pytest.approx(STEP * np.arange(5), abs=1e-9)
    assert peaks == pytest.approx(HEIGHT + STEP * np.arange(5), abs=1e-6)


def test_data_that_end_early_fail():
    time, signal = pulses(5, FIRST + 4.2 * PERIOD)
    with pytest.raises(MeasurementError):
        measure.pile_up(time, signal, FIRST, PERIOD, 5)


def test_no_pulse_fails():
    time = np.arange(0.0, FIRST + 5 * PERIOD, 1e-9)
    with pytest.raises(MeasurementError):
        measure.pile_up(time, np.full_like(time, QUIET), FIRST, PERIOD, 5)


# ----------------------------------------------------------------------------
# The bench's figures from its data file
# ----------------------------------------------------------------------------

def test_bench_figures(tmp_path, monkeypatch, capsys):
    time, signal = pulses(post.PILEUP_PULSES, FIRST + post.PILEUP_PULSES * PERIOD)
    np.savetxt(tmp_path / "pileup.dat", np.column_stack([time, signal]), header=" time v(aout)", comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["pileup"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    last = post.PILEUP_PULSES - 1
    assert float(figures["level_last_pct"]) == pytest.approx(last * STEP / HEIGHT * 100, rel=1e-4)
    assert float(figures["peak_change_pct"]) == pytest.approx(last * STEP / HEIGHT * 100, rel=1e-3)


@pytest.mark.parametrize("case", [None, "garbled.dat", "short_row.dat"])
def test_missing_or_garbled_data_fail(tmp_path, monkeypatch, case):
    if case:
        shutil.copy(CASES / case, tmp_path / "pileup.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["pileup"]) == 1

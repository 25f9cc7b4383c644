import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, charge_gain, inl_percent, read_columns, window_noise  # noqa: E402

CASES = ROOT / "tests" / "cases"


# LINEARITY
def test_inl_of_known_bend():
    # Line 0.0333 + q through (0, 0), (1, 1.1), (2, 2): worst residual 0.0667 over a rise of 2.
    assert inl_percent([0, 1, 2], [0, 1.1, 2], 2) == pytest.approx(10 / 3, rel=1e-9)


def test_inl_of_straight_line_is_zero():
    charges = [0.2e-12, 0.5e-12, 1e-12, 2e-12, 5e-12, 10e-12, 20e-12]
    assert inl_percent(charges, [1.2 + 5e10 * q for q in charges], 20e-12) == pytest.approx(0, abs=1e-9)


def test_inl_is_relative_to_the_span():
    assert inl_percent([0, 1, 2], [0, 1.1, 2], 4) == pytest.approx(5 / 3, rel=1e-9)


def test_inl_takes_the_largest_residual_of_either_sign_in_any_order():
    charges = [0, 1, 2, 3, 4]
    above = [0, 1.02, 2, 3, 4]
    below = [0, 1, 2, 2.95, 4]
    for volts in (above, below):
        forward = inl_percent(charges, volts, 4)
        backward = inl_percent(charges[::-1], volts[::-1], 4)
        assert forward == pytest.approx(backward, rel=1e-12)
    assert inl_percent(charges, below, 4) > inl_percent(charges, above, 4)


def test_inl_refuses_a_falling_output():
    with pytest.raises(MeasureError):
        inl_percent([0, 1, 2], [2, 1.1, 0], 2)


def test_inl_refuses_too_few_points():
    with pytest.raises(MeasureError):
        inl_percent([0, 1], [0, 1], 1)


# NOISE
def test_window_noise_of_white_noise():
    # 4 sin^2(pi f T) averages 2, so white noise d over F gives sqrt(2 F) d.
    step, top, density, window = 1e3, 50e6, 1e-8, 1e-6
    frequencies = [step * (n + 1) for n in range(int(top / step))]
    rms = window_noise(frequencies, [density] * len(frequencies), window)
    assert rms == pytest.approx(math.sqrt(2 * top) * density, rel=0.01)


def test_window_noise_rejects_slow_noise():
    # Far below 1/T the two samples see the same noise, so it cancels.
    frequencies = [1e2 * (n + 1) for n in range(100)]
    rms = window_noise(frequencies, [1e-6] * 100, 1e-6)
    assert rms < 1e-6 * math.sqrt(1e4) * 0.1


def test_window_noise_refuses_unsorted_frequencies():
    with pytest.raises(MeasureError):
        window_noise([2e3, 1e3], [1e-8, 1e-8], 1e-6)


def test_charge_gain_of_an_ideal_integrator():
    # Vout/Iin = 1/(j w C): a charge Q gives Q/C, 100 mV/pC for 10 pF.
    frequencies = [1e4, 1e5, 1e6]
    real = [0.0] * 3
    imaginary = [-1 / (2 * math.pi * f * 10e-12) for f in frequencies]
    assert charge_gain(frequencies, real, imaginary, 1e5) == pytest.approx(1e11, rel=1e-9)


# FILES
def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        read_columns(CASES / "garbled_inl_points.txt", 2)


def test_short_row_fails():
    with pytest.raises(MeasureError):
        read_columns(CASES / "short_inl_points.txt", 2)


def test_missing_file_fails_the_command(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "inl", "20e-12"],
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode == 1
    assert "inl_pct" not in done.stdout


def test_command_prints_the_figure(tmp_path):
    (tmp_path / "inl_points.txt").write_text("0 0\n1 1.1\n2 2\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "inl", "2"],
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode == 0
    assert float(done.stdout.split("=")[1]) == pytest.approx(10 / 3, rel=1e-5)

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from measure import (MeasureError, charge_gain, inl_percent, phase_margin, read_columns, residuals_percent,  # noqa: E402
                     settle_time, window_noise)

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


def test_window_noise_of_white_noise_on_a_log_sweep():
    # Twenty points a decade, as the noise bench takes them, cannot resolve the ripple above about 1 MHz.
    density, window = 1e-8, 1e-6
    frequencies = [10 ** (3 + n / 20) for n in range(101)]
    rms = window_noise(frequencies, [density] * len(frequencies), window)
    assert rms == pytest.approx(math.sqrt(2 * 1e8) * density, rel=0.03)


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


# LOOPS
def two_pole_loop(gain, first, second, count=400):
    frequencies = [10 ** (1 + 8 * n / count) for n in range(count + 1)]
    values = [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequencies]
    return frequencies, [v.real for v in values], [v.imag for v in values]


def two_pole_margin(gain, first, second):
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if gain / abs((1 + 1j * middle / first) * (1 + 1j * middle / second)) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / first)) - math.degrees(math.atan(low / second))


def test_phase_margin_of_two_poles():
    for second in (1e6, 1e7, 1e8):
        found = phase_margin(*two_pole_loop(1e5, 100, second))
        assert found == pytest.approx(two_pole_margin(1e5, 100, second), abs=0.2)


def test_phase_margin_of_a_single_pole_is_ninety():
    assert phase_margin(*two_pole_loop(1e4, 1e3, 1e15)) == pytest.approx(90, abs=0.1)


def test_phase_margin_follows_the_phase_past_180_degrees():
    frequencies, real, imaginary = two_pole_loop(1e5, 100, 1e6)
    third = [1 / (1 + 1j * f / 2e6) ** 2 for f in frequencies]
    values = [complex(x, y) * z for x, y, z in zip(real, imaginary, third)]
    assert phase_margin(frequencies, [v.real for v in values], [v.imag for v in values]) < 0


def test_loop_command_takes_the_worse_state_in_any_order(tmp_path):
    for name, second in (("fast.txt", 1e8), ("slow.txt", 2e6)):
        frequencies, real, imaginary = two_pole_loop(1e5, 100, second)
        (tmp_path / name).write_text("".join(f"{f} {x} {y}\n" for f, x, y in zip(frequencies, real, imaginary)))
    expected = two_pole_margin(1e5, 100, 2e6)
    for order in (["fast.txt", "slow.txt"], ["slow.txt", "fast.txt"]):
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "loop", *order],
                              env=os.environ | {"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
        assert done.returncode == 0
        assert float(done.stdout.split("=")[1]) == pytest.approx(expected, abs=0.2)


def test_phase_margin_refuses_a_loop_that_never_crosses():
    frequencies = [1e3, 1e4, 1e5]
    with pytest.raises(MeasureError):
        phase_margin(frequencies, [10.0, 10.0, 10.0], [0.0, 0.0, 0.0])


# START-UP
def test_settle_time_of_an_exponential():
    # 1 - exp(-x) comes within 2% of its end at x = ln(50) = 3.912 time constants.
    times = [n * 1e-8 for n in range(8001)]
    values = [0.0 if t < 1e-6 else -10e-6 * (1 - math.exp(-(t - 1e-6) / 1e-6)) for t in times]
    assert settle_time(times, values, 1e-6) == pytest.approx(math.log(50) * 1e-6, rel=0.01)


def test_settle_time_counts_from_the_end_of_the_ramp():
    times = [n * 1e-8 for n in range(8001)]
    values = [0.0 if t < 30e-6 else 10e-6 for t in times]
    assert settle_time(times, values, 20e-6) == pytest.approx(10e-6, abs=2e-8)
    assert settle_time(times, values, 40e-6) == 0


def test_settle_time_refuses_a_dead_circuit():
    with pytest.raises(MeasureError):
        settle_time([n * 1e-6 for n in range(100)], [0.0] * 100, 1e-6)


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


def test_residuals_keep_their_sign():
    # A bow of +1 mV in the middle of a 1 V over 10 pC line: the fit splits it two thirds to one third.
    residuals = residuals_percent([0.0, 5e-12, 10e-12], [1.0, 1.501, 2.0], 10e-12)
    assert residuals[1] == pytest.approx(2 / 3 * 0.1, rel=1e-3)
    assert residuals[0] == pytest.approx(-1 / 3 * 0.1, rel=1e-3)
    assert residuals[2] == pytest.approx(-1 / 3 * 0.1, rel=1e-3)

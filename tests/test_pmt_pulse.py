import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pmt_pulse  # noqa: E402


# SHAPE
def test_pulse_carries_the_charge_of_its_shape():
    # A 3 ns linear rise and a 15 ns exponential fall hold 0.5 x 3 + 15 = 16.5 ns at unit peak.
    assert pmt_pulse.area(pmt_pulse.vertices()) == pytest.approx(16.5e-9, rel=2e-4)


def test_pulse_peaks_at_the_end_of_its_rise():
    points = pmt_pulse.vertices()
    peak = max(points, key=lambda point: point[1])
    assert peak == (pytest.approx(3e-9), pytest.approx(1.0))
    assert points[0] == (0.0, 0.0)
    assert all(b[0] > a[0] for a, b in zip(points, points[1:]))


def test_onset_is_sampled_finely():
    steps = [b[0] - a[0] for a, b in zip(pmt_pulse.vertices(), pmt_pulse.vertices()[1:])]
    assert max(steps[:92]) == pytest.approx(0.25e-9)
    assert max(steps) == pytest.approx(2e-9)


# COMMITTED FILE
def test_committed_subcircuit_is_the_generated_one():
    assert (ROOT / "benches" / "pmt_pulse.spice").read_text() == pmt_pulse.subcircuit()

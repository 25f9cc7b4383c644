import subprocess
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


def test_pulse_is_a_voltage_into_a_transconductance():
    # A PWL current source can drop its vertices partway through a pulse, so the PWL is a voltage.
    text = pmt_pulse.subcircuit()
    assert "\nvshape shape 0 pwl(0 0 {start} 0\n" in text
    assert "\ngpulse ANODE 0 shape 0 1\n" in text
    assert "\ni" not in text


# ONSET CHECK
# Three pulses under a clock with corners on their vertices' grid, one of them past the run's end, and
# cases that move a resolved pulse's vertices after the run by a quarter or an eighth of a nanosecond.
CHECK_DECK = """\
Onset check on known cases
.include {root}/benches/pmt_pulse.spice
xon anode pmt_pulse charge=2p start=200n
xgrid anode pmt_pulse charge=2p start=405n
xlate anode pmt_pulse charge=2p start=2u
ranode anode 0 1k
canode anode 0 1p
vclk clk 0 pulse(0 1 5n 1n 1n 11.5n 25n)
rclk clk 0 1k
.control
tran 2n 1u
{cases}
.endc
.end
"""


def moved(by):
    return "\n".join([
        "let vertices = @v.xon.vshape[pwl]",
        "let k = 2",
        "while k < length(vertices)",
        f"  let vertices[k] = vertices[k] + {by}",
        "  let k = k + 2",
        "end",
        "alter @v.xon.vshape[pwl] = vertices",
        "set onset_pulses = ( xon )",
    ])


def check(tmp_path, setting):
    cases = f"{setting}\nsource {ROOT}/benches/onset_check.spice"
    deck = tmp_path / "onset.sp"
    deck.write_text(CHECK_DECK.format(root=ROOT, cases=cases))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return [line for line in (done.stdout + done.stderr).splitlines() if line.startswith("Error:")]


def test_resolved_onsets_pass(tmp_path):
    assert check(tmp_path, "set onset_pulses = ( xon xgrid )") == []


def test_pulse_after_the_run_fails(tmp_path):
    assert check(tmp_path, "set onset_pulses = ( xon xlate )") == [
        "Error: 93 of the 93 onset vertices of xlate were not time points"]


def test_vertices_moved_by_a_quarter_lose_the_last(tmp_path):
    assert check(tmp_path, moved("0.25n")) == ["Error: 1 of the 93 onset vertices of xon were not time points"]


def test_vertices_moved_by_an_eighth_lose_all_but_one(tmp_path):
    # The 56th moved vertex lands 0.06 ps from a time point that the solver took midway between two of the
    # pulse's points, inside the check's 0.5 ps.
    assert check(tmp_path, moved("0.125n")) == ["Error: 92 of the 93 onset vertices of xon were not time points"]


def test_unset_list_and_unknown_pulse_fail(tmp_path):
    assert "Error: onset_pulses is not set, so no pulse's onset was checked" in check(tmp_path, "")
    assert "Error: xnone has no onset of 93 vertices" in check(tmp_path, "set onset_pulses = ( xnone )")

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from tile_measure import MeasureError, crosstalk, falls, read_plan, read_waves, value_at, worst  # noqa: E402

CASES = ROOT / "tests" / "cases"
STARTS = [1.2e-6, 4.7e-6, 8.2e-6]
CHARGES = {"a": [20e-12, 20e-12, 0], "b": [0, 2e-12, 2e-12], "c": [0, 2e-12, 2e-12]}
READING = 1.69e-6
HALF = 0.6
STEP = 1e-9
END = 9.9e-6


# SYNTHETIC TILE
def channel_waves(events, glitches=(), lost=()):
    """Waves of one channel: EVENTS are (start, charge, offset in volts added to OUT when held), GLITCHES
    the times of 20 ns gates with no charge, LOST the starts whose gate never opens."""
    count = int(round(END / STEP)) + 1
    times = [k * STEP for k in range(count)]
    gate_n, sample, integrator, out = [], [], [], []
    held = 1.2
    for t in times:
        gate, sampling, level = False, 1e-9 < t < 1.1e-6, 1.2
        for start, charge, offset in events:
            if start in lost:
                continue
            if start + 10e-9 <= t < start + 2e-6:
                gate = True
                level = 1.2 + 50e9 * charge * min(1.0, (t - start) / 200e-9)
            if start + 1.05e-6 <= t < start + 1.25e-6:
                sampling = True
        for at in glitches:
            if at <= t < at + 20e-9:
                gate = True
        if sampling:
            held = level
            for start, charge, offset in events:
                if start + 1.05e-6 <= t < start + 1.25e-6 and start not in lost:
                    held = level + offset
        gate_n.append(0.0 if gate else 1.2)
        sample.append(1.2 if sampling else 0.0)
        integrator.append(level)
        out.append(held)
    return times, {"gate_n": gate_n, "sample": sample, "int": integrator, "out": out}


def tile(offsets_b=(0, 0), offsets_c=(0, 0), glitches=None, lost=None):
    """Times and waves of the three channels over the three cases, OFFSETS_X being the held error of X in
    the second and third cases."""
    glitches = glitches or {}
    lost = lost or {}
    offsets = {"a": (0, 0, 0), "b": (0, *offsets_b), "c": (0, *offsets_c)}
    waves = {}
    for channel in "abc":
        events = [(start, charge, offset) for start, charge, offset in zip(STARTS, CHARGES[channel], offsets[channel])
                  if charge > 0]
        times, columns = channel_waves(events, glitches.get(channel, ()), lost.get(channel, ()))
        for name, values in columns.items():
            waves[f"{name}_{channel}"] = values
    return times, waves


def plan():
    return [{"start": start, "reading": start + READING, "logic_half": HALF,
             **{f"charge_{c}": CHARGES[c][k] for c in "abc"}} for k, start in enumerate(STARTS)]


# WAVES
def test_value_at_interpolates():
    assert value_at([0, 1, 2], [0, 10, 30], 1.5) == pytest.approx(20)


def test_value_at_refuses_a_time_outside_the_run():
    with pytest.raises(MeasureError):
        value_at([0, 1, 2], [0, 10, 30], 3)


def test_falls_finds_falls_only():
    times = [0, 1, 2, 3, 4, 5]
    values = [1, 0, 0, 1, 1, 0]
    assert falls(times, values, 0.5, 0, 10) == pytest.approx([0.5, 4.5])
    assert falls(times, [1 - v for v in values], 0.5, 0, 10) == pytest.approx([2.5])


def test_worst_keeps_the_sign_in_either_order():
    assert worst([0.4, -0.7]) == -0.7
    assert worst([-0.7, 0.4]) == -0.7
    assert worst([0.7, -0.4]) == 0.7
    assert worst([-0.4, 0.7]) == 0.7


# CROSSTALK
def test_quiet_tile_has_no_figures_to_speak_of():
    times, waves = tile()
    figures = crosstalk(times, waves, plan())
    assert figures["false_gates"] == 0
    assert figures["shift_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["taken"] == 2
    assert figures["aggressor_taken"] == 2


def test_shift_is_the_held_difference_in_millivolts_with_its_sign():
    # B held 0.4 mV high beside A and C 0.7 mV low, so C is the worst, at -0.7 mV.
    times, waves = tile(offsets_b=(0.4e-3, 0), offsets_c=(-0.7e-3, 0))
    figures = crosstalk(times, waves, plan())
    assert figures["shift_b_mv"] == pytest.approx(0.4, abs=1e-6)
    assert figures["shift_c_mv"] == pytest.approx(-0.7, abs=1e-6)
    assert figures["shift_mv"] == pytest.approx(-0.7, abs=1e-6)


def test_shift_picks_the_worse_channel_in_either_order():
    times, waves = tile(offsets_b=(0.9e-3, 0), offsets_c=(-0.3e-3, 0))
    assert crosstalk(times, waves, plan())["shift_mv"] == pytest.approx(0.9, abs=1e-6)
    times, waves = tile(offsets_b=(-0.3e-3, 0), offsets_c=(0.9e-3, 0))
    assert crosstalk(times, waves, plan())["shift_mv"] == pytest.approx(0.9, abs=1e-6)


def test_shift_reads_the_reference_case_as_the_subtrahend():
    # An error in the victims' lone case reads with the opposite sign.
    times, waves = tile(offsets_b=(0, 0.5e-3))
    assert crosstalk(times, waves, plan())["shift_b_mv"] == pytest.approx(-0.5, abs=1e-6)


def test_false_gates_count_gates_on_silent_channels():
    times, waves = tile(glitches={"b": [2.0e-6], "c": [2.5e-6, 3.0e-6]})
    assert crosstalk(times, waves, plan())["false_gates"] == 3


def test_false_gates_count_the_aggressor_when_it_is_silent():
    times, waves = tile(glitches={"a": [9.0e-6]})
    assert crosstalk(times, waves, plan())["false_gates"] == 1


def test_a_lost_event_is_not_taken_and_shifts():
    times, waves = tile(lost={"b": [STARTS[1]]})
    figures = crosstalk(times, waves, plan())
    assert figures["taken"] == 1
    assert abs(figures["shift_b_mv"]) > 50


def test_a_lost_reference_event_is_not_taken():
    times, waves = tile(lost={"c": [STARTS[2]]})
    assert crosstalk(times, waves, plan())["taken"] == 1


def test_a_value_not_kept_by_out_is_not_taken():
    times, waves = tile(offsets_b=(0.05, 0))
    assert crosstalk(times, waves, plan())["taken"] == 1


def test_plan_without_a_lone_aggressor_fails():
    bad = plan()
    bad[0]["charge_b"] = 2e-12
    times, waves = tile()
    with pytest.raises(MeasureError):
        crosstalk(times, waves, bad)


# FILES
def write_files(folder, times, waves, plan_rows):
    # The header names OUT in upper case, as ngspice writes the deck's own spelling.
    names = [f"v(gate_n_{c})" for c in "abc"] + [f"v(sample_{c})" for c in "abc"]
    names += [f"v(xtile.xcore_{c}.int)" for c in "abc"] + [f"v(OUT_{c.upper()})" for c in "abc"]
    keys = [f"gate_n_{c}" for c in "abc"] + [f"sample_{c}" for c in "abc"]
    keys += [f"int_{c}" for c in "abc"] + [f"out_{c}" for c in "abc"]
    lines = [" ".join(["time"] + names)]
    for k, t in enumerate(times):
        lines.append(" ".join(f"{value:.12e}" for value in [t] + [waves[key][k] for key in keys]))
    (folder / "tile_waves.txt").write_text("\n".join(lines) + "\n")
    rows = [" start charge_a charge_b charge_c readings logic_half"]
    for row in plan_rows:
        rows.append(" ".join(f"{row[key]:.12e}" for key in
                             ["start", "charge_a", "charge_b", "charge_c", "reading", "logic_half"]))
    (folder / "tile_cases.txt").write_text("\n".join(rows) + "\n")


def run_command(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "tile_measure.py"), "crosstalk"],
                          capture_output=True, text=True, env={"SIGNOFF_DIR": str(folder), "PATH": ""})


def test_command_prints_the_figures(tmp_path):
    times, waves = tile(offsets_b=(0.4e-3, 0), offsets_c=(-0.7e-3, 0))
    write_files(tmp_path, times, waves, plan())
    done = run_command(tmp_path)
    assert done.returncode == 0, done.stdout
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["shift_mv"]) == pytest.approx(-0.7, abs=1e-5)
    assert float(printed["false_gates"]) == 0
    assert float(printed["taken"]) == 2


def test_files_read_back_as_written(tmp_path):
    times, waves = tile()
    write_files(tmp_path, times, waves, plan())
    read_times, read = read_waves(tmp_path / "tile_waves.txt")
    assert read_times[-1] == pytest.approx(times[-1])
    assert read["out_b"][100] == pytest.approx(waves["out_b"][100])
    assert read_plan(tmp_path / "tile_cases.txt")[1]["charge_b"] == pytest.approx(2e-12)


def test_missing_waves_fail_the_command(tmp_path):
    done = run_command(tmp_path)
    assert done.returncode == 1
    assert done.stdout.startswith("Error:")


def test_garbled_waves_fail_the_command(tmp_path):
    times, waves = tile()
    write_files(tmp_path, times, waves, plan())
    (tmp_path / "tile_waves.txt").write_text((CASES / "garbled_tile_waves.txt").read_text())
    done = run_command(tmp_path)
    assert done.returncode == 1
    assert "is not a row of numbers" in done.stdout


def test_waves_without_a_column_fail(tmp_path):
    times, waves = tile()
    write_files(tmp_path, times, waves, plan())
    text = (tmp_path / "tile_waves.txt").read_text().replace("v(OUT_C)", "v(OUT_D)", 1)
    (tmp_path / "tile_waves.txt").write_text(text)
    with pytest.raises(MeasureError):
        read_waves(tmp_path / "tile_waves.txt")

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from characterise import (DECK_FIGURES, CharacteriseError, check_log, check_sane, drift_rate,  # noqa: E402
                          edge_delay, feedback_capacitance, hold_transfer, parameters_from, read_figures,
                          resistance, switch_resistance)

# Figures as the decks print them at one corner, with round numbers that give known parameters.
FIGURES = {
    "divider": {"divider_in_v": 1.1, "divider_vcm_v": 1.2, "divider_sum_v": 1.2,
                "divider_r1_current_a": 5e-6, "divider_r2_current_a": 4e-6},
    "integrator": {"reset_test_current_a": 1e-6, "reset_drop_negative_v": -0.6e-3, "reset_drop_positive_v": 0.8e-3,
                   "charge_drawn_c": 10e-12, "charge_int_before_v": 1.2, "charge_int_after_v": 2.05},
    "integrator_gain": {"gain_int_op_v": 1.702, "gain_at_1hz": 9e4, "gain_at_10hz": 8.99e4,
                        "gain_of_100_hz": 6e5, "gain_of_1_hz": 4e7},
    "sample_hold": {"hold_int_low_v": 1.2, "hold_out_low_v": 1.198, "hold_int_high_v": 2.2, "hold_out_high_v": 2.202,
                    "droop_low_change_v": -40e-6, "droop_high_change_v": -120e-6, "droop_span_s": 40e-6},
    "core": {"crossing_s_1": 28e-9, "gate_rise_s_1": 31e-9, "reset_rise_s_1": 31.5e-9,
             "crossing_s_3": 24e-9, "gate_rise_s_3": 27e-9, "reset_rise_s_3": 27.6e-9,
             "crossing_s_10": 22e-9, "gate_rise_s_10": 24.7e-9, "reset_rise_s_10": 25.3e-9,
             "crossing_s_30": 21e-9, "gate_rise_s_30": 23.5e-9, "reset_rise_s_30": 24e-9,
             "crossing_s_100": 20.6e-9, "gate_rise_s_100": 22.8e-9, "reset_rise_s_100": 23.4e-9,
             "gate_open_s": 24.6e-9, "gate_close_s": 2.0246e-6},
}


def log_of(figures):
    return "".join(f"{name} = {value:.10e}\n" for name, value in figures.items())


# READING
def test_reads_figures_among_ngspice_output():
    text = """Circuit: Apugate divider
Initial Transient Solution
xcore.int                              1.2
crossing            =  2.870155e-08
divider_in_v = 1.1001000000e+00
divider_r1_current_a = 5.0081900000e-06
No. of Data Rows : 1
"""
    figures = read_figures(text, ["divider_in_v", "divider_r1_current_a"])
    assert figures == {"divider_in_v": pytest.approx(1.1001, rel=1e-12),
                       "divider_r1_current_a": pytest.approx(5.00819e-6, rel=1e-12)}


def test_reads_the_short_form_of_echo():
    assert read_figures("gate_open_s = 2.45892E-08\n", ["gate_open_s"]) == {"gate_open_s": pytest.approx(2.45892e-8)}


def test_missing_figure_fails():
    with pytest.raises(CharacteriseError, match="divider_sum_v"):
        read_figures("divider_in_v = 1.1\n", ["divider_in_v", "divider_sum_v"])


@pytest.mark.parametrize("word", ["1.1e-1x", "nan", "inf", "-", "$&before"])
def test_garbled_figure_fails(word):
    with pytest.raises(CharacteriseError, match="charge_int_before_v"):
        read_figures(f"charge_int_before_v = {word}\n", ["charge_int_before_v"])


def test_figure_printed_twice_with_different_values_fails():
    with pytest.raises(CharacteriseError, match="different values"):
        read_figures("gain_at_1hz = 9e4\ngain_at_1hz = 8e4\n", ["gain_at_1hz"])


def test_figure_printed_twice_alike_is_read():
    assert read_figures("gain_at_1hz = 9e4\ngain_at_1hz = 9.0e4\n", ["gain_at_1hz"]) == {"gain_at_1hz": 9e4}


@pytest.mark.parametrize("line", ["Error: no gate opened at 3 photoelectrons",
                                  "doAnalyses: TRAN:  Timestep too small; time = 2.1e-08",
                                  "ERROR: (internal)  This operation is not defined",
                                  "meas tran crossing failed!"])
def test_log_with_an_error_fails(line):
    with pytest.raises(CharacteriseError):
        check_log(f"Circuit: core\n{line}\ncrossing = 2e-8\n")


def test_clean_log_passes():
    check_log("Circuit: core\nWarning: vvth: no DC value, transient time 0 value used\n"
              "Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\ncrossing = 2e-8\n")


# ARITHMETIC
def test_resistance_of_known_drop():
    assert resistance(1.2, 1.1, 5e-6) == pytest.approx(20e3, rel=1e-12)


def test_resistance_against_the_drive_fails():
    with pytest.raises(CharacteriseError):
        resistance(1.1, 1.2, 5e-6)
    with pytest.raises(CharacteriseError):
        resistance(1.2, 1.1, -5e-6)


def test_feedback_capacitance_of_known_step():
    assert feedback_capacitance(10e-12, 1.2, 2.2) == pytest.approx(10e-12, rel=1e-12)
    assert feedback_capacitance(10e-12, 1.2, 1.7) == pytest.approx(20e-12, rel=1e-12)


def test_feedback_capacitance_of_falling_step_fails():
    with pytest.raises(CharacteriseError):
        feedback_capacitance(10e-12, 2.2, 1.2)


def test_switch_resistance_cancels_offset():
    # 100 uV of offset on a 700 Ohm switch at 1 uA: drops of -0.6 mV and +0.8 mV.
    assert switch_resistance(1e-6, -0.6e-3, 0.8e-3) == pytest.approx(700, rel=1e-12)


def test_switch_resistance_against_the_current_fails():
    with pytest.raises(CharacteriseError):
        switch_resistance(1e-6, 0.8e-3, -0.6e-3)


@pytest.mark.parametrize("gain, pedestal", [(1.004, -0.002), (0.98, 0.003)])
def test_hold_transfer_in_both_orders(gain, pedestal):
    # Levels on OUT = INT + pedestal + (gain - 1)(INT - 1.2), sampled away from 1.2 V.
    def held(int_v):
        return int_v + pedestal + (gain - 1) * (int_v - 1.2)
    low, high = (1.3, held(1.3)), (2.1, held(2.1))
    for first, second in ((low, high), (high, low)):
        found_gain, found_pedestal = hold_transfer(first, second)
        assert found_gain == pytest.approx(gain, rel=1e-9)
        assert found_pedestal == pytest.approx(pedestal, abs=1e-12)


def test_hold_transfer_of_round_levels():
    assert hold_transfer((1.2, 1.198), (2.2, 2.202)) == (pytest.approx(1.004), pytest.approx(-0.002))
    assert hold_transfer((2.2, 2.202), (1.2, 1.198)) == (pytest.approx(1.004), pytest.approx(-0.002))


def test_hold_transfer_of_one_level_fails():
    with pytest.raises(CharacteriseError):
        hold_transfer((1.7, 1.701), (1.7, 1.702))


def test_drift_rate_keeps_its_sign():
    assert drift_rate(-40e-6, 40e-6) == pytest.approx(-1.0, rel=1e-12)
    assert drift_rate(80e-6, 40e-6) == pytest.approx(2.0, rel=1e-12)


def test_edge_before_crossing_fails():
    assert edge_delay(20e-9, 23.5e-9, "GATE") == pytest.approx(3.5e-9, rel=1e-9)
    with pytest.raises(CharacteriseError):
        edge_delay(20e-9, 19e-9, "GATE")


# PARAMETERS
def test_parameters_of_known_figures():
    parameters = parameters_from(FIGURES)
    expected = {
        "r1_ohm": 20e3, "r2_ohm": 25e3, "cf_farad": 10e-12 / 0.85, "a0": 9e4, "fu_hz": 6e7, "ron_ohm": 700,
        "hold_gain": 1.004, "hold_pedestal_v": -0.002, "droop_v_per_s": -2.0,
        "delay_1pe_s": 3.5e-9, "delay_3pe_s": 3.6e-9, "delay_10pe_s": 3.3e-9, "delay_30pe_s": 3.0e-9,
        "delay_100pe_s": 2.8e-9, "gate_s": 2.0e-6,
        "gate_delay_1pe_s": 3.0e-9, "gate_delay_3pe_s": 3.0e-9, "gate_delay_10pe_s": 2.7e-9,
        "gate_delay_30pe_s": 2.5e-9, "gate_delay_100pe_s": 2.2e-9,
    }
    assert list(parameters) == list(expected)
    for name, value in expected.items():
        assert parameters[name] == pytest.approx(value, rel=1e-9, abs=1e-15), name
    check_sane(parameters)


def test_parameter_outside_its_range_fails():
    parameters = parameters_from(FIGURES)
    parameters["cf_farad"] = 20e-12
    with pytest.raises(CharacteriseError, match="cf_farad"):
        check_sane(parameters)


def test_gain_run_off_its_level_fails():
    figures = {name: dict(values) for name, values in FIGURES.items()}
    figures["integrator_gain"]["gain_int_op_v"] = 1.75
    with pytest.raises(CharacteriseError, match="1.7 V"):
        parameters_from(figures)


def test_gain_not_flat_at_dc_fails():
    figures = {name: dict(values) for name, values in FIGURES.items()}
    figures["integrator_gain"]["gain_at_10hz"] = 7e4
    with pytest.raises(CharacteriseError, match="flat"):
        parameters_from(figures)


# WHOLE SCRIPT
FAKE_NGSPICE = """import json, sys
from pathlib import Path
deck = Path(sys.argv[-1]).stem
logs = json.loads(Path({logs!r}).read_text())
print("Circuit: " + deck)
for line in logs[deck].splitlines():
    if line.startswith("stderr:"):
        print(line[len("stderr:"):], file=sys.stderr)
    else:
        print(line)
"""


def run_script(tmp_path, logs):
    import json
    (tmp_path / "logs.json").write_text(json.dumps(logs))
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text(f"#!{sys.executable}\n" + FAKE_NGSPICE.format(logs=str(tmp_path / "logs.json")))
    fake.chmod(0o755)
    osdi = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        (osdi / f"{model}.osdi").write_text("")
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    environment = dict(os.environ, PATH=f"{bin_folder}{os.pathsep}{os.environ['PATH']}", PDK_ROOT=str(tmp_path / "pdk"),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                       SIGNOFF_CORNER="tt", SIGNOFF_VDD="3.3", SIGNOFF_TEMP="27")
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, str(ROOT / "model" / "characterise.py"), str(out)], env=environment,
                            capture_output=True, text=True)
    return result, out


def test_script_writes_parameters(tmp_path):
    result, out = run_script(tmp_path, {name: log_of(figures) for name, figures in FIGURES.items()})
    assert result.returncode == 0, result.stdout + result.stderr
    lines = (out / "parameters.txt").read_text().splitlines()
    written = {line.split()[0]: float(line.split()[1]) for line in lines}
    assert len(lines) == len(written) == 20
    assert written["cf_farad"] == pytest.approx(10e-12 / 0.85, rel=1e-6)
    assert written["delay_1pe_s"] == pytest.approx(3.5e-9, rel=1e-6)
    assert "r2_ohm = 25000" in result.stdout
    deck = (out / "core.sp").read_text().splitlines()
    assert deck[1] == f".include {tmp_path / 'header.spice'}"
    assert deck[2] == f".include {tmp_path / 'cells.spice'}"
    assert f".include {ROOT}/benches/core_bench.spice" in deck
    assert "set num_threads=1" in (out / ".spiceinit").read_text()


def test_script_with_a_missing_line_writes_no_parameters(tmp_path):
    logs = {name: log_of(figures) for name, figures in FIGURES.items()}
    logs["sample_hold"] = log_of({k: v for k, v in FIGURES["sample_hold"].items() if k != "hold_out_high_v"})
    result, out = run_script(tmp_path, logs)
    assert result.returncode != 0
    assert "Error:" in result.stdout and "hold_out_high_v" in result.stdout
    assert not (out / "parameters.txt").exists()


def test_script_with_an_ngspice_error_writes_no_parameters(tmp_path):
    logs = {name: log_of(figures) for name, figures in FIGURES.items()}
    logs["core"] = "Error: no gate opened at 1 photoelectrons\n" + logs["core"]
    result, out = run_script(tmp_path, logs)
    assert result.returncode != 0
    assert "Error:" in result.stdout
    assert not (out / "parameters.txt").exists()


def test_script_with_an_error_on_stderr_writes_no_parameters(tmp_path):
    logs = {name: log_of(figures) for name, figures in FIGURES.items()}
    logs["divider"] += "stderr:Error: unknown subckt: divider\n"
    result, out = run_script(tmp_path, logs)
    assert result.returncode != 0
    assert "unknown subckt" in result.stdout
    assert not (out / "parameters.txt").exists()


def test_every_deck_is_read():
    assert set(DECK_FIGURES) == set(FIGURES)
    for name, figures in FIGURES.items():
        assert set(DECK_FIGURES[name]) == set(figures), name

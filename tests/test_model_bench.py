import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import model_bench  # noqa: E402
from model_bench import BenchError, gain_error_pct, model_arguments, read_figures, read_parameters  # noqa: E402

NGSPICE_LOG = """
held_first          =  1.297259e+00
held_large          =  1.693131e+00
hits                =  2.00000e+00
gain_mv_pc          =  4.94840e+01
"""


def test_figures_from_an_ngspice_log():
    found = read_figures(NGSPICE_LOG, ["gain_mv_pc", "hits"], "log")
    assert found == {"gain_mv_pc": 49.484, "hits": 2.0}


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="does not print held_late"):
        read_figures(NGSPICE_LOG, ["held_late"], "log")


def test_garbled_figure_fails():
    with pytest.raises(BenchError, match="not a number"):
        read_figures("gain_mv_pc = 4.9e+0x1\n", ["gain_mv_pc"], "log")
    with pytest.raises(BenchError, match="nan"):
        read_figures("gain_mv_pc = nan\n", ["gain_mv_pc"], "log")


def test_figure_printed_twice_fails():
    with pytest.raises(BenchError, match="twice"):
        read_figures(NGSPICE_LOG + "hits = 1\n", ["hits"], "log")


def test_gain_error_is_relative_to_the_transistors_either_side():
    assert gain_error_pct(49.5, 50.0) == pytest.approx(1.0)
    assert gain_error_pct(50.5, 50.0) == pytest.approx(1.0)
    assert gain_error_pct(50.0, 49.5) == pytest.approx(1.0101, abs=1e-4)


def test_gain_that_is_not_positive_fails():
    with pytest.raises(BenchError):
        gain_error_pct(-49.0, 49.0)


def parameter_lines(values):
    return "".join(f"{name} {value}\n" for name, value in values.items())


def test_parameters_set_the_model(tmp_path):
    values = {name: 1.0 + index for index, name in enumerate(model_bench.PARAMETERS)}
    values["cf_farad"] = 9.87e-12
    path = tmp_path / "parameters.txt"
    path.write_text(parameter_lines(values))
    parameters = read_parameters(path)
    assert parameters["cf_farad"] == 9.87e-12
    assert "-Pchannel_tb.CF=9.87e-12" in model_arguments(parameters, "channel_tb")
    assert "-Pchannel_tb.R2=2" in model_arguments(parameters, "channel_tb")


def test_missing_parameter_fails(tmp_path):
    values = {name: 1.0 for name in model_bench.PARAMETERS if name != "ron_ohm"}
    path = tmp_path / "parameters.txt"
    path.write_text(parameter_lines(values))
    with pytest.raises(BenchError, match="ron_ohm"):
        read_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        read_parameters(tmp_path / "parameters.txt")


# CHANNEL RUN
def test_onset_error_fails_the_channel_run(tmp_path):
    log = tmp_path / "channel_run.log"
    log.write_text(NGSPICE_LOG + "Error: 4 of the 93 onset vertices of xlarge were not time points\n")
    with pytest.raises(BenchError, match="printed an error"):
        model_bench.check_run(subprocess.CompletedProcess([], 0), log, "the channel run")
    log.write_text(NGSPICE_LOG)
    assert model_bench.check_run(subprocess.CompletedProcess([], 0), log, "the channel run") == NGSPICE_LOG
    with pytest.raises(BenchError, match="exited 1"):
        model_bench.check_run(subprocess.CompletedProcess([], 1), log, "the channel run")


def test_channel_deck_sources_its_own_onset_check(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    benches = model_bench.channel_deck(tmp_path)
    deck = (benches / "channel_run.sp").read_text()
    assert f"source {tmp_path}/benches/onset_check.spice\n" in deck
    assert "set onset_pulses = ( xfirst xlarge )\n" in deck
    assert (benches / "onset_check.spice").read_text().startswith("*ng_script\n")
    edges = (tmp_path / "spice" / "sequencer_edges.spice").read_text()
    assert f'sim_args=["{tmp_path}/build/rtl/sequencer.vvp"]' in edges
    for path in tmp_path.rglob("*.sp*"):
        assert "$ROOT" not in path.read_text(), path

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "tests" / "run_sequencer_bench.sh"


def run_bench(bench, work=None, path=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if work is not None:
        environment["SIGNOFF_DIR"] = str(work)
    if path is not None:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    return subprocess.run(["sh", str(RUNNER), bench], cwd=ROOT, env=environment, capture_output=True, text=True)


def fake_tool(folder, name, script):
    folder.mkdir(exist_ok=True)
    tool = folder / name
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(0o755)
    return folder


# BENCHES
def test_sequencer_bench_passes(tmp_path):
    done = run_bench("sequencer_tb", tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "failures = 0\n", done.stderr
    log = (tmp_path / "sequencer_tb.log").read_text()
    assert log.count("not flagged") + log.count("held and flagged") == 3
    # Each hit after an unstrobed gate prints one outcome, so a case that did not run fails here.
    outcomes = [line for line in log.splitlines()
                if "follows an unstrobed 20 pC gate: " in line and " held " not in line]
    assert len(outcomes) == 12
    assert all(line.endswith(": no gate") or line.endswith("open at the strobe") for line in outcomes)
    # The tile and gate limit cases print their outcomes once each.
    assert log.count(": refused on the neighbour\n") == 1
    assert log.count(": taken on the neighbour\n") == 1
    assert log.count("into a 4 us gate: refused and flagged\n") == 1


def test_reset_test_passes(tmp_path):
    done = run_bench("sequencer_reset", tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "unknown_outputs = 0\n", done.stderr


def test_runner_works_without_signoff_folder():
    done = run_bench("sequencer_reset")
    assert done.returncode == 0, done.stderr
    assert done.stdout == "unknown_outputs = 0\n"


# TILE
def test_tile_vectors_keep_their_bit_order(tmp_path):
    binary = tmp_path / "tile_sequencer_bits.vvp"
    sources = ["tests/cases/tile_sequencer_bits_tb.sv", "rtl/tile_sequencer_cosim.sv", "rtl/tile_sequencer.sv",
               "rtl/sequencer.sv"]
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), *sources], cwd=ROOT,
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    done = subprocess.run(["vvp", "-n", str(binary)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    assert [line for line in lines if line.startswith("failures = ")] == ["failures = 0"], done.stdout


# BROKEN RUNS
@pytest.mark.parametrize("output", [
    "",
    "FAIL at 10.0 ns: something\n",
    "unknown_outputs = \n",
    "unknown_outputs = 3x\n",
    "unknown_outputs = -1\n",
    "unknown_outputs=0\n",
    "unknown_outputs = 0\nunknown_outputs = 0\n",
])
def test_runner_fails_on_missing_or_garbled_figure(tmp_path, output):
    tools = fake_tool(tmp_path / "bin", "vvp", f"printf '%s' '{output}'\n")
    done = run_bench("sequencer_reset", tmp_path / "work", tools)
    assert done.returncode != 0
    assert done.stdout == ""


def test_runner_fails_when_simulation_fails(tmp_path):
    tools = fake_tool(tmp_path / "bin", "vvp", "echo 'unknown_outputs = 0'\nexit 1\n")
    done = run_bench("sequencer_reset", tmp_path / "work", tools)
    assert done.returncode != 0
    assert done.stdout == ""


def test_runner_fails_when_build_fails(tmp_path):
    tools = fake_tool(tmp_path / "bin", "iverilog", "echo 'syntax error' >&2\nexit 1\n")
    done = run_bench("sequencer_tb", tmp_path / "work", tools)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "syntax error" in done.stderr


def test_runner_refuses_unknown_bench(tmp_path):
    done = run_bench("sequencer", tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_sequencer_cases(tmp_path):
    binary = tmp_path / "sequencer_cases"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), str(ROOT / "tests" / "sequencer_cases_tb.sv"),
                    str(ROOT / "rtl" / "sequencer.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    found = re.findall(r"(?m)^failures = (\d+)$", done.stdout)
    assert found == ["0"], done.stdout

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

from results import BEGIN, END, ResultsError, fill, limit_text, read_values, worst  # noqa: E402


def test_worst_under_a_maximum_either_order():
    row = {"name": "delay", "max": 10}
    assert worst(row, [("tt", 4.1), ("slow_cold", 4.9)]) == ("slow_cold", 4.9)
    assert worst(row, [("slow_cold", 4.9), ("tt", 4.1)]) == ("slow_cold", 4.9)


def test_worst_over_a_minimum_either_order():
    row = {"name": "gate", "min": 1.7}
    assert worst(row, [("tt", 2.03), ("fast_hot", 1.82)]) == ("fast_hot", 1.82)
    assert worst(row, [("fast_hot", 1.82), ("tt", 2.03)]) == ("fast_hot", 1.82)


def test_worst_of_a_window_is_nearest_either_end():
    row = {"name": "gain", "min": 42.5, "max": 57.5}
    values = [("tt", 49.5), ("slow_cold", 44.9), ("fast_hot", 55.05)]
    assert worst(row, values) == ("slow_cold", 44.9)
    assert worst(row, [("fast_hot", 56.0), ("slow_cold", 43.5)]) == ("slow_cold", 43.5)
    assert worst(row, [("slow_cold", 44.0), ("fast_hot", 57.0)]) == ("fast_hot", 57.0)
    assert worst({"name": "ramp", "min": -1.4, "max": 1.4}, [("a", -0.5), ("b", 0.2)]) == ("a", -0.5)


def test_value_past_its_limit_is_the_worst():
    assert worst({"name": "x", "max": 0}, [("a", 0.0), ("b", 3.0)]) == ("b", 3.0)


def test_limit_text():
    assert limit_text({"min": 47.5, "max": 52.5, "unit": "mV/pC"}) == "47.5 to 52.5 mV/pC"
    assert limit_text({"max": 0}) == "at most 0"
    assert limit_text({"min": 60, "unit": "deg"}) == "at least 60 deg"


def test_values_from_a_run(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ninl,tt,0.01,% FS,schematic\ninl,slow_cold,0.02,% FS,schematic\n")
    assert read_values(path) == {"inl": [("tt", 0.01), ("slow_cold", 0.02)]}


def test_garbled_or_missing_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ninl,tt,high,% FS,schematic\n")
    with pytest.raises(ResultsError, match="not a number"):
        read_values(path)
    with pytest.raises(ResultsError, match="missing"):
        read_values(tmp_path / "none.csv")


def test_fill_replaces_only_the_marked_part():
    document = f"head\n{BEGIN}\nold table\n{END}\ntail\n"
    assert fill(document, "new table\n") == f"head\n{BEGIN}\n\nnew table\n\n{END}\ntail\n"


def test_fill_without_markers_fails():
    with pytest.raises(ResultsError, match="marker"):
        fill("head\ntail\n", "table\n")
    with pytest.raises(ResultsError, match="marker"):
        fill(f"{END}\n{BEGIN}\n", "table\n")

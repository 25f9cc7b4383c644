import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCALE = {"p": 1e-12, "n": 1e-9, "u": 1e-6}


def value(text):
    """A number with an optional SPICE scale letter, or a sum of such numbers in braces."""
    total = 0.0
    for term in text.strip("{}").split("+"):
        match = re.fullmatch(r"([-+0-9.e]+)([pnu]?)", term.strip())
        if not match:
            raise ValueError(f"not a plain sum of numbers: {text}")
        total += float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    return total


def sequencer_timing():
    """The driven benches' sequencer timing, from the .csparam lines of benches/core_bench.spice."""
    timing = {}
    for line in (ROOT / "benches" / "core_bench.spice").read_text().splitlines():
        match = re.fullmatch(r"\.csparam (\w+)=(\S+)", line.strip())
        if match and match.group(1) != "logic_high":
            timing[match.group(1)] = value(match.group(2))
    return timing


def bridges():
    """Each model's parameters in spice/sequencer_edges.spice."""
    models = {}
    for line in (ROOT / "spice" / "sequencer_edges.spice").read_text().splitlines():
        match = re.fullmatch(r"\.model (\w+) \w+\((.*)\)", line.strip())
        if match:
            models[match.group(1)] = dict(re.findall(r"(\w+)=(\S+)", match.group(2)))
    return models


def cosim_delay():
    match = re.search(r"d_cosim .* delay=(\S+)", (ROOT / "spice" / "channel.spice").read_text())
    return float(match.group(1))


# TIMING OF THE DRIVEN BENCHES
# Listed miss: benches/core_bench.spice keeps the edges of the routed sequencer from before CLEAR acted on
# its edge, 4 to 7 ps off the present ones. With the present edges the driven benches' time step collapsed
# at SAMPLE's fall at tt (signoff/pending, driven_bench_edges).
EDGES_MISS = pytest.mark.xfail(strict=True, reason="driven benches keep the previous routed edges (signoff/pending)")


@EDGES_MISS
def test_clock_and_inputs_follow_the_input_bridges():
    timing, models = sequencer_timing(), bridges()
    assert timing["clock_first"] == pytest.approx(5.5e-9 + value(models["sequencer_input_clk"]["rise_delay"]))
    assert timing["clock_period"] == pytest.approx(25e-9)
    for edge in ("rise_delay", "fall_delay"):
        assert timing["gate_n_delay"] == pytest.approx(value(models["sequencer_input_gate_n"][edge]))
    assert timing["strobe_delay"] == pytest.approx(0.56e-9 + value(models["sequencer_input_strobe"]["rise_delay"]))


@pytest.mark.parametrize("output", [pytest.param("keep", marks=EDGES_MISS), "sample", pytest.param("arm", marks=EDGES_MISS)])
def test_outputs_follow_their_buffers_and_bridges(output):
    timing, models, delay = sequencer_timing(), bridges(), cosim_delay()
    buffer, bridge = models[f"sequencer_clock_to_{output}"], models[f"sequencer_output_{output}"]
    assert timing[f"{output}_rise"] == pytest.approx(delay + value(buffer["rise_delay"]))
    assert timing[f"{output}_fall"] == pytest.approx(delay + value(buffer["fall_delay"]))
    assert timing[f"{output}_rise_ramp"] == pytest.approx(value(bridge["t_rise"]))
    assert timing[f"{output}_fall_ramp"] == pytest.approx(value(bridge["t_fall"]))


def test_rise_and_fall_are_not_swapped():
    # The bridges' delays differ by a few ps, so a swapped pair must show in the ramps.
    timing = sequencer_timing()
    assert timing["keep_rise_ramp"] > timing["keep_fall_ramp"]
    assert timing["arm_fall"] > timing["arm_rise"]


def test_value_reads_sums_and_refuses_expressions():
    assert value("{300p+223p}") == pytest.approx(523e-12)
    assert value("25n") == pytest.approx(25e-9)
    with pytest.raises(ValueError):
        value("{vdd/2}")

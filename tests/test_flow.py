import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

from sequencer_flow import Failure, corner_slack, read, route_drc_count, route_log_count  # noqa: E402
from edges import edges, input_edge, models, output_edge, slew_swing, timing  # noqa: E402

# A corner's session as routed.tcl prints it, less the path reports.
SESSION = """\
[INFO ORD-0030] Using 1 thread(s).
routed = 1
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
antenna_violations = 0
cells = 251
cell_area_um2 = 4374.5
die_area_um2 = 20695.7
floating_outputs = clkload0/Y clkload1/Y
begin annotation
Found 2 unannotated drivers.
 clkload0/Y
 clkload1/Y
Found 0 partially unannotated drivers.
end annotation
check_setup_lines = 0
SETUP
HOLD
"""


def session(setup="21.9525", hold="0.2695", first="setup"):
    lines = {"setup": f"setup_slack_ns = {setup}", "hold": f"hold_slack_ns = {hold}"}
    text = SESSION.replace("SETUP", lines[first]).replace("HOLD", lines["hold" if first == "setup" else "setup"])
    return text


# Two violations of a real report, from a route stopped after its first iteration.
DRC_REPORT = """\
violation type: Metal Spacing
\tsrcs: net:_043_ net:_120_
\tbbox = (52.2200, 43.4050) - (52.3850, 43.5800) on Layer Metal2
violation type: Short
\tsrcs: net:_167_ net:net43
\tbbox = (86.3000, 72.5600) - (86.5000, 72.7600) on Layer Metal3
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 111.
[INFO DRT-0199]   Number of violations = 9.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""


# SLACK
def test_slack_of_known_session():
    assert corner_slack(session()) == pytest.approx(0.2695)


def test_worst_slack_in_either_order():
    for first in ("setup", "hold"):
        assert corner_slack(session("0.5", "0.1", first)) == pytest.approx(0.1)
        assert corner_slack(session("0.1", "0.5", first)) == pytest.approx(0.1)
        assert corner_slack(session("21.9", "-0.03", first)) == pytest.approx(-0.03)
        assert corner_slack(session("-1.2", "0.2", first)) == pytest.approx(-1.2)


def test_missing_slack_fails():
    with pytest.raises(Failure, match="hold_slack_ns is missing"):
        corner_slack(session().replace("hold_slack_ns = 0.2695\n", ""))


def test_garbled_slack_fails():
    for value in ("INF", "nan", "0.1x", ""):
        with pytest.raises(Failure):
            corner_slack(session(hold=value))


def test_slack_of_no_path_fails():
    with pytest.raises(Failure, match="no path"):
        corner_slack(session(setup="1e+30"))


def test_slack_printed_twice_fails():
    with pytest.raises(Failure, match="twice"):
        corner_slack(session() + "hold_slack_ns = 0.5\n")


def test_unrouted_design_fails():
    with pytest.raises(Failure, match="not routed"):
        corner_slack(session().replace("routed = 1", "routed = 0"))


def test_unconstrained_paths_fail():
    with pytest.raises(Failure, match="check_setup"):
        corner_slack(session().replace("check_setup_lines = 0", "check_setup_lines = 2"))


def test_net_without_parasitics_fails():
    text = session().replace("Found 2 unannotated drivers.\n", "Found 3 unannotated drivers.\n _042_/X\n")
    with pytest.raises(Failure, match="_042_/X"):
        corner_slack(text)


def test_annotation_report_that_counts_otherwise_fails():
    with pytest.raises(Failure, match="lists other"):
        corner_slack(session().replace("Found 2 unannotated", "Found 1 unannotated"))


def test_missing_annotation_report_fails():
    with pytest.raises(Failure, match="annotation report is missing"):
        corner_slack(session().replace("begin annotation\n", ""))


# VIOLATIONS
def test_drc_count_of_known_report():
    assert route_drc_count(DRC_REPORT) == 2


def test_empty_drc_report_is_clean():
    assert route_drc_count("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(Failure, match="unknown line"):
        route_drc_count(DRC_REPORT + "Segmentation fault\n")
    with pytest.raises(Failure, match="unknown line"):
        route_drc_count("\tbbox = (1, 2) - (3, 4) on Layer Metal2\n")


def test_route_log_count_is_the_last():
    assert route_log_count(ROUTE_LOG) == 0
    rising = ROUTE_LOG.replace("= 111.", "= 0.").replace("= 0.\n[INFO DRT-0198]", "= 5.\n[INFO DRT-0198]")
    assert route_log_count(rising) == 5


def test_unfinished_route_log_fails():
    with pytest.raises(Failure, match="no finished"):
        route_log_count(ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""))
    with pytest.raises(Failure, match="no finished"):
        route_log_count("")


def test_missing_report_fails(tmp_path):
    with pytest.raises(Failure, match="cannot read"):
        read(tmp_path / "5_route_drc.rpt")


# EDGES
LIBERTY = """\
library (sg13g2_stdcell_typ_1p20V_25C) {
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
"""


def point(pin, instance, cell, arrival, slew=20e-12):
    return {"pin": pin, "instance": instance, "cell": cell, "arrival": arrival, "slew": slew}


def reports():
    found = {"clock_arrival_ns": 0.25}
    for port in ("rst_n", "gate_n", "strobe", "read_req", "clear"):
        for edge, delay in (("rise", 60e-12), ("fall", 50e-12)):
            found[f"{port} {edge}"] = {"checks": [{"source_path": [
                point(port, "", "sequencer", 2.75e-9),
                point("in/A", "in", "sg13g2_buf_1", 2.76e-9),
                point("in/X", "in", "sg13g2_buf_1", 2.75e-9 + delay),
                point("reg/D", "reg", "sg13g2_dfrbpq_1", 2.9e-9)]}]}
    for port in ("keep", "sample", "arm", "read_trig", "hit", "pedestal"):
        for edge, arrival, slew in (("rise", 580e-12, 120e-12), ("fall", 560e-12, 90e-12)):
            found[f"{port} {edge}"] = {"checks": [{"source_path": [
                point("reg/Q", "reg", "sg13g2_dfrbpq_1", 450e-12),
                point("out/A", "out", "sg13g2_buf_1", 451e-12),
                point("out/X", "out", "sg13g2_buf_1", arrival - 1e-12, slew),
                point(port, "", "sequencer", arrival, slew)]}]}
    return found


def test_slew_swing_of_known_liberty():
    swing = slew_swing(LIBERTY)
    assert swing["rise"] == pytest.approx(0.6)
    assert swing["fall"] == pytest.approx(0.6)
    assert slew_swing(LIBERTY.replace("derate_from_library : 1", "derate_from_library : 0.5"))["rise"] == pytest.approx(1.2)


def test_liberty_without_thresholds_fails():
    with pytest.raises(Failure, match="slew_upper_threshold_pct_rise"):
        slew_swing(LIBERTY.replace("  slew_upper_threshold_pct_rise : 80;\n", ""))


def test_output_and_input_edges_of_known_paths():
    found = reports()
    assert output_edge(found, "keep", "rise") == ("out", "sg13g2_buf_1", 580e-12, 120e-12)
    buffer, cell, delay = input_edge(found, "gate_n", "fall")
    assert (buffer, cell) == ("in", "sg13g2_buf_1")
    assert delay == pytest.approx(50e-12)


def test_models_put_the_port_crossing_where_the_routed_design_has_it():
    lines = models(edges(reports(), slew_swing(LIBERTY)), "python3 flow/edges.py")
    assert lines[0].startswith("* Generated by python3 flow/edges.py")
    text = "\n".join(lines)
    # 580 ps less the clock's 250 ps and half of a 200 ps ramp; 560 less 250 and half of 150.
    assert ".model sequencer_clock_to_keep d_buffer(rise_delay=230p fall_delay=235p input_load=0)" in text
    assert "t_rise=200p t_fall=150p" in text
    assert "sequencer_input_clk adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=250p fall_delay=250p)" in text
    assert "sequencer_input_gate_n adc_bridge(in_low={0.5*vddd-0.01} in_high={0.5*vddd+0.01} rise_delay=60p fall_delay=50p)" in text
    assert '.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=300p' in text
    assert sum(line.startswith(".model") for line in lines) == 1 + 1 + 5 + 2 * 6


def test_timing_follows_the_models():
    found = edges(reports(), slew_swing(LIBERTY))
    lines = timing(found, "python3 flow/edges.py")
    assert lines[0].startswith("* Generated by python3 flow/edges.py")
    values = dict(line.split()[1].split("=") for line in lines if line.startswith(".csparam"))
    # The clock's 250 ps, the input buffer's 60 and 50 ps, and d_cosim's 300 ps on the buffers' 230 and 235 ps.
    assert values["clock_arrival"] == "250p"
    assert (values["gate_n_rise_delay"], values["gate_n_fall_delay"], values["strobe_rise_delay"]) == ("60p", "50p", "60p")
    assert (values["keep_rise"], values["keep_fall"]) == ("530p", "535p")
    assert (values["arm_rise_ramp"], values["arm_fall_ramp"]) == ("200p", "150p")
    names = {"clock_arrival", "gate_n_rise_delay", "gate_n_fall_delay", "strobe_rise_delay"}
    names |= {f"{port}_{edge}" for port in ("keep", "sample", "arm", "read_trig")
              for edge in ("rise", "fall", "rise_ramp", "fall_ramp")}
    assert set(values) == names and len(values) == len(names)


def test_swapped_report_swaps_the_edges():
    found = reports()
    found["arm rise"], found["arm fall"] = found["arm fall"], found["arm rise"]
    values = dict(line.split()[1].split("=") for line in timing(edges(found, slew_swing(LIBERTY)), "edges.py")
                  if line.startswith(".csparam"))
    # 560 ps less 250 and half of 150 rising, 580 less 250 and half of 200 falling.
    assert (values["arm_rise"], values["arm_fall"]) == ("535p", "530p")
    assert (values["arm_rise_ramp"], values["arm_fall_ramp"]) == ("150p", "200p")


def test_missing_or_garbled_path_fails():
    swing = slew_swing(LIBERTY)
    found = reports()
    del found["hit fall"]
    with pytest.raises(Failure, match="no path for hit fall"):
        edges(found, swing)
    found = reports()
    found["arm rise"] = {"checks": []}
    with pytest.raises(Failure, match="has no path"):
        edges(found, swing)
    found = reports()
    found["arm rise"]["checks"][0]["source_path"].pop()
    with pytest.raises(Failure, match="does not end at the port"):
        edges(found, swing)
    found = reports()
    del found["strobe rise"]["checks"][0]["source_path"][1]["arrival"]
    with pytest.raises(Failure, match="lacks a field"):
        edges(found, swing)
    for clock in (None, "0.25", True, float("nan"), 7.0):
        found = reports()
        found["clock_arrival_ns"] = clock
        with pytest.raises(Failure, match="mean clock arrival"):
            edges(found, swing)


def test_delay_below_zero_fails():
    found = reports()
    found["clock_arrival_ns"] = 0.5
    with pytest.raises(Failure, match="rising delay"):
        edges(found, slew_swing(LIBERTY))

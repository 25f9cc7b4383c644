import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

from sequencer_flow import Failure, corner_slack, read, route_drc_count, route_log_count  # noqa: E402
from edges import (edges, input_edge, liberty_attribute, models, output_edge, power_total, slew_swing,  # noqa: E402
                   supply, supply_lines, timing)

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
  nom_voltage : 1.2;
"""

OUTPUTS = ("keep", "sample", "arm", "read_trig", "hit", "pedestal", "gate_fault")


def power_report(internal, switching, leakage):
    """A design power report in report_power's form, with these parts in watts."""
    total = internal + switching + leakage
    return f"""\
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             {internal:.6e}   0.000000e+00   {leakage:.6e}   {internal + leakage:.6e}  50.0%
Combinational          0.000000e+00   {switching:.6e}   0.000000e+00   {switching:.6e}  50.0%
Clock                  0.000000e+00   0.000000e+00   0.000000e+00   0.000000e+00   0.0%
Macro                  0.000000e+00   0.000000e+00   0.000000e+00   0.000000e+00   0.0%
Pad                    0.000000e+00   0.000000e+00   0.000000e+00   0.000000e+00   0.0%
----------------------------------------------------------------
Total                  {internal:.6e}   {switching:.6e}   {leakage:.6e}   {total:.6e} 100.0%
                          50.0%      30.0%      20.0%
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
    for port in OUTPUTS:
        for edge, arrival, slew in (("rise", 580e-12, 120e-12), ("fall", 560e-12, 90e-12)):
            found[f"{port} {edge}"] = {"checks": [{"source_path": [
                point("reg/Q", "reg", "sg13g2_dfrbpq_1", 450e-12),
                point("out/A", "out", "sg13g2_buf_1", 451e-12),
                point("out/X", "out", "sg13g2_buf_1", arrival - 1e-12, slew),
                point(port, "", "sequencer", arrival, slew)]}]}
    # The clock alone draws 2.4 uW and leaks 0.6 uW. Each output's register at half a toggle a cycle adds
    # 0.24 uW, but SAMPLE's adds 0.48 uW.
    found["clock_sinks"] = 60
    found["latest_clock_arrival_ns"] = 0.3
    found["latest_clock_slew_ns"] = 0.06
    found["toggle_activity"] = 0.5
    found["power idle"] = power_report(2.0e-6, 0.4e-6, 0.6e-6)
    for port in OUTPUTS:
        extra = 0.48e-6 if port == "sample" else 0.24e-6
        found[f"power {port}"] = {"pins": [f"{port}_reg/Q"], "report": power_report(2.0e-6 + extra, 0.4e-6, 0.6e-6)}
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
    assert ('.model tile_sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tile_sequencer.vvp"] '
            "delay=300p") in text
    assert ".model sequencer_clock_to_gate_fault d_buffer(rise_delay=230p fall_delay=235p input_load=0)" in text
    assert sum(line.startswith(".model") for line in lines) == 2 + 1 + 5 + 2 * 7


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


# POWER
def test_power_total_of_known_report():
    values = power_total(power_report(2.0e-6, 0.4e-6, 0.6e-6))
    assert values["internal"] == pytest.approx(2.0e-6)
    assert values["switching"] == pytest.approx(0.4e-6)
    assert values["leakage"] == pytest.approx(0.6e-6)
    assert values["total"] == pytest.approx(3.0e-6)


def test_missing_or_garbled_power_report_fails():
    report = power_report(2.0e-6, 0.4e-6, 0.6e-6)
    with pytest.raises(Failure, match="no header"):
        power_total("")
    with pytest.raises(Failure, match="no header"):
        power_total(report.replace("Group ", "Grupo "))
    with pytest.raises(Failure, match="single Total"):
        power_total(report.replace("\nTotal ", "\nSum "))
    with pytest.raises(Failure, match="single Total"):
        power_total(report + report.splitlines()[-2] + "\n")
    with pytest.raises(Failure, match="garbled"):
        power_total(report.replace("2.000000e-06   4.000000e-07", "2.000000e-06   4.0x0000e-07"))
    with pytest.raises(Failure, match="add up"):
        power_total(report.replace("3.000000e-06 100.0%", "6.000000e-06 100.0%"))
    with pytest.raises(Failure, match="not a set of powers"):
        power_total(report.replace("6.000000e-07   3.000000e-06 100.0%", "nan   3.000000e-06 100.0%"))


# SUPPLY
def known_supply(found=None):
    found = found or reports()
    swing = slew_swing(LIBERTY)
    return supply(found, edges(found, swing), swing, liberty_attribute(LIBERTY, "nom_voltage"))


def test_supply_of_known_reports():
    values = known_supply()
    # 2.4 uW over 25 ns at 1.2 V is 50 fC a cycle, 25 fC an edge; 0.24 uW at 0.5 toggles a cycle is 10 fC.
    assert values["clock_charge"] == pytest.approx(25e-15)
    assert values["toggles"]["keep"]["charge"] == pytest.approx(10e-15)
    assert values["toggles"]["sample"]["charge"] == pytest.approx(20e-15)
    assert values["leakage_current"] == pytest.approx(0.5e-6)
    assert values["idle_power"] == pytest.approx(3.0e-6)
    # The latest clock pin at 0.30 ns with a 60 ps transition over 60% of the swing ends its ramp at 0.35 ns.
    assert values["clock_width"] == pytest.approx(0.35e-9)
    # KEEP rises at 580 ps with a 200 ps ramp and falls at 560 ps with 150 ps, from the clock's 250 ps.
    assert values["toggles"]["keep"]["width"] == pytest.approx(430e-12)
    assert values["toggles"]["keep"]["register"] == "keep_reg"


def test_swapped_power_reports_swap_the_charges():
    found = reports()
    found["power keep"], found["power sample"] = found["power sample"], found["power keep"]
    values = known_supply(found)
    assert values["toggles"]["keep"]["charge"] == pytest.approx(20e-15)
    assert values["toggles"]["sample"]["charge"] == pytest.approx(10e-15)


def test_supply_lines_give_every_charge_and_width():
    lines = supply_lines(known_supply(), "python3 flow/edges.py")
    assert lines[0].startswith("* Generated by python3 flow/edges.py")
    values = dict(line.split()[1].split("=") for line in lines if line.startswith(".param"))
    assert float(values["sequencer_clock_charge"]) == pytest.approx(25e-15)
    assert float(values["sequencer_sample_charge"]) == pytest.approx(20e-15)
    assert float(values["sequencer_gate_fault_width"]) == pytest.approx(430e-12)
    names = {"sequencer_clock_charge", "sequencer_clock_width", "sequencer_leakage_current", "sequencer_idle_power"}
    names |= {f"sequencer_{port}_{kind}" for port in OUTPUTS for kind in ("charge", "width")}
    assert set(values) == names and len(values) == len(names) == sum(line.startswith(".param") for line in lines)


def test_missing_or_garbled_power_input_fails():
    for change, message in (
            (lambda found: found.pop("power idle"), "idle design"),
            (lambda found: found.pop("power gate_fault"), "no power report for gate_fault"),
            (lambda found: found["power hit"].update(pins=["a/Q", "b/Q"]), "one register"),
            (lambda found: found["power hit"].update(pins=[]), "one register"),
            (lambda found: found["power arm"].update(report=found["power idle"]), "draw no power"),
            (lambda found: found.update(toggle_activity="0.5"), "toggle activity"),
            (lambda found: found.update(toggle_activity=0), "toggle activity"),
            (lambda found: found.pop("latest_clock_arrival_ns"), "latest_clock_arrival_ns"),
            (lambda found: found.update(latest_clock_arrival_ns=0.1), "before the mean"),
            (lambda found: found.update({"power idle": power_report(0.0, 0.0, 0.6e-6)}), "clock draws no power")):
        found = reports()
        change(found)
        with pytest.raises(Failure, match=message):
            known_supply(found)


def test_liberty_without_voltage_fails():
    with pytest.raises(Failure, match="nom_voltage"):
        liberty_attribute(LIBERTY.replace("  nom_voltage : 1.2;\n", ""), "nom_voltage")

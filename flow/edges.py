import json
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sequencer_flow import LIBERTY, PERIOD_NS, ROOT, WORK, Failure, read, run_flow, session  # noqa: E402

INPUTS = ["rst_n", "gate_n", "strobe", "read_req", "clear"]
OUTPUTS = ["keep", "sample", "arm", "read_trig", "hit", "pedestal", "gate_fault"]
DRIVEN = ["keep", "sample", "arm", "read_trig"]
TARGET = ROOT / "spice" / "sequencer_edges.spice"
TIMING = ROOT / "spice" / "sequencer_timing.spice"
SUPPLY = ROOT / "spice" / "sequencer_supply.spice"
COMMAND = "python3 flow/edges.py"
COSIM_DELAY_PS = 300
THRESHOLD = "in_low={0.5*vddd-0.01} in_high={0.5*vddd+0.01}"
CLOCK_THRESHOLD = "in_low={0.5*vddd} in_high={0.5*vddd}"
LEVELS = "out_low=0 out_high={vddd} out_undef={0.5*vddd}"


# PARSING
def liberty_attribute(liberty, name, default=None):
    """A library attribute that the Liberty gives once, or with one value wherever it repeats."""
    found = re.findall(rf"^\s*{name}\s*:\s*([0-9.eE+-]+)\s*;", liberty, re.MULTILINE)
    if not found:
        if default is None:
            raise Failure(f"the Liberty has no {name}")
        return default
    if len(set(found)) != 1:
        raise Failure(f"the Liberty gives {name} more than one value")
    try:
        return float(found[0])
    except ValueError:
        raise Failure(f"the Liberty's {name} is not a number: {found[0]!r}") from None


def slew_swing(liberty):
    """Share of the full swing that Liberty's transitions span, rising and falling, with its slew derate."""
    derate = liberty_attribute(liberty, "slew_derate_from_library", 1.0)
    swing = {}
    for edge in ("rise", "fall"):
        lower = liberty_attribute(liberty, f"slew_lower_threshold_pct_{edge}")
        upper = liberty_attribute(liberty, f"slew_upper_threshold_pct_{edge}")
        if not 0 <= lower < upper <= 100:
            raise Failure(f"the Liberty's {edge} slew thresholds are {lower} and {upper}")
        swing[edge] = (upper - lower) / 100 / derate
    return swing


POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$")


def power_total(report):
    """Internal, switching, leakage and total power in watts, from the Total line of report_power."""
    lines = [line.strip() for line in report.splitlines()]
    if not any(line.split()[:5] == ["Group", "Internal", "Switching", "Leakage", "Total"] for line in lines if line):
        raise Failure("the power report has no header")
    totals = [POWER_TOTAL.match(line) for line in lines if line.startswith("Total")]
    if len(totals) != 1 or not totals[0]:
        raise Failure("the power report has no single Total line of four figures")
    try:
        internal, switching, leakage, total = (float(value) for value in totals[0].groups())
    except ValueError:
        raise Failure(f"the power report's Total line is garbled: {totals[0].group(0)!r}") from None
    values = {"internal": internal, "switching": switching, "leakage": leakage, "total": total}
    if not all(math.isfinite(value) and value >= 0 for value in values.values()):
        raise Failure(f"the power report's Total line is not a set of powers: {totals[0].group(0)!r}")
    if abs(internal + switching + leakage - total) > 1e-3 * total + 1e-12:
        raise Failure(f"the power report's parts do not add up to its total: {totals[0].group(0)!r}")
    return values


def first_path(reports, key):
    if key not in reports:
        raise Failure(f"no path for {key}")
    checks = reports[key].get("checks") if isinstance(reports[key], dict) else None
    if not checks or not checks[0].get("source_path"):
        raise Failure(f"the report for {key} has no path")
    points = checks[0]["source_path"]
    for point in points:
        if not {"pin", "instance", "cell", "arrival"} <= point.keys():
            raise Failure(f"a point of the path for {key} lacks a field")
    return points


def output_edge(reports, port, edge):
    """The port's driver, its cell, the arrival from the clock port's edge and the slew at the port, in seconds."""
    points = first_path(reports, f"{port} {edge}")
    end = points[-1]
    if end["pin"] != port or end["instance"] != "" or "slew" not in end:
        raise Failure(f"the path for {port} {edge} does not end at the port")
    drivers = [point for point in points[:-1] if point["instance"]]
    if not drivers:
        raise Failure(f"the path for {port} {edge} has no driver")
    return drivers[-1]["instance"], drivers[-1]["cell"], end["arrival"], end["slew"]


def input_edge(reports, port, edge):
    """The port's buffer, its cell and the delay from the port through it, in seconds."""
    points = first_path(reports, f"{port} {edge}")
    if points[0]["pin"] != port or points[0]["instance"] != "" or len(points) < 3:
        raise Failure(f"the path for {port} {edge} does not start at the port")
    buffer, output = points[1], points[2]
    if not buffer["instance"] or output["instance"] != buffer["instance"] or output["pin"] == buffer["pin"]:
        raise Failure(f"the path for {port} {edge} does not pass through one input buffer")
    return buffer["instance"], buffer["cell"], output["arrival"] - points[0]["arrival"]


def picoseconds(seconds, what):
    value = round(seconds * 1e12)
    if value <= 0:
        raise Failure(f"{what} comes out at {seconds * 1e12:.1f} ps")
    return value


# EDGES
def edges(reports, swing):
    """Every delay and ramp of the bridges in whole picoseconds, with the paths that they come from."""
    clock = reports.get("clock_arrival_ns")
    if isinstance(clock, bool) or not isinstance(clock, (int, float)) or not 0 < clock < 5:
        raise Failure(f"the mean clock arrival is {clock!r} ns")
    found = {"clock": picoseconds(clock * 1e-9, "the clock's arrival"), "inputs": {}, "outputs": {}}
    for port in INPUTS:
        rise = input_edge(reports, port, "rise")
        fall = input_edge(reports, port, "fall")
        if rise[:2] != fall[:2]:
            raise Failure(f"{port} rises and falls through different buffers")
        found["inputs"][port] = {"buffer": rise[0], "cell": rise[1], "rise": picoseconds(rise[2], port),
                                 "fall": picoseconds(fall[2], port)}
    for port in OUTPUTS:
        driver, cell, rise_arrival, rise_slew = output_edge(reports, port, "rise")
        fall_driver, fall_cell, fall_arrival, fall_slew = output_edge(reports, port, "fall")
        if (driver, cell) != (fall_driver, fall_cell):
            raise Failure(f"{port} rises and falls from different drivers")
        rise_ramp = rise_slew / swing["rise"]
        fall_ramp = fall_slew / swing["fall"]
        found["outputs"][port] = {
            "driver": driver, "cell": cell, "rise_arrival": rise_arrival, "fall_arrival": fall_arrival,
            "rise_slew": rise_slew, "fall_slew": fall_slew,
            "rise": picoseconds(rise_arrival - clock * 1e-9 - rise_ramp / 2, f"{port}'s rising delay"),
            "fall": picoseconds(fall_arrival - clock * 1e-9 - fall_ramp / 2, f"{port}'s falling delay"),
            "rise_ramp": picoseconds(rise_ramp, port), "fall_ramp": picoseconds(fall_ramp, port)}
    return found


def models(found, command):
    """The lines of the bridges' file."""
    lines = [
        f"* Generated by {command} from the routed sequencer at the typical corner. Do not edit.",
        "* Each input bridge switches at half of VDDD. The clock's bridge carries the tree's mean arrival at the",
        "* registers and each input's carries its buffer. Each output's delay is the rest of its path from CLK,",
        "* less half of its ramp, so that the port crosses half of VDDD when it does in the routed design. A ramp",
        "* spans the full swing at the slope that Liberty's transition gives between its thresholds.",
        "",
        "* SEQUENCER",
        "* The vector ports of d_cosim list the most significant bit first. d_cosim adds its delay to every",
        f"* output, 1 ns unless given. We give {COSIM_DELAY_PS} ps, so the outputs switch that much later than in the",
        "* routed design. With 1 ps the analog solver's rejected steps reached Icarus after it had moved on, and",
        "* the shim printed time reversal errors at every gate edge.",
        f'.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] '
        f"delay={COSIM_DELAY_PS}p",
        "* The tile's three sequencers run under one d_cosim with the same delay and take the same bridges.",
        f'.model tile_sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tile_sequencer.vvp"] '
        f"delay={COSIM_DELAY_PS}p",
        "",
        "* INPUTS",
        "* The clock's bridge reads 0 up to half of VDDD and 1 above it. A band between would read X there, and",
        "* Icarus takes 0 to X to 1 as two rising edges. The clock's falling edge moves no register, so it takes",
        "* the rising edge's delay.",
        f".model sequencer_input_clk adc_bridge({CLOCK_THRESHOLD} rise_delay={found['clock']}p "
        f"fall_delay={found['clock']}p)",
    ]
    for port in INPUTS:
        edge = found["inputs"][port]
        lines += [
            f"* {port} through {edge['buffer']} ({edge['cell']})",
            f".model sequencer_input_{port} adc_bridge({THRESHOLD} rise_delay={edge['rise']}p "
            f"fall_delay={edge['fall']}p)",
        ]
    lines += ["", "* OUTPUTS"]
    for port in OUTPUTS:
        edge = found["outputs"][port]
        lines += [
            f"* {port} from {edge['driver']} ({edge['cell']}), {edge['rise_arrival'] * 1e12:.0f} ps after CLK rising "
            f"and {edge['fall_arrival'] * 1e12:.0f} ps falling, transitions {edge['rise_slew'] * 1e12:.0f} and "
            f"{edge['fall_slew'] * 1e12:.0f} ps",
            f".model sequencer_clock_to_{port} d_buffer(rise_delay={edge['rise']}p fall_delay={edge['fall']}p "
            "input_load=0)",
            f".model sequencer_output_{port} dac_bridge({LEVELS} t_rise={edge['rise_ramp']}p "
            f"t_fall={edge['fall_ramp']}p)",
        ]
    return lines


def timing(found, command):
    """The lines of the driven benches' timing file."""
    lines = [
        f"* Generated by {command} from the routed sequencer at the typical corner, with",
        "* spice/sequencer_edges.spice. Do not edit.",
        "* The edges of the bridges in seconds, for the benches that drive the logic nets themselves. Each",
        "* output's rise and fall run from the clock bridge's output to the start of its ramp, d_cosim's "
        f"{COSIM_DELAY_PS} ps",
        "* and the output's buffer.",
        f".csparam clock_arrival={found['clock']}p",
        f".csparam gate_n_rise_delay={found['inputs']['gate_n']['rise']}p",
        f".csparam gate_n_fall_delay={found['inputs']['gate_n']['fall']}p",
        f".csparam strobe_rise_delay={found['inputs']['strobe']['rise']}p",
    ]
    for port in DRIVEN:
        edge = found["outputs"][port]
        lines += [
            f".csparam {port}_rise={COSIM_DELAY_PS + edge['rise']}p",
            f".csparam {port}_fall={COSIM_DELAY_PS + edge['fall']}p",
            f".csparam {port}_rise_ramp={edge['rise_ramp']}p",
            f".csparam {port}_fall_ramp={edge['fall_ramp']}p",
        ]
    return lines


# SUPPLY
def supply(reports, found, swing, voltage):
    """Charge per clock edge and per output toggle from the power reports, with their pulses' widths."""
    activity = reports.get("toggle_activity")
    if isinstance(activity, bool) or not isinstance(activity, (int, float)) or not 0 < activity <= 2:
        raise Failure(f"the toggle activity is {activity!r}")
    if not 0 < voltage < 5:
        raise Failure(f"the supply is {voltage} V")
    period = PERIOD_NS * 1e-9
    if "power idle" not in reports or not isinstance(reports["power idle"], str):
        raise Failure("no power report for the idle design")
    idle = power_total(reports["power idle"])
    dynamic = idle["total"] - idle["leakage"]
    if dynamic <= 0:
        raise Failure("the clock draws no power")

    # The tree switches from the clock port's edge until the latest register's clock ramp ends.
    sinks = reports.get("clock_sinks")
    latest = reports.get("latest_clock_arrival_ns")
    slew = reports.get("latest_clock_slew_ns")
    for name, value in (("clock_sinks", sinks), ("latest_clock_arrival_ns", latest), ("latest_clock_slew_ns", slew)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < PERIOD_NS * 1e3:
            raise Failure(f"{name} is {value!r}")
    if latest < reports["clock_arrival_ns"]:
        raise Failure("the latest clock arrival comes before the mean one")
    values = {
        "clock_charge": dynamic * period / voltage / 2,
        "clock_width": (latest + slew / swing["rise"] / 2) * 1e-9,
        "leakage_current": idle["leakage"] / voltage,
        "idle_power": idle["total"],
        "toggles": {},
    }

    # A toggle's current flows from the registers' clock edge until the port's ramp ends.
    clock = reports["clock_arrival_ns"] * 1e-9
    for port in OUTPUTS:
        entry = reports.get(f"power {port}")
        if not isinstance(entry, dict) or not isinstance(entry.get("report"), str):
            raise Failure(f"no power report for {port}")
        pins = entry.get("pins")
        if not isinstance(pins, list) or not pins or len({str(pin).rpartition("/")[0] for pin in pins}) != 1:
            raise Failure(f"{port} is not driven from one register: {pins!r}")
        extra = power_total(entry["report"])["total"] - idle["total"]
        if extra <= 0:
            raise Failure(f"{port}'s toggles draw no power")
        edge = found["outputs"][port]
        end = max(edge["rise_arrival"] + edge["rise_ramp"] * 1e-12 / 2, edge["fall_arrival"] + edge["fall_ramp"] * 1e-12 / 2)
        values["toggles"][port] = {"register": pins[0].rpartition("/")[0], "charge": extra * period / activity / voltage,
                                   "width": end - clock}
    return values


def significant(value):
    return f"{value:.4g}"


def supply_lines(values, command):
    """The lines of the supply file."""
    lines = [
        f"* Generated by {command} from the routed sequencer's power report at the typical corner. Do not edit.",
        "* The charge that one sequencer draws from VDDD and returns to DVSS. The clock's comes from report_power",
        "* with every input still, less leakage, split evenly between the rising and the falling edge. Its",
        "* pulse starts at CLK's edge and lasts until the latest register's clock ramp ends. Each output's",
        "* charge is what its register adds when it toggles, with its fanout and the port's 23 fF, and its",
        "* pulse starts at the registers' clock edge and lasts until the port's ramp ends. Charges are in",
        "* coulombs, widths in seconds.",
        f".param sequencer_clock_charge={significant(values['clock_charge'])}",
        f".param sequencer_clock_width={significant(values['clock_width'])}",
    ]
    for port in OUTPUTS:
        toggle = values["toggles"][port]
        lines += [
            f"* {port} from {toggle['register']}",
            f".param sequencer_{port}_charge={significant(toggle['charge'])}",
            f".param sequencer_{port}_width={significant(toggle['width'])}",
        ]
    lines += [
        "* Leakage flows all the time, and the idle power is the clock's and the leakage together.",
        f".param sequencer_leakage_current={significant(values['leakage_current'])}",
        f".param sequencer_idle_power={significant(values['idle_power'])}",
    ]
    return lines


# RUN
def main():
    run_flow()
    paths = WORK / "edges_typ.json"
    paths.unlink(missing_ok=True)
    session("typ", "edges.tcl", SEQUENCER_EDGES_JSON=str(paths))
    try:
        reports = json.loads(read(paths))
    except json.JSONDecodeError as error:
        raise Failure(f"{paths} is not JSON: {error}") from None
    liberty = read(Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lib" / LIBERTY["typ"])
    swing = slew_swing(liberty)
    found = edges(reports, swing)
    charges = supply(reports, found, swing, liberty_attribute(liberty, "nom_voltage"))
    files = ((TARGET, models(found, COMMAND)), (TIMING, timing(found, COMMAND)), (SUPPLY, supply_lines(charges, COMMAND)))
    for target, lines in files:
        target.write_text("\n".join(lines) + "\n")
        print(f"edges: wrote {target.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except Failure as failure:
        print(f"Error: {failure}")
        sys.exit(1)

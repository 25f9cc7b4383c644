import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "sequencer" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "sequencer" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "sequencer" / "base"
SDC = ROOT / "flow" / "sequencer.sdc"
PERIOD_NS = 25.0
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
VALUE = re.compile(r"^([a-z_0-9]+) = (.*)$")


class Failure(Exception):
    pass


# PARSING
def read_values(text):
    """The NAME = VALUE lines of a session's log; a name printed twice is an error."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in values:
            raise Failure(f"{name} is printed twice")
        values[name] = value.strip()
    return values


def number(values, name):
    if name not in values:
        raise Failure(f"{name} is missing")
    try:
        value = float(values[name])
    except ValueError:
        raise Failure(f"{name} is not a number: {values[name]!r}") from None
    if not math.isfinite(value):
        raise Failure(f"{name} is not finite: {values[name]!r}")
    return value


def count(values, name):
    value = number(values, name)
    if value != int(value) or value < 0:
        raise Failure(f"{name} is not a count: {values[name]!r}")
    return int(value)


def unannotated_drivers(text):
    """Drivers that report_parasitic_annotation lists between the session's markers."""
    lines = text.splitlines()
    if lines.count("begin annotation") != 1 or lines.count("end annotation") != 1:
        raise Failure("the parasitic annotation report is missing")
    part = lines[lines.index("begin annotation") + 1:lines.index("end annotation")]
    if len(part) < 2:
        raise Failure("the parasitic annotation report is cut short")
    whole = re.fullmatch(r"Found (\d+) unannotated drivers\.", part[0])
    partial = re.fullmatch(r"Found (\d+) partially unannotated drivers\.", part[-1])
    if not whole or not partial:
        raise Failure("the parasitic annotation report has an unknown form")
    pins = [line.strip() for line in part[1:-1]]
    if len(pins) != int(whole[1]) or not all(line.startswith(" ") and pin for line, pin in zip(part[1:-1], pins)):
        raise Failure("the parasitic annotation report lists other than it counts")
    if int(partial[1]):
        raise Failure(f"{partial[1]} drivers are partly without parasitics")
    return pins


def corner_slack(text):
    """Worst setup or hold slack of one corner's session, after its checks that the result is routed and timed."""
    values = read_values(text)
    if values.get("routed") != "1":
        raise Failure("the design is not routed")
    if count(values, "check_setup_lines"):
        raise Failure("check_setup finds unconstrained or unclocked paths")
    if "floating_outputs" not in values:
        raise Failure("floating_outputs is missing")
    floating = set(values["floating_outputs"].split())
    if missing := set(unannotated_drivers(text)) - floating:
        raise Failure(f"nets without parasitics: {' '.join(sorted(missing))}")
    setup = number(values, "setup_slack_ns")
    hold = number(values, "hold_slack_ns")
    for name, slack in (("setup", setup), ("hold", hold)):
        if abs(slack) >= PERIOD_NS:
            raise Failure(f"the {name} slack {slack} ns is no path's")
    return min(setup, hold)


def route_drc_count(report):
    """Violations in detailed route's report: a block for each, its first line 'violation type: ...'."""
    found = 0
    for line in report.splitlines():
        if line.startswith("violation type: "):
            found += 1
        elif found and re.match(r"\s+(srcs:|bbox = |congestion information|comment)", line):
            continue
        elif line.strip():
            raise Failure(f"unknown line in the route DRC report: {line!r}")
    return found


def route_log_count(log):
    """The violation count that detailed route printed last."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", log, re.MULTILINE)
    if not counts or "[INFO DRT-0198] Complete detail routing." not in log:
        raise Failure("the route log has no finished detailed route")
    return int(counts[-1])


# RUNS
def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}") from None


def run_flow():
    """The stock flow from nothing, through flow/run.sh."""
    if "FLOW_HOME" not in os.environ:
        raise Failure("FLOW_HOME is not set")
    if subprocess.run([str(ROOT / "flow" / "run.sh")], stdout=sys.stderr).returncode:
        raise Failure("the flow failed")


def session(corner, script="routed.tcl", **extra_env):
    """One openroad session of SCRIPT on the routed design with one corner's Liberty; its log's text."""
    liberty = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lib" / LIBERTY[corner]
    for path in (RESULTS / "6_final.odb", RESULTS / "6_final.spef", liberty, SDC):
        if not path.is_file():
            raise Failure(f"{path} does not exist")
    env = dict(os.environ, SEQUENCER_RESULTS=str(RESULTS), SEQUENCER_LIBERTY=str(liberty), SEQUENCER_SDC=str(SDC),
               **extra_env)
    log = WORK / f"{Path(script).stem}_{corner}.log"
    with open(log, "w") as out:
        status = subprocess.run(
            ["openroad", "-no_init", "-threads", "1", "-exit", str(ROOT / "flow" / script)],
            env=env, stdout=out, stderr=subprocess.STDOUT, cwd=WORK).returncode
    text = read(log)
    if status or re.search(r"^(\[ERROR|Error)", text, re.MULTILINE):
        raise Failure(f"the {corner} session of {script} failed; see {log}")
    return text


def main():
    run_flow()
    slack = {}
    antennas = set()
    for corner in ("slow", "fast"):
        text = session(corner)
        slack[corner] = corner_slack(text)
        values = read_values(text)
        antennas.add(count(values, "antenna_violations"))
        print(f"{corner}: {count(values, 'cells')} cells, {number(values, 'cell_area_um2')} um2 of cells"
              f" in {number(values, 'die_area_um2')} um2, worst slack {slack[corner]} ns", file=sys.stderr)
    if len(antennas) != 1:
        raise Failure("the two sessions count different antenna violations")
    drc = route_drc_count(read(REPORTS / "5_route_drc.rpt"))
    if drc != route_log_count(read(LOGS / "5_2_route.log")):
        raise Failure("the route DRC report and the route log disagree")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"violations = {drc + antennas.pop()}")


if __name__ == "__main__":
    try:
        main()
    except Failure as failure:
        print(f"Error: {failure}")
        sys.exit(1)

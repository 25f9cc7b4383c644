import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "model" / "blocks"
OSDI_MODELS = ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]
PHOTOELECTRONS = [1, 3, 10, 30, 100]

# What each deck prints, by name.
DECK_FIGURES = {
    "divider": ["divider_in_v", "divider_vcm_v", "divider_sum_v", "divider_r1_current_a", "divider_r2_current_a"],
    "integrator": ["reset_test_current_a", "reset_drop_negative_v", "reset_drop_positive_v",
                   "charge_drawn_c", "charge_int_before_v", "charge_int_after_v"],
    "integrator_gain": ["gain_int_op_v", "gain_at_1hz", "gain_at_10hz", "gain_of_100_hz", "gain_of_1_hz"],
    "sample_hold": ["hold_int_low_v", "hold_out_low_v", "hold_int_high_v", "hold_out_high_v",
                    "droop_low_change_v", "droop_high_change_v", "droop_span_s"],
    "core": [f"{edge}_s_{count}" for count in PHOTOELECTRONS for edge in ("crossing", "gate_rise", "reset_rise")]
            + ["gate_open_s", "gate_close_s"],
}

# The longest deck starts first, so that two workers finish together.
DECK_ORDER = ["core", "sample_hold", "integrator_gain", "integrator", "divider"]

# Bounds that only a broken run or a broken block leaves.
SANE = {
    "r1_ohm": (10e3, 40e3),
    "r2_ohm": (10e3, 40e3),
    "cf_farad": (5e-12, 15e-12),
    "a0": (300, 1e7),
    "fu_hz": (5e6, 1e9),
    "ron_ohm": (10, 100e3),
    "hold_gain": (0.9, 1.1),
    "hold_pedestal_v": (-0.1, 0.1),
    "droop_v_per_s": (-100, 100),
    **{f"delay_{count}pe_s": (0.1e-9, 50e-9) for count in PHOTOELECTRONS},
    "gate_s": (0.5e-6, 5e-6),
    **{f"gate_delay_{count}pe_s": (0.1e-9, 50e-9) for count in PHOTOELECTRONS},
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
# ngspice warns that gmin stepping failed when it then finds the operating point another way, so a
# failure counts only as a failed meas, an error or an aborted analysis.
NGSPICE_FAILURE = re.compile(r"^\s*error\b|failed!|timestep too small|simulation\(s\) aborted", re.IGNORECASE)


class CharacteriseError(Exception):
    pass


# READING
def read_figures(text, names, source="the deck"):
    """The value printed under each of NAMES as 'name = value', which must appear, parse and agree."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in found:
            found[match.group(1)].append(match.group(2))
    figures = {}
    for name, words in found.items():
        if not words:
            raise CharacteriseError(f"{source} printed no line '{name} = value'")
        try:
            values = {float(word) for word in words}
        except ValueError:
            raise CharacteriseError(f"{source} printed '{name} = {words[0]}', which is not a number") from None
        if len(values) > 1:
            raise CharacteriseError(f"{source} printed {name} {len(values)} times with different values")
        value = values.pop()
        if not math.isfinite(value):
            raise CharacteriseError(f"{source} printed {name} = {value}")
        figures[name] = value
    return figures


def check_log(text, source="the deck"):
    """Fail on any line where ngspice or the deck reports an error."""
    for line in text.splitlines():
        if NGSPICE_FAILURE.search(line):
            raise CharacteriseError(f"{source}: {line.strip()[:120]}")


# ARITHMETIC
def resistance(volts_high, volts_low, current):
    """Resistance between two nodes from the current that flows from the first to the second."""
    if current <= 0 or volts_high <= volts_low:
        raise CharacteriseError(f"a resistor carries {current:.4g} A across {volts_high - volts_low:.4g} V, "
                                "against the drive")
    return (volts_high - volts_low) / current


def feedback_capacitance(charge, before, after):
    """Charge drawn from the summing node over the step of INT that it makes."""
    step = after - before
    if charge <= 0 or step <= 0:
        raise CharacteriseError(f"{charge:.4g} C drawn from SUM stepped INT by {step:.4g} V, so INT did not rise")
    return charge / step


def switch_resistance(current, drop_negative, drop_positive):
    """On-resistance from the switch's drops at a test current of each sign, which cancels the offset."""
    if current <= 0 or drop_positive <= drop_negative:
        raise CharacteriseError(f"the reset switch drops {drop_negative:.4g} V at -{current:.4g} A and "
                                f"{drop_positive:.4g} V at +{current:.4g} A, against the test current")
    return (drop_positive - drop_negative) / (2 * current)


def hold_transfer(first, second, reference=1.2):
    """Gain and pedestal of the hold from two (INT, held OUT) levels in either order. The pedestal is
    OUT - INT on the line through both, at INT = REFERENCE."""
    (int_a, out_a), (int_b, out_b) = first, second
    if abs(int_b - int_a) < 0.1:
        raise CharacteriseError(f"the hold sampled INT at {int_a:.4g} V and {int_b:.4g} V, too close for a slope")
    gain = (out_b - out_a) / (int_b - int_a)
    pedestal = out_a + gain * (reference - int_a) - reference
    return gain, pedestal


def drift_rate(change, span):
    """Rate of change of a held voltage that moved by CHANGE over SPAN seconds, with its sign."""
    if span <= 0:
        raise CharacteriseError(f"a droop span of {span:.4g} s")
    return change / span


def edge_delay(crossing, edge, name):
    if crossing <= 0 or edge <= crossing:
        raise CharacteriseError(f"{name}: the edge at {edge:.4g} s does not follow the crossing at {crossing:.4g} s")
    return edge - crossing


def parameters_from(figures):
    """The model's parameters, from the figures of every deck."""
    divider = figures["divider"]
    integrator = figures["integrator"]
    gain = figures["integrator_gain"]
    hold = figures["sample_hold"]
    core = figures["core"]
    parameters = {
        "r1_ohm": resistance(divider["divider_vcm_v"], divider["divider_in_v"], divider["divider_r1_current_a"]),
        "r2_ohm": resistance(divider["divider_sum_v"], divider["divider_in_v"], divider["divider_r2_current_a"]),
        "cf_farad": feedback_capacitance(integrator["charge_drawn_c"], integrator["charge_int_before_v"],
                                         integrator["charge_int_after_v"]),
    }

    if abs(gain["gain_int_op_v"] - 1.7) > 0.01:
        raise CharacteriseError(f"INT sits at {gain['gain_int_op_v']:.4g} V in the gain run, outside 10 mV of 1.7 V")
    if abs(gain["gain_at_10hz"] / gain["gain_at_1hz"] - 1) > 0.01:
        raise CharacteriseError(f"the open-loop gain falls from {gain['gain_at_1hz']:.4g} at 1 Hz to "
                                f"{gain['gain_at_10hz']:.4g} at 10 Hz, so it is not flat at DC")
    parameters["a0"] = gain["gain_at_1hz"]
    # fu is the gain-bandwidth product, read where the gain falls through 100 and one pole holds. That
    # is the fu of the series resistance 1/(2 pi fu Cf) at the summing node for signals well below it.
    # The gain's own crossing of 1, with Cf to ground, lies lower, since the second pole acts there.
    parameters["fu_hz"] = 100 * gain["gain_of_100_hz"]

    parameters["ron_ohm"] = switch_resistance(integrator["reset_test_current_a"], integrator["reset_drop_negative_v"],
                                              integrator["reset_drop_positive_v"])

    hold_gain, pedestal = hold_transfer((hold["hold_int_low_v"], hold["hold_out_low_v"]),
                                        (hold["hold_int_high_v"], hold["hold_out_high_v"]))
    parameters["hold_gain"] = hold_gain
    parameters["hold_pedestal_v"] = pedestal
    # The droop is the mean of its rates at the two held levels, which stands for the middle of the range.
    low = drift_rate(hold["droop_low_change_v"], hold["droop_span_s"])
    high = drift_rate(hold["droop_high_change_v"], hold["droop_span_s"])
    parameters["droop_v_per_s"] = (low + high) / 2

    for count in PHOTOELECTRONS:
        parameters[f"delay_{count}pe_s"] = edge_delay(core[f"crossing_s_{count}"], core[f"reset_rise_s_{count}"],
                                                      f"RESET_N at {count} photoelectrons")
    parameters["gate_s"] = edge_delay(core["gate_open_s"], core["gate_close_s"], "the 10 photoelectron gate")
    for count in PHOTOELECTRONS:
        parameters[f"gate_delay_{count}pe_s"] = edge_delay(core[f"crossing_s_{count}"], core[f"gate_rise_s_{count}"],
                                                           f"GATE at {count} photoelectrons")
    return parameters


def check_sane(parameters):
    for name, (low, high) in SANE.items():
        if name not in parameters:
            raise CharacteriseError(f"{name} was not derived")
        if not low <= parameters[name] <= high:
            raise CharacteriseError(f"{name} = {parameters[name]:.6g}, outside {low:.4g} to {high:.4g}")


# DECKS
def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacteriseError(f"{', '.join(missing)} not set; signoff runs this script")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = Path(settings[name]).resolve()
        if not path.is_file():
            raise CharacteriseError(f"{name} names {path}, which is missing")
        settings[name] = str(path)
    return settings


def spiceinit():
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for model in OSDI_MODELS:
        path = osdi / f"{model}.osdi"
        if not path.is_file():
            raise CharacteriseError(f"{path} is missing")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def write_deck(name, out, settings):
    source = BLOCKS / f"{name}.sp"
    if not source.is_file():
        raise CharacteriseError(f"{source} is missing")
    title, _, body = source.read_text().partition("\n")
    deck = out / f"{name}.sp"
    deck.write_text(f"{title}\n.include {settings['SIGNOFF_HEADER']}\n.include {settings['SIGNOFF_NETLIST']}\n"
                    + body.replace("$ROOT", str(ROOT)))
    return deck


def run_deck(deck):
    """Run one deck in its folder and return what it printed and the seconds that it took."""
    log, messages = deck.with_suffix(".log"), deck.with_suffix(".err")
    start = time.time()
    # The models' warnings go to stderr, apart from the figures, so that no line of either is split.
    with open(log, "w") as output, open(messages, "w") as errors:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output, stderr=errors,
                                stdin=subprocess.DEVNULL)
    seconds = time.time() - start
    text = log.read_text(errors="replace")
    check_log(text, deck.name)
    check_log(messages.read_text(errors="replace"), deck.name)
    if result.returncode != 0:
        raise CharacteriseError(f"ngspice stopped with status {result.returncode} on {deck.name}; see {log}")
    return text, seconds


def main(arguments):
    if len(arguments) != 1:
        raise CharacteriseError("usage: python3 model/characterise.py OUTDIR")
    out = Path(arguments[0]).resolve()
    out.mkdir(parents=True, exist_ok=True)
    result = out / "parameters.txt"
    result.unlink(missing_ok=True)
    settings = environment()
    (out / ".spiceinit").write_text(spiceinit())
    decks = [write_deck(name, out, settings) for name in DECK_ORDER]

    print(f"corner {settings['SIGNOFF_CORNER']}: {settings['SIGNOFF_VDD']} V, {settings['SIGNOFF_TEMP']} C")
    start = time.time()
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(DECK_ORDER, pool.map(run_deck, decks)))
    figures = {}
    for name, (text, seconds) in runs.items():
        print(f"deck {name}: {seconds:.0f} s")
        figures[name] = read_figures(text, DECK_FIGURES[name], f"{name}.sp")
    print(f"decks: {time.time() - start:.0f} s")

    parameters = parameters_from(figures)
    for name, value in parameters.items():
        print(f"{name} = {value:.7g}")
    check_sane(parameters)
    temporary = out / "parameters.txt.partial"
    temporary.write_text("".join(f"{name} {value:.7g}\n" for name, value in parameters.items()))
    temporary.replace(result)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except CharacteriseError as error:
        print(f"Error: {error}")
        sys.exit(1)

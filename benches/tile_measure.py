import math
import os
import sys
from pathlib import Path

CHANNELS = "abc"
NOMINAL_GAIN = 50e9  # V/C, 50 mV/pC at OUT
STROBE_LATENCY = 1e-6
HELD_TOLERANCE = 0.02  # V, OUT against INT where SAMPLE fell, offset and pedestal step included
HOLD_LEAD = 5e-9


class MeasureError(Exception):
    pass


# READING
def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by the names asked for
    in lower case. ngspice keeps the case that the deck gave a node in the header."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = [name.lower() for name in lines[0].split()]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number} is not a row of numbers: {line.strip()[:60]}") from None
        if len(row) != len(header) or not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}:{number} has {len(row)} values, or one that is not finite, where {len(header)} are wanted")
        for name, value in zip(header, row):
            columns[name].append(value)
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two rows")
    scale = columns[header[0]]
    if any(b < a for a, b in zip(scale, scale[1:])):
        raise MeasureError(f"{path}: its first column does not rise")
    return scale, {name: columns[name] for name in names}


# WAVES
def value_at(times, values, at):
    """VALUES at AT, linear between the points around it."""
    if not times[0] <= at <= times[-1]:
        raise MeasureError(f"{at:.6g} s lies outside the run, {times[0]:.6g} to {times[-1]:.6g} s")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[high]
    share = (at - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def falls(times, values, level, start, end):
    """Times where VALUES fall through LEVEL after START and before END, linear between points."""
    found = []
    for k in range(1, len(times)):
        if values[k - 1] >= level > values[k]:
            at = times[k - 1] + (values[k - 1] - level) / (values[k - 1] - values[k]) * (times[k] - times[k - 1])
            if start <= at < end:
                found.append(at)
    return found


# CROSSTALK
def plan_roles(cases):
    """The aggressor and the victims of a plan of three cases: the aggressor alone, with the victims, and
    the victims alone, each case a mapping of channel to charge."""
    if len(cases) != 3:
        raise MeasureError(f"the plan has {len(cases)} cases where three are wanted")
    alone, together, victims_alone = cases
    charged = [channel for channel in CHANNELS if alone[channel] > 0]
    if len(charged) != 1:
        raise MeasureError("the first case must charge exactly one channel")
    aggressor = charged[0]
    victims = [channel for channel in CHANNELS if channel != aggressor]
    if together[aggressor] != alone[aggressor] or victims_alone[aggressor] != 0:
        raise MeasureError("the aggressor must carry its charge in the second case only beside the first")
    for channel in victims:
        if together[channel] <= 0 or together[channel] != victims_alone[channel]:
            raise MeasureError(f"channel {channel} must carry one charge in the second and third cases")
    return aggressor, victims


def worst(values):
    """The value of largest magnitude, with its sign. Of two of equal magnitude, the first."""
    if not values:
        raise MeasureError("there is nothing to take the worst of")
    return max(values, key=abs)


def case_outcome(times, waves, channel, start, reading, charge, logic_half):
    """Whether CHANNEL took its event of CHARGE that started at START, and OUT at READING."""
    gate_n, sample = waves[f"gate_n_{channel}"], waves[f"sample_{channel}"]
    integrator, out = waves[f"int_{channel}"], waves[f"out_{channel}"]
    opened = falls(times, gate_n, logic_half, start, start + STROBE_LATENCY)
    held = value_at(times, out, reading)
    drops = falls(times, sample, logic_half, start, reading)
    if not opened or not drops:
        return False, held
    # INT is read just before SAMPLE falls, since the hold switch kicks it by a few millivolts as it opens.
    tracked = value_at(times, integrator, drops[-1] - HOLD_LEAD)
    charged = tracked - value_at(times, integrator, start) > 0.5 * NOMINAL_GAIN * charge
    kept = abs(held - tracked) < HELD_TOLERANCE
    return charged and kept, held


def crosstalk(times, waves, plan):
    """Figures of the crosstalk bench: PLAN rows are start, reading, the logic's half level and the charge
    of each channel."""
    cases = [{channel: row[f"charge_{channel}"] for channel in CHANNELS} for row in plan]
    aggressor, victims = plan_roles(cases)
    starts = [row["start"] for row in plan]
    if any(b <= a for a, b in zip(starts, starts[1:])):
        raise MeasureError("the cases must start in order")
    ends = starts[1:] + [times[-1]]

    false_gates = 0
    taken = {channel: [] for channel in CHANNELS}
    held = {channel: [] for channel in CHANNELS}
    for row, case, end in zip(plan, cases, ends):
        for channel in CHANNELS:
            if case[channel] > 0:
                was_taken, value = case_outcome(times, waves, channel, row["start"], row["reading"], case[channel],
                                                row["logic_half"])
                taken[channel].append(was_taken)
                held[channel].append(value)
            else:
                false_gates += len(falls(times, waves[f"gate_n_{channel}"], row["logic_half"], row["start"], end))

    figures = {"false_gates": false_gates}
    shifts = []
    for channel in victims:
        shift = (held[channel][0] - held[channel][1]) * 1e3
        figures[f"shift_{channel}_mv"] = shift
        shifts.append(shift)
    figures["shift_mv"] = worst(shifts)
    figures["taken"] = sum(all(taken[channel]) for channel in victims)
    figures["aggressor_taken"] = sum(taken[aggressor])
    return figures


# COMMANDS
WAVE_COLUMNS = {
    **{f"gate_n_{c}": f"v(gate_n_{c})" for c in CHANNELS},
    **{f"sample_{c}": f"v(sample_{c})" for c in CHANNELS},
    **{f"int_{c}": f"v(xtile.xcore_{c}.int)" for c in CHANNELS},
    **{f"out_{c}": f"v(out_{c})" for c in CHANNELS},
}
PLAN_COLUMNS = ["charge_a", "charge_b", "charge_c", "readings", "logic_half"]


def read_plan(path):
    scale, columns = read_table(path, PLAN_COLUMNS)
    plan = []
    for k, start in enumerate(scale):
        row = {name: columns[name][k] for name in PLAN_COLUMNS}
        plan.append({"start": start, "reading": row["readings"], "logic_half": row["logic_half"],
                     **{f"charge_{c}": row[f"charge_{c}"] for c in CHANNELS}})
    return plan


def read_waves(path):
    names = list(WAVE_COLUMNS.values())
    times, columns = read_table(path, [name.lower() for name in names])
    return times, {key: columns[name.lower()] for key, name in WAVE_COLUMNS.items()}


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if arguments == ["crosstalk"]:
        times, waves = read_waves(folder / "tile_waves.txt")
        figures = crosstalk(times, waves, read_plan(folder / "tile_cases.txt"))
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    else:
        raise MeasureError("usage: tile_measure.py crosstalk")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"Error: {error}")
        sys.exit(1)

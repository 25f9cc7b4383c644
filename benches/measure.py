import math
import os
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


# READING
def read_columns(path, count):
    """Rows of floats from an ngspice wrdata file, each with exactly COUNT columns (None: as the first row)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number} is not a row of numbers: {line.strip()[:60]}") from None
        if count is None:
            count = len(row)
        if len(row) != count or not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}:{number} has {len(row)} values, or one that is not finite, where {count} are wanted")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path} holds no rows")
    return rows


# LINEARITY
def residuals_percent(charges, volts, span):
    """Each point's residual from the least-squares line, as a percentage of the line's rise over 0 to SPAN."""
    if len(charges) != len(volts) or len(charges) < 3:
        raise MeasureError("the fit needs at least three charges, each with its held voltage")
    if len(set(charges)) != len(charges):
        raise MeasureError("a charge appears twice")
    count = len(charges)
    mean_charge = sum(charges) / count
    mean_volts = sum(volts) / count
    spread = sum((q - mean_charge) ** 2 for q in charges)
    slope = sum((q - mean_charge) * (v - mean_volts) for q, v in zip(charges, volts)) / spread
    if slope <= 0:
        raise MeasureError(f"the output falls with charge (slope {slope:.4g} V/C), so the channel or the data is wrong")
    return [100 * (v - mean_volts - slope * (q - mean_charge)) / (slope * span) for q, v in zip(charges, volts)]


def inl_percent(charges, volts, span):
    """Largest residual from the least-squares line, as a percentage of the line's rise over 0 to SPAN."""
    return max(abs(residual) for residual in residuals_percent(charges, volts, span))


# NOISE
def window_noise(frequencies, densities, window):
    """RMS of a noise density (V/sqrt(Hz)) seen as the difference of two samples WINDOW seconds apart."""
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise MeasureError("the noise spectrum needs at least two points")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])) or frequencies[0] <= 0:
        raise MeasureError("the noise spectrum's frequencies must rise from above zero")
    if window <= 0:
        raise MeasureError("the window must be longer than zero")
    # Where the points lie further apart than an eighth of the weighting's period 1/WINDOW, its ripple
    # is not resolved, so its mean of 2 stands in.
    steps = [b - a for a, b in zip(frequencies, frequencies[1:])] + [frequencies[-1] - frequencies[-2]]
    weights = [2.0 if step > 1 / (8 * window) else 4 * math.sin(math.pi * f * window) ** 2
               for f, step in zip(frequencies, steps)]
    weighted = [w * d * d for w, d in zip(weights, densities)]
    total = sum((b - a) * (wa + wb) / 2 for a, b, wa, wb in zip(frequencies, frequencies[1:], weighted, weighted[1:]))
    return math.sqrt(total)


def charge_gain(frequencies, real, imaginary, at):
    """Volts per coulomb of an impulse of charge, from the transimpedance at the frequency nearest AT."""
    if not frequencies:
        raise MeasureError("the AC response is empty")
    index = min(range(len(frequencies)), key=lambda i: abs(math.log(frequencies[i] / at)))
    return 2 * math.pi * frequencies[index] * math.hypot(real[index], imaginary[index])


# LOOPS
def phase_margin(frequencies, real, imaginary):
    """Phase margin in degrees of a loop gain T, at its first fall through unity gain."""
    if len(frequencies) < 2 or not len(frequencies) == len(real) == len(imaginary):
        raise MeasureError("the loop gain needs at least two frequencies")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise MeasureError("the loop gain's frequencies must rise")
    magnitudes = [math.hypot(x, y) for x, y in zip(real, imaginary)]
    if magnitudes[0] <= 1:
        raise MeasureError("the loop gain is below unity at the lowest frequency, so it is not a closed loop's")
    phases, turn = [], 0.0
    for x, y in zip(real, imaginary):
        phase = math.degrees(math.atan2(y, x)) + turn
        if phases and phase - phases[-1] > 180:
            turn -= 360
            phase -= 360
        elif phases and phase - phases[-1] < -180:
            turn += 360
            phase += 360
        phases.append(phase)
    for k in range(1, len(frequencies)):
        if magnitudes[k - 1] > 1 >= magnitudes[k]:
            share = math.log(magnitudes[k - 1]) / (math.log(magnitudes[k - 1]) - math.log(magnitudes[k]))
            return 180 + phases[k - 1] + share * (phases[k] - phases[k - 1])
    raise MeasureError("the loop gain never falls through unity")


# START-UP
def settle_time(times, values, ramp_end, tolerance=0.02, final_span=10e-6):
    """Time after RAMP_END when VALUES last leave TOLERANCE of their mean over the last FINAL_SPAN."""
    if len(times) != len(values) or len(times) < 2 or times[-1] - times[0] <= final_span:
        raise MeasureError("the start-up record is shorter than its final span")
    tail = [v for t, v in zip(times, values) if t >= times[-1] - final_span]
    final = sum(tail) / len(tail)
    if final == 0:
        raise MeasureError("the current settles at zero, so the circuit did not start")
    outside = [t for t, v in zip(times, values) if abs(v - final) > tolerance * abs(final)]
    return max(0.0, max(outside, default=times[0]) - ramp_end)


# COMMANDS
def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if arguments[:1] == ["inl"] and len(arguments) == 2:
        charges, volts = zip(*read_columns(folder / "inl_points.txt", 2))
        print(f"inl_pct = {inl_percent(charges, volts, float(arguments[1])):.6g}")
    elif arguments[:1] == ["noise"] and len(arguments) == 3:
        rms = window_noise(*zip(*read_columns(folder / "noise_spectrum.txt", 2)), float(arguments[1]))
        gain = charge_gain(*zip(*read_columns(folder / "charge_response.txt", 3)), float(arguments[2]))
        print(f"noise_out_uv = {rms * 1e6:.6g}")
        print(f"charge_gain_mv_pc = {gain * 1e-9:.6g}")
        print(f"noise_pc = {rms / gain * 1e12:.6g}")
    elif arguments[:1] == ["loop"] and len(arguments) >= 2:
        margins = [phase_margin(*zip(*read_columns(folder / name, 3))) for name in arguments[1:]]
        print(f"pm_deg = {min(margins):.6g}")
    elif arguments[:1] == ["settle"] and len(arguments) >= 3 and len(arguments) % 2 == 1:
        worst = 0.0
        for name, ramp_end in zip(arguments[1::2], arguments[2::2]):
            columns = list(zip(*read_columns(folder / name, None)))
            if len(columns) % 2:
                raise MeasureError(f"{name} does not hold pairs of time and current")
            for current in columns[1::2]:
                worst = max(worst, settle_time(columns[0], current, float(ramp_end)))
        print(f"settle_us = {worst * 1e6:.6g}")
    else:
        raise MeasureError("usage: measure.py inl SPAN_COULOMBS | noise WINDOW_SECONDS GAIN_FREQUENCY_HZ | loop FILE... | "
                           "settle FILE RAMP_END_SECONDS ...")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"Error: {error}")
        sys.exit(1)

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_columns, residuals_percent  # noqa: E402
from model_bench import BenchError, read_parameters  # noqa: E402

FULL_SCALE = 20e-12
PHOTOELECTRONS = [1, 3, 10, 30, 100]
CORNERS = ["tt", "slow_cold", "fast_hot"]


# READING
def gate_delays(path):
    """Delays from threshold crossing to GATE, in ns, at 1 to 100 photoelectrons."""
    names = [f"gate_delay_{count}pe_s" for count in PHOTOELECTRONS]
    values = read_parameters(path, names)
    return [values[name] * 1e9 for name in names]


# PLOTS
def transfer(table, points, picture):
    rows = read_columns(table, 3)
    if any(row[2] != 1 for row in rows):
        raise MeasureError(f"{table} holds an event that the model did not flag")
    charges = [row[0] * 1e-12 for row in rows]
    volts = [row[1] for row in rows]
    measured_charges, measured_volts = zip(*read_columns(points, 2))

    figure, (upper, lower) = plot.subplots(2, 1, figsize=(6.4, 5.6), sharex=True,
                                           gridspec_kw={"height_ratios": [3, 2]})
    upper.plot([q * 1e12 for q in charges], volts, color="tab:blue", label="model, 100 charges")
    upper.plot([q * 1e12 for q in measured_charges], measured_volts, "o", color="tab:red", fillstyle="none",
               label="transistors, extracted core")
    upper.set_ylabel("held OUT (V)")
    upper.legend(loc="upper left")
    upper.grid(alpha=0.3)

    lower.plot([q * 1e12 for q in charges], residuals_percent(charges, volts, FULL_SCALE), color="tab:blue")
    lower.plot([q * 1e12 for q in measured_charges], residuals_percent(measured_charges, measured_volts, FULL_SCALE), "o",
               color="tab:red", fillstyle="none")
    lower.set_xlabel("anode charge (pC)")
    lower.set_ylabel("INL (% FS)")
    lower.grid(alpha=0.3)
    figure.suptitle("Transfer curve at tt: make records")
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


def timing(picture, *parameter_files):
    if len(parameter_files) != len(CORNERS):
        raise MeasureError(f"the timing plot needs one parameter file for each of {', '.join(CORNERS)}")
    figure, axes = plot.subplots(figsize=(6.4, 4.0))
    for corner, path in zip(CORNERS, parameter_files):
        delays = gate_delays(path)
        axes.plot(PHOTOELECTRONS, delays, "o-", label=f"{corner}, walk {max(delays) - min(delays):.2f} ns")
    axes.set_xscale("log")
    axes.set_xlabel("photoelectrons (0.2 pC each)")
    axes.set_ylabel("threshold crossing to GATE (ns)")
    axes.set_ylim(bottom=0)
    axes.legend()
    axes.grid(alpha=0.3, which="both")
    axes.set_title("Delay and walk of the extracted core at each corner's temperature: make records", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["transfer"] and len(sys.argv) == 5:
            transfer(*sys.argv[2:])
        elif sys.argv[1:2] == ["timing"] and len(sys.argv) >= 3:
            timing(*sys.argv[2:])
        else:
            raise MeasureError("usage: plot_records.py transfer TABLE INL_POINTS PNG | timing PNG PARAMETERS...")
    except (MeasureError, BenchError, OSError, ValueError) as error:
        print(f"Error: {error}")
        sys.exit(1)

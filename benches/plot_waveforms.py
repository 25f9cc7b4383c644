import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

NAMES = ["IN", "GATE", "RESET_N", "SAMPLE", "INT", "OUT", "HIT"]


def read(path):
    rows = [[float(word) for word in line.split()] for line in Path(path).read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != 2 * len(NAMES) for row in rows):
        sys.exit(f"Error: {path} does not hold {len(NAMES)} waveforms")
    time = [row[0] * 1e6 for row in rows]
    return time, {name: [row[2 * n + 1] for row in rows] for n, name in enumerate(NAMES)}


def main(source, target):
    time, waves = read(source)
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(8, 7))
    axes[0].plot(time, waves["IN"])
    axes[0].set_ylabel("IN (V)")
    for name in ("GATE", "RESET_N", "SAMPLE"):
        axes[1].plot(time, waves[name], label=name)
    axes[1].set_ylabel("logic (V)")
    axes[1].legend(loc="upper right", fontsize=8)
    axes[2].plot(time, waves["INT"], label="INT")
    axes[2].plot(time, waves["OUT"], label="OUT")
    axes[2].set_ylabel("V")
    axes[2].legend(loc="upper left", fontsize=8)
    axes[3].plot(time, waves["HIT"])
    axes[3].set_ylabel("HIT (V)")
    axes[3].set_xlabel("time (us)")
    figure.suptitle("Channel at typical with the extracted comparator and monostable:\n1, 10 and 100 photoelectrons (make demo)")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:3])

#!/usr/bin/env python3
"""Phase noise plot of I"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
FLOOR = -200.0


def main(source, target):
    lines = Path(source).read_text().splitlines()
    title = lines[0].lstrip("# ").strip()
    names = lines[1].split(",")
    data = np.loadtxt(lines[2:], delimiter=",")
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SystemExit(f"{source} does not hold one column for each of {', '.join(names)}")

    # Draw each source and the total
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for column, name in enumerate(names[1:], start=1):
        style = {"color": "black", "linewidth": 2.0} if name == "total" else {"linewidth": 1.2}
        shown = np.where(data[:, column] > FLOOR, data[:, column], np.nan)
        axes.semilogx(data[:, 0], shown, label=name, **style)
    axes.set_xlabel("Offset from 2 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=8, wrap=True)
    axes.set_xlim(data[0, 0], data[-1, 0])
    top = np.max(data[:, 1:])
    axes.set_ylim(top - 70, top + 5)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(target)
    print(f"phase_noise: wrote {target}")


if __name__ == "__main__":
    source = sys.argv[1] if len(sys.argv) > 1 else HERE / "phase_noise.csv"
    main(source, HERE / "phase_noise.png")

#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure import read_wrdata  # noqa: E402

ROW_US = 8.0


def main(data, image):
    t, (col, out) = read_wrdata(data, 2)
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=100)
    time_us = t * 1e6
    axes[0].plot(time_us, col, color="tab:blue")
    axes[0].set_ylabel("col (V)")
    axes[1].plot(time_us, out, color="tab:red")
    axes[1].set_ylabel("out (V)")
    axes[1].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, linewidth=0.4)
        for row in (1, 2):
            axis.axvline(row * ROW_US, color="grey", linewidth=0.6)
    axes[0].set_title("reset row, dark read, full read: read bench at tt, extracted core, other blocks schematic",
                      fontsize=9)
    figure.tight_layout()
    figure.savefig(image)


if __name__ == "__main__":
    main(Path(sys.argv[1]), Path(sys.argv[2]))

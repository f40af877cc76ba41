#!/usr/bin/env python3
"""Settling time of the full read, from the waveform that benches/read.spice writes."""
import os
import sys
from pathlib import Path

from measure import read_wrdata, settle_time

BAND_V = 2e-3  # 0.1% of the 2 V step


def main(folder):
    fields = (folder / "settle_window.txt").read_text().split()
    if len(fields) != 3 or fields[0] != "settle_window":
        raise ValueError(f"garbled settle_window.txt: {fields}")
    t_start, t_end = float(fields[1]), float(fields[2])
    t, (out,) = read_wrdata(folder / "settle_out.dat", 1)
    print(f"settle_us = {1e6 * settle_time(t, out, t_start, t_end, BAND_V):.4f}")


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]))
    except (KeyError, OSError, ValueError) as error:
        print(f"read post: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
from measure import read_table, read_wrdata, run_post, settle_time

BAND_V = 2e-3  # 0.1% of the 2 V step


def main(folder):
    window = read_table(folder / "settle_window.txt", 2)
    if len(window) != 1:
        raise ValueError(f"settle_window.txt holds {len(window)} windows, not 1")
    [[t_start, t_end]] = window
    t, (_, out) = read_wrdata(folder / "waveforms.dat", 2)
    print(f"settle_us = {1e6 * settle_time(t, out, t_start, t_end, BAND_V):.4f}")


if __name__ == "__main__":
    run_post(main, "read post")

#!/usr/bin/env python3
import numpy

from measure import inl_pct, read_table, run_post

SPAN_V = 0.5
READS = 9


def main(folder):
    rows = read_table(folder / "inl_points.txt", 2)
    if len(rows) != READS:
        raise ValueError(f"inl_points.txt holds {len(rows)} reads, not {READS}")
    difference, held = numpy.array(rows).T
    print(f"inl_pct = {inl_pct(difference, held, SPAN_V):.5f}")


if __name__ == "__main__":
    run_post(main, "inl post")

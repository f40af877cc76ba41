#!/usr/bin/env python3
"""INL of the held output against the column difference, from benches/inl.spice."""
import os
import sys
from pathlib import Path

import numpy

from measure import inl_pct

SPAN_V = 0.5
READS = 9


def main(folder):
    rows = []
    for line in (folder / "inl_points.txt").read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"garbled line in inl_points.txt: {line!r}")
        rows.append((float(fields[0]), float(fields[1])))
    if len(rows) != READS:
        raise ValueError(f"inl_points.txt holds {len(rows)} reads, not {READS}")
    difference, held = numpy.array(rows).T
    print(f"inl_pct = {inl_pct(difference, held, SPAN_V):.5f}")


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]))
    except (KeyError, OSError, ValueError) as error:
        print(f"inl post: {error}", file=sys.stderr)
        sys.exit(1)

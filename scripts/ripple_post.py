#!/usr/bin/env python3
"""Ripple rejection from the four phase changes that benches/ripple.spice writes."""
import os
import sys
from pathlib import Path

from measure import rejection_db, ripple_error

RIPPLE_MV = 20.0
PHASES = (0, 90, 180, 270)


def main(folder):
    changes = {}
    for line in (folder / "ripple_changes.txt").read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"garbled line in ripple_changes.txt: {line!r}")
        changes[int(fields[0])] = float(fields[1])
    if sorted(changes) != list(PHASES):
        raise ValueError(f"ripple_changes.txt holds phases {sorted(changes)}, not {list(PHASES)}")
    error = ripple_error(*(changes[phase] for phase in PHASES))
    print(f"ripple_error_mv = {error:.5f}")
    print(f"rejection_db = {rejection_db(RIPPLE_MV, error):.3f}")


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]))
    except (KeyError, OSError, ValueError) as error:
        print(f"ripple post: {error}", file=sys.stderr)
        sys.exit(1)

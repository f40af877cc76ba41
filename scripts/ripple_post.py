#!/usr/bin/env python3
from measure import read_table, rejection_db, ripple_error, run_post

RIPPLE_MV = 20.0
PHASES = (0, 90, 180, 270)


def main(folder):
    changes = {int(phase): change for phase, change in read_table(folder / "ripple_changes.txt", 2)}
    if sorted(changes) != list(PHASES):
        raise ValueError(f"ripple_changes.txt holds phases {sorted(changes)}, not {list(PHASES)}")
    error = ripple_error(*(changes[phase] for phase in PHASES))
    print(f"ripple_error_mv = {error:.5f}")
    print(f"rejection_db = {rejection_db(RIPPLE_MV, error):.3f}")


if __name__ == "__main__":
    run_post(main, "ripple post")

#!/usr/bin/env python3
from measure import read_table, rejection_db, ripple_error, run_post

RIPPLE_MV = 20.0
PHASES = (0, 90, 180, 270)


def main(folder):
    rows = read_table(folder / "ripple_changes.txt", 2)
    phases = sorted(phase for phase, _ in rows)
    if phases != list(PHASES):
        raise ValueError(f"ripple_changes.txt holds phases {phases}, not {list(PHASES)}")
    changes = {int(phase): change for phase, change in rows}
    error = ripple_error(*(changes[phase] for phase in PHASES))
    print(f"ripple_error_mv = {error:.5f}")
    print(f"rejection_db = {rejection_db(RIPPLE_MV, error):.3f}")


if __name__ == "__main__":
    run_post(main, "ripple post")

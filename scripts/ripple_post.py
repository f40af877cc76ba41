#!/usr/bin/env python3
from measure import read_table, rejection_db, ripple_error, run_post

PHASES = (0, 90, 180, 270)
READS = ("dark", "full")
AMPLITUDE_TOLERANCE = 1e-3  # relative spread allowed between the measured ripple amplitudes


def read_changes(path):
    """Ripple amplitudes and the changes at PHASES from one read's table, both in mV."""
    rows = read_table(path, 3)
    phases = sorted(phase for phase, _, _ in rows)
    if phases != list(PHASES):
        raise ValueError(f"{path.name} holds phases {phases}, not {list(PHASES)}")
    amplitudes = [amplitude for _, amplitude, _ in rows]
    changes = {int(phase): change for phase, _, change in rows}
    return amplitudes, [changes[phase] for phase in PHASES]


def main(folder):
    amplitudes = []
    errors = {}
    for read in READS:
        read_amplitudes, changes = read_changes(folder / f"ripple_{read}.txt")
        amplitudes += read_amplitudes
        errors[read] = ripple_error(*changes)

    # RIPPLE AMPLITUDE
    # every rippled run measured the same supply swing, or the runs are not comparable
    ripple_mv = sum(amplitudes) / len(amplitudes)
    if ripple_mv <= 0:
        raise ValueError(f"no ripple on the rippled supply ({ripple_mv} mV)")
    if max(amplitudes) - min(amplitudes) > AMPLITUDE_TOLERANCE * ripple_mv:
        raise ValueError(f"ripple amplitudes differ between runs: {amplitudes}")
    print(f"ripple_mv = {ripple_mv:.4f}")

    # REJECTION
    rejections = {}
    for read in READS:
        rejections[read] = rejection_db(ripple_mv, errors[read])
        print(f"ripple_error_{read}_mv = {errors[read]:.5f}")
        print(f"rejection_{read}_db = {rejections[read]:.3f}")
    print(f"rejection_db = {min(rejections.values()):.3f}")


if __name__ == "__main__":
    run_post(main, "ripple post")

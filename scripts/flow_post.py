#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.M)


class ReportError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text!r} is not a finite number")
    return value


def count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise ReportError(f"{what}: {text!r} is not a count")
    return int(text)


def single(pattern, text, what):
    """The groups of the one line that matches pattern."""
    found = re.findall(pattern, text, re.M)
    if not found:
        raise ReportError(f"no {what}")
    if len(found) > 1:
        raise ReportError(f"{what} appears {len(found)} times")
    return found[0]


def read(path):
    if not path.is_file():
        raise ReportError(f"{path.name}: no such file")
    return path.read_text(errors="replace")


# TIMING REPORT
def timing(text, corner):
    """Worst setup (with recovery) and worst hold (with removal) slack of one corner's report."""
    library = single(r"^FLOW STA corner (\S+) (\S+)\s*$", text, "corner line")
    if library != (corner, LIBRARIES[corner]):
        raise ReportError(f"the report is of corner {library[0]} ({library[1]}), not {corner}")
    unannotated = count(single(r"^FLOW SPEF unannotated (\S+)\s*$", text, "annotation count"),
                        "annotation count")
    if unannotated:
        raise ReportError(f"{unannotated} loaded drivers have no parasitics from the SPEF")
    setup = number(single(r"^worst slack max (\S+)\s*$", text, "worst setup slack"), "worst setup slack")
    hold = number(single(r"^worst slack min (\S+)\s*$", text, "worst hold slack"), "worst hold slack")
    return setup, hold


def antennas(text):
    return count(single(r"^\[INFO ANT-0002\] Found (\S+) net violations\.\s*$", text, "antenna check"),
                 "antenna check")


def size(text):
    """Cells, their area and the core area in um2."""
    cells, cell_area, core_area = single(
        r"^FLOW SIZE cells (\S+) cell_area_um2 (\S+) core_area_um2 (\S+)\s*$", text, "size line")
    core_area = number(core_area, "core area")
    if core_area <= 0:
        raise ReportError(f"core area {core_area} is not positive")
    return count(cells, "cell count"), number(cell_area, "cell area"), core_area


# ROUTING LOG
def routing(text):
    """Violations left by the last pass of detailed routing."""
    end = text.rfind(ROUTE_DONE)
    if end < 0:
        raise ReportError("detailed routing did not complete")
    counts = ROUTE_COUNT.findall(text, 0, end)
    if not counts:
        raise ReportError("no violation count before the end of detailed routing")
    return count(counts[-1], "routing violations")


# FLOW LOG
def wall_time(text):
    return number(single(r"^flow_s = (\S+)\s*$", text, "flow wall time"), "flow wall time")


# FIGURES
def figures(folder):
    """The bench's three figures from the logs in folder."""
    folder = Path(folder)
    slacks = {corner: min(timing(read(folder / f"sta_{corner}.log"), corner)) for corner in LIBRARIES}
    violations = routing(read(folder / "route.log")) + antennas(read(folder / "sta_slow.log"))
    return {"slack_slow_ns": slacks["slow"], "slack_fast_ns": slacks["fast"], "violations": violations}


def layout(folder):
    """Cell count, core area, utilisation and the flow's wall time, for the README."""
    folder = Path(folder)
    cells, cell_area, core_area = size(read(folder / "sta_slow.log"))
    return {
        "cells": cells,
        "area_um2": round(core_area, 1),
        "utilisation_pct": round(100 * cell_area / core_area, 1),
        "flow_s": wall_time(read(folder / "flow.log")),
    }


def text(value):
    """Fixed-point, so that a small slack never prints in exponent form."""
    if isinstance(value, int):
        return str(value)
    return f"{value:.4f}".rstrip("0").rstrip(".")


def lines(values):
    return "\n".join(f"{name} = {text(value)}" for name, value in values.items())


def main(arguments):
    if len(arguments) == 2 and arguments[0] == "--layout":
        reader, folder = layout, arguments[1]
    elif len(arguments) == 1:
        reader, folder = figures, arguments[0]
    else:
        print("usage: flow_post.py [--layout] FOLDER", file=sys.stderr)
        return 2
    try:
        print(lines(reader(folder)))
    except ReportError as error:
        print(f"flow_post.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

deck = Path(sys.argv[-1])
text = deck.read_text()
name = deck.stem

# INCLUDES
# signoff passes the sample through these two files, so a deck without them is wrong
for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
    if f".include {os.environ[variable]}\n" not in text:
        print(f"{name}: no .include of ${variable}")
        sys.exit(1)

# DARK LEVELS
# A row holds vref + FAKE_OFFSET_UV + FAKE_LSB_UV (code - 16) at the output, with its code taken
# from the deck's trim_steps line. FAKE_DRIFT_UV is added in the trimmed deck alone.
codes = [int(code) for code in re.search(
    r"trim_steps c1=(\d+) c2=(\d+) c3=(\d+) c4=(\d+)", text).groups()]
rows = sorted(int(row) for row in re.findall(r"meas tran held_(\d+) ", text))
vref = float(os.environ["SIGNOFF_VREF"])
offset_uv = float(os.environ["FAKE_OFFSET_UV"])
lsb_uv = float(os.environ["FAKE_LSB_UV"])
drift_uv = float(os.environ.get("FAKE_DRIFT_UV", "0")) if name == "offset_trimmed" else 0.0

# FAULTS
# FAKE_DROP names DECK:ROW, FAKE_GARBLE DECK:ROW:TEXT, FAKE_FAIL a deck that exits with 1
garble_at, _, garble_text = os.environ.get("FAKE_GARBLE", "").rpartition(":")
for row in rows:
    if os.environ.get("FAKE_DROP") == f"{name}:{row}":
        continue
    level = vref + 1e-6 * (offset_uv + lsb_uv * (codes[row - 1] - 16) + drift_uv)
    value = garble_text if garble_at == f"{name}:{row}" else f"{level:.8e}"
    print(f"held_{row}              =  {value}")
sys.exit(1 if os.environ.get("FAKE_FAIL") == name else 0)

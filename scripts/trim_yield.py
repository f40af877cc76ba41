#!/usr/bin/env python3
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import BenchError, compile_icarus, run_icarus
from plot_datasheet import read_offsets

ROOT = Path(__file__).resolve().parent.parent
GAIN = 4.0  # nominal, refers the output to the column
LIMIT_UV = 1500.0  # trimmed dark offset at the column
PARTS = 1000
SPREADS = (1, 3)  # multiples of the measured raw sigma
SEED = 7
SOURCES = ["model/caycol_model.sv", "rtl/trim_engine.sv", "tb/trim_tester.sv",
           "tb/trim_model_tester.sv", "tb/trim_yield.sv"]
PASSED = re.compile(r"^part (\d+) shift_uv (\S+) code (\d+) trimmed_uv (\S+)$")
FAILED = re.compile(r"^part (\d+) shift_uv (\S+) fail (\d+)$")
COUNT = re.compile(r"^parts = (\d+)$")


def offsets(sigma_mv, spread, parts=PARTS, seed=SEED):
    """Output offsets (V) of `parts` parts, drawn with spread times the column sigma."""
    generator = np.random.default_rng([seed, spread])
    return generator.normal(0.0, spread * sigma_mv * 1e-3 * GAIN, parts)


def tally(text, parts):
    """Shares of parts trimmed within the limit, rejected, and passed outside the limit, and the
    largest trimmed offset of a passed part (uV at the column)."""
    trimmed = rejected = escaped = 0
    worst = 0.0
    seen = []
    count = None
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("trim code="):
            continue
        passed = PASSED.match(line)
        failed = FAILED.match(line)
        total = COUNT.match(line)
        if passed:
            seen.append(int(passed.group(1)))
            worst = max(worst, abs(float(passed.group(4))))
            if abs(float(passed.group(4))) <= LIMIT_UV:
                trimmed += 1
            else:
                escaped += 1
        elif failed:
            seen.append(int(failed.group(1)))
            rejected += 1
        elif total:
            count = int(total.group(1))
        else:
            raise ValueError(f"unreadable line from the yield run: {line!r}")
    if count is None:
        raise ValueError("the yield run printed no part count")
    if count != parts or seen != list(range(1, parts + 1)):
        raise ValueError(f"the yield run reported {len(seen)} of {parts} parts")
    return trimmed / parts, rejected / parts, escaped / parts, worst


def run(binary, parameters, shifts, path):
    path.write_text("".join(f"{shift:.9f}\n" for shift in shifts))
    output = run_icarus(binary, [f"+model_params={parameters}", f"+offsets={path}"],
                        path.with_suffix(".log"))
    return tally(output, len(shifts))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="production trim yield on the channel model")
    parser.add_argument("--samples", nargs="+", required=True, help="offset bench sample folders")
    parser.add_argument("--params", nargs="+", required=True, help="CORNER=model.params")
    parser.add_argument("--out", required=True, help="work folder")
    parser.add_argument("--parts", type=int, default=PARTS)
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(arguments)

    corners = []
    for item in options.params:
        corner, separator, path = item.partition("=")
        if not separator or not Path(path).is_file():
            raise ValueError(f"{item}: not CORNER=FILE of an existing file")
        corners.append((corner, Path(path)))

    sample_corner, rows = read_offsets(options.samples)
    raw = np.array([row[1] for row in rows])
    sigma_mv = float(np.std(raw, ddof=1))

    folder = Path(options.out)
    folder.mkdir(parents=True, exist_ok=True)
    binary = compile_icarus([ROOT / source for source in SOURCES], folder / "trim_yield.vvp",
                            folder / "trim_yield.compile.log", top="trim_yield")

    jobs = [(corner, path, spread) for corner, path in corners for spread in SPREADS]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(
            lambda job: run(binary, job[1], offsets(sigma_mv, job[2], options.parts),
                            folder / f"{job[0]}_{job[2]}sigma.txt"), jobs))

    print(f"raw sigma {sigma_mv:.3f} mV at the column, from {len(rows)} offset samples at "
          f"{sample_corner}; {options.parts} parts a run, seed {SEED}")
    print("corner      spread  trimmed within 1.5 mV  rejected  passed outside 1.5 mV  worst trimmed")
    for (corner, _, spread), (trimmed, rejected, escaped, worst) in zip(jobs, results):
        print(f"{corner:<11} {spread} sigma {100 * trimmed:10.1f}%  {100 * rejected:14.1f}%  "
              f"{100 * escaped:12.1f}%  {worst / 1000:16.3f} mV")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, BenchError) as error:
        print(f"trim yield: {error}", file=sys.stderr)
        sys.exit(1)

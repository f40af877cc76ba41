#!/usr/bin/env python3
import re
from pathlib import Path

from measure import BenchError, compile_icarus, environment, run_bench, run_icarus

ROOT = Path.cwd()
BENCH_SOURCES = ("rtl/trim_engine.sv", "tb/trim_tester.sv", "tb/trim_model_tester.sv",
                 "tb/trim_bench.sv", "model/caycol_model.sv")
RESET_SOURCES = ("rtl/trim_engine.sv", "tests/logic/trim_reset_tb.sv")
CASES = "tests/cases/trim_*.params"


def figure(output, name, source):
    """The one value printed as `name = N`, a count of zero or more."""
    pattern = re.compile(rf"^\s*{name}\s*=(.*)$")
    values = [match.group(1).strip() for match in map(pattern.match, output.splitlines()) if match]
    if not values:
        raise BenchError(f"{source} holds no {name} line")
    if len(values) > 1:
        raise BenchError(f"{source} holds {len(values)} {name} lines")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"{source} holds an unreadable {name}: {values[0]!r}")
    return int(values[0])


def compile_bench(name, sources, folder, top=None):
    return compile_icarus([ROOT / source for source in sources], folder / f"{name}.vvp",
                          folder / f"{name}.compile.log", top)


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR {folder} is not a folder")

    cases = sorted(ROOT.glob(CASES))
    if not cases:
        raise BenchError(f"no model parameter files match {CASES}")

    # SELF-CHECKING BENCH
    bench = compile_bench("trim_bench", BENCH_SOURCES, folder, top="trim_bench")
    failures = 0
    for case in cases:
        log = folder / f"trim_bench.{case.stem}.log"
        output = run_icarus(bench, [f"+model_params={case}"], log)
        failures += figure(output, "failures", log)

    # RESET
    # Its own failed checks count with the bench's, and its unknowns are summed over every edge.
    reset = compile_bench("trim_reset_tb", RESET_SOURCES, folder)
    log = folder / "trim_reset_tb.log"
    output = run_icarus(reset, [], log)
    unknowns = figure(output, "reset_unknowns", log)
    failures += figure(output, "failures", log)

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    run_bench(main, "logic bench")

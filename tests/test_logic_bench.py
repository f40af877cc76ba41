import json
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOGIC = ROOT / "scripts" / "logic.py"

# STAND-IN SIMULATOR
# iverilog only writes its output file. vvp prints the run that FAKE_RUNS gives for the binary and
# the parameter file, keyed "trim_bench:trim_ideal" or "trim_reset_tb".
FAKE_IVERILOG = """
import os, pathlib, sys
arguments = sys.argv[1:]
broken = os.environ.get("FAKE_COMPILE_FAIL")
if broken and any(argument.endswith(broken) for argument in arguments):
    print(broken + ":1: syntax error")
    sys.exit(2)
pathlib.Path(arguments[arguments.index("-o") + 1]).write_text("stand-in")
"""

FAKE_VVP = """
import json, os, pathlib, sys
arguments = sys.argv[1:]
binary = pathlib.Path(next(argument for argument in arguments if argument.endswith(".vvp"))).stem
params = [argument.split("=", 1)[1] for argument in arguments if argument.startswith("+model_params=")]
key = binary + (":" + pathlib.Path(params[0]).stem if params else "")
run = json.loads(os.environ["FAKE_RUNS"])[key]
sys.stdout.write(run["out"])
sys.exit(run.get("code", 0))
"""

RESET_GOOD = "PASS reset_async\nreset_unknowns = 0\nfailures = 0\n7 passed, 0 failed\n"


def reset_output(unknowns, failures):
    return f"FAIL reset_async: code=0\nreset_unknowns = {unknowns}\nfailures = {failures}\n"


def bench_output(failures):
    return ("calibration: r8 -45760, r16 0, r24 45760 uV\n"
            "trim code=12 fail=0 reason=none unclamped_milli=12300\n"
            f"failures = {failures}\n")


def runs(ideal=bench_output(0), bowed=bench_output(0), reset=RESET_GOOD):
    def entry(value):
        return value if isinstance(value, dict) else {"out": value}
    return {"trim_bench:trim_ideal": entry(ideal), "trim_bench:trim_bowed": entry(bowed),
            "trim_reset_tb": entry(reset)}


def figures(output):
    values = {}
    for line in output.splitlines():
        key, separator, value = line.partition(" = ")
        if separator:
            values[key] = int(value)
    return values


class LogicBenchTest(unittest.TestCase):

    def run_logic(self, fake_runs=None, unset=(), tools=("iverilog", "vvp"), **extra):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            work = folder / "work"
            work.mkdir()
            environment = dict(os.environ)
            environment["SIGNOFF_DIR"] = str(work)
            if fake_runs is not None:
                bin_folder = folder / "bin"
                bin_folder.mkdir()
                for tool, text in (("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP)):
                    if tool not in tools:
                        continue
                    script = bin_folder / f"{tool}.py"
                    script.write_text(text)
                    wrapper = bin_folder / tool
                    wrapper.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{script}" "$@"\n')
                    wrapper.chmod(0o755)
                environment["PATH"] = str(bin_folder)
                environment["FAKE_RUNS"] = json.dumps(fake_runs)
            environment.update(extra)
            for variable in unset:
                del environment[variable]
            return subprocess.run([sys.executable, str(LOGIC)], cwd=ROOT, env=environment,
                                  capture_output=True, text=True)

    def assert_fails(self, result):
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertNotIn("failures =", result.stdout)
        self.assertNotIn("reset_unknowns =", result.stdout)

    # KNOWN OUTPUTS
    def test_good_output(self):
        result = self.run_logic(runs())
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(), ["failures = 0", "reset_unknowns = 0"])

    # the failures of every parameter case and of the reset testbench add up, whichever holds them
    def test_known_counts(self):
        for ideal, bowed, reset in ((3, 0, 0), (0, 3, 0), (1, 2, 0), (0, 0, 3), (1, 0, 2)):
            with self.subTest(ideal=ideal, bowed=bowed, reset=reset):
                result = self.run_logic(runs(bench_output(ideal), bench_output(bowed), reset_output(2, reset)))
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertEqual(figures(result.stdout), {"failures": 3, "reset_unknowns": 2})

    # BAD OUTPUTS
    def test_garbled_line(self):
        for text in ("two", "-1", "1.5", "", "3 4"):
            with self.subTest(text=text):
                self.assert_fails(self.run_logic(runs(bowed=f"failures = {text}\n")))
        self.assert_fails(self.run_logic(runs(reset="reset_unknowns = x\nfailures = 0\n")))
        self.assert_fails(self.run_logic(runs(reset="reset_unknowns = 0\nfailures = -1\n")))

    def test_missing_line(self):
        self.assert_fails(self.run_logic(runs(ideal="calibration: r8 -45760\n")))
        self.assert_fails(self.run_logic(runs(reset="PASS reset_async\n1 passed, 0 failed\n")))
        self.assert_fails(self.run_logic(runs(reset="reset_unknowns = 0\n1 passed, 0 failed\n")))
        self.assert_fails(self.run_logic(runs(reset="failures = 0\n1 passed, 0 failed\n")))

    def test_repeated_line(self):
        self.assert_fails(self.run_logic(runs(ideal=bench_output(0) + "failures = 0\n")))
        self.assert_fails(self.run_logic(runs(reset=RESET_GOOD + "reset_unknowns = 0\n")))
        self.assert_fails(self.run_logic(runs(reset=RESET_GOOD + "failures = 0\n")))

    def test_fatal_stop(self):
        fatal = "FATAL: model/caycol_model.sv:91: caycol_model: no +model_params=FILE\n"
        self.assert_fails(self.run_logic(runs(bowed={"out": fatal, "code": 1})))
        self.assert_fails(self.run_logic(runs(bowed={"out": fatal + bench_output(0)})))
        self.assert_fails(self.run_logic(runs(reset={"out": RESET_GOOD, "code": 1})))

    def test_compile_failure(self):
        for source in ("trim_bench.sv", "trim_reset_tb.sv"):
            with self.subTest(source=source):
                self.assert_fails(self.run_logic(runs(), FAKE_COMPILE_FAIL=source))

    def test_missing_tool(self):
        self.assert_fails(self.run_logic(runs(), tools=("vvp",)))

    def test_missing_folder(self):
        self.assert_fails(self.run_logic(runs(), unset=("SIGNOFF_DIR",)))

    # ICARUS
    def test_real_run(self):
        result = self.run_logic()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures(result.stdout), {"failures": 0, "reset_unknowns": 0})

    def run_planted(self, patch):
        """The logic bench on a copy of the tree with a deliberate bug applied."""
        with tempfile.TemporaryDirectory() as name:
            copy = pathlib.Path(name) / "tree"
            for folder in ("rtl", "tb", "model", "scripts"):
                shutil.copytree(ROOT / folder, copy / folder)
            for pattern in ("tests/cases/trim_*.params", "tests/logic/trim_reset_tb.sv", patch):
                for path in ROOT.glob(pattern):
                    target = copy / path.relative_to(ROOT)
                    target.parent.mkdir(parents=True, exist_ok=True)
                    shutil.copy(path, target)
            subprocess.run(["git", "apply", patch], cwd=copy, check=True)
            work = copy / "work"
            work.mkdir()
            result = subprocess.run([sys.executable, "scripts/logic.py"], cwd=copy,
                                    env=dict(os.environ, SIGNOFF_DIR=str(work)),
                                    capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures(result.stdout)

    # The planted clamp passes out-of-range parts, which the range cases of the bench must count.
    def test_clamp_fault(self):
        values = self.run_planted("tests/faults/trim_clamp.patch")
        self.assertGreater(values["failures"], 0)
        self.assertEqual(values["reset_unknowns"], 0)

    # An engine that resets to code 0 leaves every output known, so only the reset testbench's
    # own failures, added into the bench's, can catch it.
    def test_reset_code_zero(self):
        values = self.run_planted("tests/logic/reset_code_zero.patch")
        self.assertGreater(values["failures"], 0)
        self.assertEqual(values["reset_unknowns"], 0)


if __name__ == "__main__":
    unittest.main()

import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAKE_NGSPICE = ROOT / "tests" / "cases" / "fake_ngspice.py"


def figures(output):
    values = {}
    for line in output.splitlines():
        key, separator, value = line.partition(" = ")
        if separator:
            values[key] = float(value)
    return values


class OffsetBenchTest(unittest.TestCase):

    # STAND-IN NGSPICE
    # the trim tester is the real one, compiled by the bench with iverilog
    def run_bench(self, offset_uv, lsb_uv, drift_uv=0, unset=(), **faults):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            (folder / "bin").mkdir()
            work = folder / "work"
            work.mkdir()
            fake = folder / "bin" / "ngspice"
            fake.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{FAKE_NGSPICE}" "$@"\n')
            fake.chmod(0o755)
            for file in ("header.spice", "netlist.spice"):
                (folder / file).write_text("* stand-in\n")
            environment = dict(os.environ)
            environment.update({
                "PATH": f"{folder / 'bin'}{os.pathsep}{os.environ['PATH']}",
                "SIGNOFF_DIR": str(work),
                "SIGNOFF_VREF": "2.5",
                "SIGNOFF_HEADER": str(folder / "header.spice"),
                "SIGNOFF_NETLIST": str(folder / "netlist.spice"),
                "FAKE_OFFSET_UV": str(offset_uv),
                "FAKE_LSB_UV": str(lsb_uv),
                "FAKE_DRIFT_UV": str(drift_uv),
            })
            environment.update(faults)
            for variable in unset:
                del environment[variable]
            return subprocess.run([sys.executable, str(ROOT / "scripts" / "offset.py")], cwd=ROOT,
                                  env=environment, capture_output=True, text=True)

    def assert_fails(self, result):
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertNotIn("trimmed_mv", result.stdout)

    # KNOWN OFFSETS
    # Readings at codes 8, 16 and 24 are those of the trim tester's cases offset_positive and
    # offset_negative. +21.45 mV at the output is +5.3625 mV at the column and trims to code 12
    # (12.25 unclamped). Code 12 then reads 21450 - 4 x 5720 + 40 = -1390 uV, 0.3475 mV at the
    # column, and the 40 uV drift of the second run shows as 10 uV of repeat.
    def test_positive_offset(self):
        result = self.run_bench(21450, 5720, drift_uv=40)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertEqual(values["trim_code"], 12)
        self.assertAlmostEqual(values["unclamped_code"], 12.25, places=9)
        self.assertAlmostEqual(values["raw_mv"], 5.3625, places=5)
        self.assertAlmostEqual(values["trimmed_mv"], 0.3475, places=5)
        self.assertAlmostEqual(values["repeat_uv"], 10.0, places=3)

    # -26.312 mV at the output is -6.578 mV at the column and trims to code 21 (20.6 unclamped).
    # Code 21 reads -26312 + 5 x 5720 - 80 = 2208 uV, 0.552 mV at the column, with 20 uV of repeat.
    def test_negative_offset(self):
        result = self.run_bench(-26312, 5720, drift_uv=-80)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertEqual(values["trim_code"], 21)
        self.assertAlmostEqual(values["unclamped_code"], 20.6, places=9)
        self.assertAlmostEqual(values["raw_mv"], -6.578, places=5)
        self.assertAlmostEqual(values["trimmed_mv"], 0.552, places=5)
        self.assertAlmostEqual(values["repeat_uv"], 20.0, places=3)

    # FAILURES
    def test_failed_simulation(self):
        for deck in ("offset_probe", "offset_trimmed"):
            with self.subTest(deck=deck):
                self.assert_fails(self.run_bench(21450, 5720, FAKE_FAIL=deck))

    def test_missing_held_line(self):
        for row in ("offset_probe:1", "offset_probe:2", "offset_probe:3", "offset_trimmed:1",
                    "offset_trimmed:2"):
            with self.subTest(row=row):
                self.assert_fails(self.run_bench(21450, 5720, FAKE_DROP=row))

    def test_garbled_held_value(self):
        for row in ("offset_probe:2", "offset_trimmed:1", "offset_trimmed:2"):
            for text in ("nan", "inf", "2.5x"):
                with self.subTest(row=row, text=text):
                    self.assert_fails(self.run_bench(21450, 5720, FAKE_GARBLE=f"{row}:{text}"))

    def test_rejected_part(self):
        # a falling slope is rejected by the trim procedure (case slope_reversed)
        result = self.run_bench(21450, -5720)
        self.assert_fails(result)
        self.assertIn("sign", result.stderr)

    def test_missing_environment(self):
        for variable in ("SIGNOFF_DIR", "SIGNOFF_VREF", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            with self.subTest(variable=variable):
                self.assert_fails(self.run_bench(21450, 5720, unset=(variable,)))

if __name__ == "__main__":
    unittest.main()

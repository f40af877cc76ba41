import math
import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPTS = ROOT / "scripts"
sys.path.insert(0, str(SCRIPTS))

import measure  # noqa: E402
import offset  # noqa: E402


def run_post(name, folder):
    return subprocess.run([sys.executable, str(SCRIPTS / name), str(folder)],
                          capture_output=True, text=True)


def figure(output, name):
    for line in output.splitlines():
        key, _, value = line.partition(" = ")
        if key == name:
            return float(value)
    raise AssertionError(f"{name} not printed in {output!r}")


class RipplePostTest(unittest.TestCase):

    # PHASE FIT
    # a change of 1 mV * cos(phi - 30 deg) plus 0.2 mV of mean: 1.2 mV of error, 24.437 dB on 20 mV
    def write(self, folder, rows):
        (folder / "ripple_changes.txt").write_text("# phase_deg change_mv\n" + "".join(
            f"{phase} {value}\n" for phase, value in rows))

    def changes(self):
        return [(phase, 0.2 + math.cos(math.radians(phase - 30))) for phase in (0, 90, 180, 270)]

    def test_known_amplitude(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            self.write(folder, self.changes())
            result = run_post("ripple_post.py", folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertAlmostEqual(figure(result.stdout, "ripple_error_mv"), 1.2, places=6)
            self.assertAlmostEqual(figure(result.stdout, "rejection_db"), 20 * math.log10(20 / 1.2),
                                   places=2)

    def test_order_of_lines(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            self.write(folder, list(reversed(self.changes())))
            result = run_post("ripple_post.py", folder)
            self.assertAlmostEqual(figure(result.stdout, "ripple_error_mv"), 1.2, places=6)

    def test_missing_phase_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            self.write(folder, self.changes()[:3])
            self.assertNotEqual(run_post("ripple_post.py", folder).returncode, 0)

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            self.write(folder, [(0, "0.1"), (90, ""), (180, "0.3"), (270, "0.4")])
            self.assertNotEqual(run_post("ripple_post.py", folder).returncode, 0)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as name:
            self.assertNotEqual(run_post("ripple_post.py", pathlib.Path(name)).returncode, 0)

    def test_repeated_phase_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            self.write(folder, self.changes() + [(90, 0.5)])
            self.assertNotEqual(run_post("ripple_post.py", folder).returncode, 0)


class InlPostTest(unittest.TestCase):

    # BOWED LINE
    # out = 2.5 - 4 x with +2 mV at the middle read: the fit leaves 1.7778 mV there, 0.0889% of 0.5 V
    def write(self, folder, count=9):
        x = np.linspace(0, 0.5, 9)[:count]
        y = 2.5 - 4 * x
        y[4:5] += 2e-3 if count > 4 else 0
        (folder / "inl_points.txt").write_text("# column_difference_v held_output_v\n" + "".join(
            f"{a} {b}\n" for a, b in zip(x, y)))

    def test_known_bow(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            self.write(folder)
            result = run_post("inl_post.py", folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertAlmostEqual(figure(result.stdout, "inl_pct"), 100 * (2e-3 * 8 / 9) / 4 / 0.5,
                                   places=4)

    def test_short_file_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            self.write(folder, count=8)
            self.assertNotEqual(run_post("inl_post.py", folder).returncode, 0)


class ReadPostTest(unittest.TestCase):

    # SINGLE POLE
    # a 2 V fall with tau = 100 ns from t = 1 us leaves the 2 mV band 690.8 ns after it starts
    def write(self, folder, window="# t_start t_end\n1e-06 3.98e-06\n"):
        t = np.arange(0, 4e-6, 1e-9)
        v = np.where(t < 1e-6, 2.5, 0.5 + 2.0 * np.exp(-(t - 1e-6) / 100e-9))
        (folder / "waveforms.dat").write_text("".join(
            f"{a:.9e} 1.0 {a:.9e} {b:.9e}\n" for a, b in zip(t, v)))
        (folder / "settle_window.txt").write_text(window)

    def test_known_settle(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            self.write(folder)
            result = run_post("read_post.py", folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertAlmostEqual(figure(result.stdout, "settle_us"), 0.1 * math.log(1000),
                                   delta=2e-3)

    def test_garbled_window_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            self.write(folder, window="# t_start t_end\n1e-06\n")
            self.assertNotEqual(run_post("read_post.py", folder).returncode, 0)


class ReadTableTest(unittest.TestCase):

    def test_rows_and_comments(self):
        with tempfile.TemporaryDirectory() as name:
            path = pathlib.Path(name) / "table.txt"
            path.write_text("# a b\n\n1 2.5\n-3 4e-3\n")
            self.assertEqual(measure.read_table(path, 2), [[1.0, 2.5], [-3.0, 0.004]])

    def test_garbled_rows_fail(self):
        with tempfile.TemporaryDirectory() as name:
            path = pathlib.Path(name) / "table.txt"
            for text in ("1 2 3\n", "1 nan\n", "1 x\n"):
                path.write_text(text)
                with self.subTest(text=text), self.assertRaises(ValueError):
                    measure.read_table(path, 2)
            with self.assertRaises(ValueError):
                measure.read_table(pathlib.Path(name) / "absent.txt", 2)


class OffsetParseTest(unittest.TestCase):

    def test_trim_line(self):
        match = offset.TRIM_LINE.match("trim code=12 fail=0 reason=none unclamped_milli=12250")
        self.assertEqual(match.groups(), ("12", "0", "none", "12250"))
        self.assertIsNone(offset.TRIM_LINE.match("trim code=12 fail=0 reason=none"))

    def test_held_line(self):
        match = offset.HELD_LINE.match("held_2              =  2.526108e+00")
        self.assertEqual(match.groups(), ("2", "2.526108e+00"))

    def test_trim_code_known_offset(self):
        # readings of tests/cases/trim_tester_cases.txt, case offset_negative
        with tempfile.TemporaryDirectory() as name:
            code, failed, reason, unclamped = offset.trim_code([-72072, -26312, 19448],
                                                               pathlib.Path(name))
        self.assertEqual((code, failed, reason), (21, False, "none"))
        self.assertAlmostEqual(unclamped, 20.6)

    def test_missing_environment_fails(self):
        saved = os.environ.pop("SIGNOFF_HEADER", None)
        try:
            with self.assertRaises(offset.BenchError):
                offset.deck_text((8, 16, 24), 3)
        finally:
            if saved is not None:
                os.environ["SIGNOFF_HEADER"] = saved


if __name__ == "__main__":
    unittest.main()

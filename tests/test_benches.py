import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPTS = ROOT / "scripts"
sys.path.insert(0, str(SCRIPTS))
sys.path.insert(0, str(ROOT / "tests"))

import measure  # noqa: E402
import offset  # noqa: E402
from test_circuits import spice_number  # noqa: E402

CASES = ROOT / "tests" / "cases"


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
    # On 20 mV, changes of 1 mV cos(phi - 30 deg) + 0.2 mV leave 1.2 mV of error (24.437 dB), and
    # 0.5 mV cos(phi - 120 deg) - 0.1 mV leave 0.6 mV (30.458 dB).
    LARGE = (1.0, 30, 0.2)
    SMALL = (0.5, 120, -0.1)

    @staticmethod
    def changes(amplitude, phase_deg, mean):
        return [(phi, amplitude * math.cos(math.radians(phi - phase_deg)) + mean)
                for phi in (0, 90, 180, 270)]

    def write(self, folder, dark, full, ripple_mv=20.0):
        for read, rows in (("dark", dark), ("full", full)):
            (folder / f"ripple_{read}.txt").write_text("# phase_deg ripple_mv change_mv\n" + "".join(
                f"{phase} {ripple_mv} {value}\n" for phase, value in rows))

    def run_rows(self, dark, full, ripple_mv=20.0):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            self.write(folder, dark, full, ripple_mv)
            return run_post("ripple_post.py", folder)

    def assert_fails(self, result):
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertNotIn("rejection_db", result.stdout)

    def test_dark_worse(self):
        result = self.run_rows(self.changes(*self.LARGE), self.changes(*self.SMALL))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figure(result.stdout, "ripple_error_dark_mv"), 1.2, places=6)
        self.assertAlmostEqual(figure(result.stdout, "ripple_error_full_mv"), 0.6, places=6)
        self.assertAlmostEqual(figure(result.stdout, "rejection_dark_db"), 24.437, places=3)
        self.assertAlmostEqual(figure(result.stdout, "rejection_full_db"), 30.458, places=3)
        self.assertAlmostEqual(figure(result.stdout, "rejection_db"), 24.437, places=3)

    def test_full_worse(self):
        result = self.run_rows(self.changes(*self.SMALL), self.changes(*self.LARGE))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figure(result.stdout, "rejection_dark_db"), 30.458, places=3)
        self.assertAlmostEqual(figure(result.stdout, "rejection_full_db"), 24.437, places=3)
        self.assertAlmostEqual(figure(result.stdout, "rejection_db"), 24.437, places=3)

    def test_negative_mean(self):
        # 0.9 mV of amplitude and a mean of -0.4 mV: 1.3 mV (23.742 dB), never 0.5 mV (32.041 dB)
        rows = self.changes(0.9, 60, -0.4)
        result = self.run_rows(rows, self.changes(*self.SMALL))
        self.assertAlmostEqual(figure(result.stdout, "ripple_error_dark_mv"), 1.3, places=6)
        self.assertAlmostEqual(figure(result.stdout, "rejection_db"), 23.742, places=3)
        result = self.run_rows(self.changes(*self.SMALL), rows)
        self.assertAlmostEqual(figure(result.stdout, "ripple_error_full_mv"), 1.3, places=6)
        self.assertAlmostEqual(figure(result.stdout, "rejection_db"), 23.742, places=3)

    def test_order_of_lines(self):
        result = self.run_rows(list(reversed(self.changes(*self.LARGE))),
                               self.changes(*self.SMALL)[::2] + self.changes(*self.SMALL)[1::2])
        self.assertAlmostEqual(figure(result.stdout, "ripple_error_dark_mv"), 1.2, places=6)
        self.assertAlmostEqual(figure(result.stdout, "ripple_error_full_mv"), 0.6, places=6)

    # RIPPLE AMPLITUDE
    # the amplitude comes from the bench's own files, so 10 mV there must move every figure by 6.02 dB
    def test_recorded_amplitude(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            for read in ("dark", "full"):
                shutil.copy(CASES / f"ripple_{read}_10mv.txt", folder / f"ripple_{read}.txt")
            result = run_post("ripple_post.py", folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figure(result.stdout, "ripple_mv"), 10.0, places=6)
        self.assertAlmostEqual(figure(result.stdout, "rejection_dark_db"), 18.416, places=3)
        self.assertAlmostEqual(figure(result.stdout, "rejection_full_db"), 24.437, places=3)
        self.assertAlmostEqual(figure(result.stdout, "rejection_db"), 18.416, places=3)

    def test_amplitudes_differ_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            self.write(folder, self.changes(*self.LARGE), self.changes(*self.SMALL))
            shutil.copy(CASES / "ripple_full_10mv.txt", folder / "ripple_full.txt")
            self.assert_fails(run_post("ripple_post.py", folder))
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            self.write(folder, self.changes(*self.LARGE), self.changes(*self.SMALL))
            path = folder / "ripple_dark.txt"
            path.write_text(path.read_text().replace("90 20.0 ", "90 19.9 "))
            self.assert_fails(run_post("ripple_post.py", folder))

    def test_no_ripple_fails(self):
        self.assert_fails(self.run_rows(self.changes(*self.LARGE), self.changes(*self.SMALL), 0.0))

    def test_deck_matches_specification(self):
        deck = (ROOT / "benches" / "ripple.spice").read_text()
        limits = (ROOT / "signoff" / "caycol.limits.toml").read_text()
        match = re.search(r"^\.param ripple_amplitude=(\S+) ripple_frequency=(\S+)", deck, re.M)
        self.assertIsNotNone(match, "no ripple .param line in benches/ripple.spice")
        amplitude, frequency = (spice_number(value) for value in match.groups())
        stated = re.search(r'figure = "ripple.rejection_db".*?about = "rejection of ([\d.]+) mV, '
                           r'([\d.]+) kHz ripple', limits, re.S)
        self.assertIsNotNone(stated, "no ripple row in signoff/caycol.limits.toml")
        self.assertAlmostEqual(1e3 * amplitude, float(stated.group(1)), places=9)
        self.assertAlmostEqual(1e-3 * frequency, float(stated.group(2)), places=9)
        [source] = [line for line in deck.splitlines() if line.startswith("vdd ")]
        self.assertIn("ripple_amplitude", source)
        self.assertIn("ripple_frequency", source)
        self.assertEqual(deck.count(match.group(1)), 1, "the amplitude is typed twice in the deck")

    # GARBLED INPUT
    def test_missing_phase_fails(self):
        self.assert_fails(self.run_rows(self.changes(*self.LARGE)[:3], self.changes(*self.SMALL)))
        self.assert_fails(self.run_rows(self.changes(*self.LARGE), self.changes(*self.SMALL)[1:]))

    def test_repeated_phase_fails(self):
        self.assert_fails(self.run_rows(self.changes(*self.LARGE) + [(90, 0.5)],
                                        self.changes(*self.SMALL)))
        self.assert_fails(self.run_rows(self.changes(*self.LARGE),
                                        self.changes(*self.SMALL)[:3] + [(0, 0.5)]))

    def test_garbled_value_fails(self):
        garbled = [(0, "0.1"), (90, ""), (180, "0.3"), (270, "0.4")]
        self.assert_fails(self.run_rows(garbled, self.changes(*self.SMALL)))
        self.assert_fails(self.run_rows(self.changes(*self.LARGE), garbled))
        self.assert_fails(self.run_rows([(0, "nan"), (90, 0.2), (180, 0.3), (270, 0.4)],
                                        self.changes(*self.SMALL)))

    def test_old_two_column_file_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            self.write(folder, self.changes(*self.LARGE), self.changes(*self.SMALL))
            (folder / "ripple_dark.txt").write_text("# phase_deg change_mv\n0 0.1\n90 0.2\n180 0.3\n270 0.4\n")
            self.assert_fails(run_post("ripple_post.py", folder))

    def test_missing_file_fails(self):
        for read in ("dark", "full"):
            with self.subTest(read=read), tempfile.TemporaryDirectory() as name:
                folder = pathlib.Path(name)
                self.write(folder, self.changes(*self.LARGE), self.changes(*self.SMALL))
                (folder / f"ripple_{read}.txt").unlink()
                self.assert_fails(run_post("ripple_post.py", folder))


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

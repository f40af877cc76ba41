import math
import pathlib
import sys
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"


class ReadWrdataTest(unittest.TestCase):

    def test_two_vectors(self):
        t, (out, col) = measure.read_wrdata(CASES / "wrdata_two_vectors.txt", 2)
        np.testing.assert_array_equal(t, [0.0, 1e-7, 2e-7, 3e-7])
        np.testing.assert_array_equal(out, [2.5, 2.4, 2.0, 1.0])
        np.testing.assert_array_equal(col, [1.32, 1.315, -0.125, 0.82])

    def test_wrong_column_count(self):
        with self.assertRaises(ValueError):
            measure.read_wrdata(CASES / "wrdata_two_vectors.txt", 1)
        with self.assertRaises(ValueError):
            measure.read_wrdata(CASES / "wrdata_two_vectors.txt", 3)
        with self.assertRaises(ValueError):
            measure.read_wrdata(CASES / "wrdata_short_row.txt", 2)

    def test_garbled_files(self):
        for name in ("wrdata_non_numeric.txt", "wrdata_nan.txt", "wrdata_scale_mismatch.txt",
                     "wrdata_empty.txt"):
            with self.subTest(name=name), self.assertRaises(ValueError):
                measure.read_wrdata(CASES / name, 2)

    def test_missing_file(self):
        with self.assertRaises(ValueError):
            measure.read_wrdata(CASES / "wrdata_absent.txt", 2)


class SettleTimeTest(unittest.TestCase):

    # SINGLE-POLE STEP
    # A step of 2 V with tau = 100 ns enters a 2 mV band after tau ln(1000) = 690.78 ns.
    TAU = 100e-9
    T_STEP = 1e-6

    def step(self, start, end):
        t = np.arange(0, 4e-6, 1e-9)
        v = np.where(t < self.T_STEP, start,
                     end + (start - end) * np.exp(-(t - self.T_STEP) / self.TAU))
        return t, v

    def test_rising_exponential(self):
        t, v = self.step(0.5, 2.5)
        result = measure.settle_time(t, v, self.T_STEP, 3.5e-6, 2e-3)
        self.assertAlmostEqual(result, self.TAU * math.log(1000), delta=0.5e-9)

    def test_falling_exponential(self):
        t, v = self.step(2.5, 0.5)
        result = measure.settle_time(t, v, self.T_STEP, 3.5e-6, 2e-3)
        self.assertAlmostEqual(result, self.TAU * math.log(1000), delta=0.5e-9)

    def test_measured_from_start(self):
        t, v = self.step(0.5, 2.5)
        result = measure.settle_time(t, v, 0.8e-6, 3.5e-6, 2e-3)
        self.assertAlmostEqual(result, 0.2e-6 + self.TAU * math.log(1000), delta=0.5e-9)

    def test_step_after_reference_ignored(self):
        # A 4 mV pedestal after t_ref, as when the sampling switch opens, must not move the band.
        t, v = self.step(0.5, 2.5)
        v[t >= 3.6e-6] += 4e-3
        result = measure.settle_time(t, v, self.T_STEP, 3.5e-6, 2e-3)
        self.assertAlmostEqual(result, self.TAU * math.log(1000), delta=0.5e-9)

    # LAST EXIT
    # Triangular spikes on a flat 1 V line, 50 ns to each side of the peak, in a 1 mV band.
    # A +5 mV spike enters the band 40 ns after its peak, a -3 mV spike 33.33 ns after it.
    @staticmethod
    def spikes(first_height, second_height):
        t = np.arange(0, 3e-6 + 5e-9, 10e-9)
        v = np.ones_like(t)
        for peak, height in ((1e-6, first_height), (2e-6, second_height)):
            v += height * np.clip(1 - np.abs(t - peak) / 50e-9, 0, None)
        return t, v

    def test_last_exit_below(self):
        t, v = self.spikes(5e-3, -3e-3)
        result = measure.settle_time(t, v, 0.5e-6, 3e-6, 1e-3)
        self.assertAlmostEqual(result, 1.5e-6 + 100e-9 / 3, delta=1e-12)

    def test_last_exit_above(self):
        t, v = self.spikes(-3e-3, 5e-3)
        result = measure.settle_time(t, v, 0.5e-6, 3e-6, 1e-3)
        self.assertAlmostEqual(result, 1.5e-6 + 40e-9, delta=1e-12)

    def test_spike_before_window_ignored(self):
        t, v = self.spikes(5e-3, -3e-3)
        result = measure.settle_time(t, v, 1.5e-6, 3e-6, 1e-3)
        self.assertAlmostEqual(result, 0.5e-6 + 100e-9 / 3, delta=1e-12)

    def test_spike_after_reference_ignored(self):
        t, v = self.spikes(5e-3, -3e-3)
        result = measure.settle_time(t, v, 0.5e-6, 1.8e-6, 1e-3)
        self.assertAlmostEqual(result, 0.5e-6 + 40e-9, delta=1e-12)

    def test_never_leaves_band(self):
        t, v = self.spikes(0.5e-3, -0.5e-3)
        self.assertEqual(measure.settle_time(t, v, 0.5e-6, 3e-6, 1e-3), 0.0)

    # GARBLED INPUT
    def test_never_reaches_band(self):
        t = np.arange(0, 1e-6, 10e-9)
        v = t * 1e6
        with self.assertRaises(ValueError):
            measure.settle_time(t, v, 0.1e-6, 0.955e-6, 1e-3)

    def test_garbled_input(self):
        t, v = self.step(0.5, 2.5)
        nan_v = v.copy()
        nan_v[2000] = np.nan
        swapped_t = t.copy()
        swapped_t[[100, 101]] = swapped_t[[101, 100]]
        repeated_t = t.copy()
        repeated_t[101] = repeated_t[100]
        cases = {
            "nan": (t, nan_v, 1e-6, 3.5e-6, 2e-3),
            "swapped time": (swapped_t, v, 1e-6, 3.5e-6, 2e-3),
            "repeated time": (repeated_t, v, 1e-6, 3.5e-6, 2e-3),
            "reference after data": (t, v, 1e-6, 5e-6, 2e-3),
            "start before data": (t, v, -1e-6, 3.5e-6, 2e-3),
            "start after reference": (t, v, 3.5e-6, 1e-6, 2e-3),
            "short window": (t, v, 1e-6, 1.0015e-6, 2e-3),
            "zero band": (t, v, 1e-6, 3.5e-6, 0.0),
            "length mismatch": (t, v[:-1], 1e-6, 3.5e-6, 2e-3),
            "empty": ([], [], 1e-6, 3.5e-6, 2e-3),
        }
        for name, arguments in cases.items():
            with self.subTest(name=name), self.assertRaises(ValueError):
                measure.settle_time(*arguments)


class RippleTest(unittest.TestCase):

    # K cos(phi - 30 deg) + m with K = 2 mV and m = 0.5 mV samples to
    # d0 = 2.232, d90 = 1.5, d180 = -1.232, d270 = -0.5 mV. The largest of them
    # reads 2.232 mV, the error is K + |m| = 2.5 mV.
    @staticmethod
    def samples(amplitude, phase_deg, mean):
        return [amplitude * math.cos(math.radians(phi - phase_deg)) + mean for phi in (0, 90, 180, 270)]

    def test_known_phase(self):
        self.assertAlmostEqual(measure.ripple_error(*self.samples(2e-3, 30, 0.5e-3)), 2.5e-3, delta=1e-12)

    def test_negative_mean(self):
        self.assertAlmostEqual(measure.ripple_error(*self.samples(2e-3, 30, -0.5e-3)), 2.5e-3, delta=1e-12)

    def test_mean_by_magnitude(self):
        # 0.9 mV of amplitude and -0.4 mV of mean: K + |m| = 1.3 mV, where a signed mean gives 0.5 mV
        values = self.samples(0.9e-3, 60, -0.4e-3)
        self.assertAlmostEqual(sum(values) / 4, -0.4e-3, delta=1e-12)
        self.assertAlmostEqual(measure.ripple_error(*values), 1.3e-3, delta=1e-12)
        self.assertAlmostEqual(measure.ripple_error(*(-value for value in values)), 1.3e-3, delta=1e-12)

    def test_worst_sample_reads_low(self):
        values = self.samples(2e-3, 45, 0.0)
        self.assertAlmostEqual(max(abs(value) for value in values), 2e-3 / math.sqrt(2), delta=1e-12)
        self.assertAlmostEqual(measure.ripple_error(*values), 2e-3, delta=1e-12)

    def test_phase_order(self):
        for phase in (0, 90, 200, 315):
            with self.subTest(phase=phase):
                self.assertAlmostEqual(measure.ripple_error(*self.samples(1e-3, phase, 0.25e-3)),
                                       1.25e-3, delta=1e-12)

    def test_rejection(self):
        self.assertAlmostEqual(measure.rejection_db(5e-3, 0.05e-3), 40.0, delta=1e-9)
        self.assertAlmostEqual(measure.rejection_db(5e-3, 0.5e-3), 20.0, delta=1e-9)

    def test_garbled_input(self):
        with self.assertRaises(ValueError):
            measure.ripple_error(1e-3, float("nan"), 0.0, 0.0)
        with self.assertRaises(ValueError):
            measure.ripple_error(1e-3, "x", 0.0, 0.0)
        for ripple, error in ((5e-3, 0.0), (0.0, 1e-3), (-5e-3, 1e-3), (5e-3, float("nan"))):
            with self.subTest(ripple=ripple, error=error), self.assertRaises(ValueError):
                measure.rejection_db(ripple, error)


class InlTest(unittest.TestCase):

    # Nine points of y = 2.5 - 4x over x = 0 to 0.5 V, with one bump of d.
    # A bump at the middle point leaves the slope at -4 and a residual of 8d/9 there
    # (-d/9 elsewhere), so d = 4.5 mV gives 4 mV at the output, 1 mV at the input, 0.2% of 0.5 V.
    X = np.linspace(0, 0.5, 9)

    def line(self, bump, index):
        y = 2.5 - 4 * self.X
        y[index] += bump
        return y

    def test_bump_up(self):
        self.assertAlmostEqual(measure.inl_pct(self.X, self.line(4.5e-3, 4), 0.5), 0.2, delta=1e-9)

    def test_bump_down(self):
        self.assertAlmostEqual(measure.inl_pct(self.X, self.line(-4.5e-3, 4), 0.5), 0.2, delta=1e-9)

    def test_rising_gain(self):
        y = 0.5 + 4 * self.X
        y[4] += 4.5e-3
        self.assertAlmostEqual(measure.inl_pct(self.X, y, 0.5), 0.2, delta=1e-9)

    def test_bump_at_end(self):
        # At the last point the hat value is 1/9 + 0.25^2/0.234375 = 0.37778, so the residual is
        # 0.62222 d = 2.8 mV and the slope moves by d x 0.25/0.234375 to -3.9952.
        # 2.8 mV / 3.9952 / 0.5 V = 0.140168%.
        self.assertAlmostEqual(measure.inl_pct(self.X, self.line(4.5e-3, 8), 0.5), 0.140168, delta=1e-6)

    def test_straight_line(self):
        self.assertAlmostEqual(measure.inl_pct(self.X, 2.5 - 4 * self.X, 0.5), 0.0, delta=1e-9)

    def test_garbled_input(self):
        y = self.line(4.5e-3, 4)
        nan_y = y.copy()
        nan_y[3] = np.nan
        cases = {
            "two points": (self.X[:2], y[:2], 0.5),
            "length mismatch": (self.X, y[:-1], 0.5),
            "nan": (self.X, nan_y, 0.5),
            "flat": (self.X, np.full(9, 2.5), 0.5),
            "one x": (np.full(9, 0.25), y, 0.5),
            "zero span": (self.X, y, 0.0),
        }
        for name, arguments in cases.items():
            with self.subTest(name=name), self.assertRaises(ValueError):
                measure.inl_pct(*arguments)


if __name__ == "__main__":
    unittest.main()

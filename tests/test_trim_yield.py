import pathlib
import sys
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import trim_yield  # noqa: E402


class TallyTest(unittest.TestCase):

    def test_known_shares(self):
        text = "\n".join([
            "trim code=17 fail=0 reason=none unclamped_milli=17100",
            "part 1 shift_uv 100.0 code 17 trimmed_uv 300.00",
            "part 2 shift_uv -90000.0 fail 5",
            "part 3 shift_uv 20.0 code 16 trimmed_uv -1600.00",
            "part 4 shift_uv 20.0 code 16 trimmed_uv -1500.00",
            "parts = 4",
        ])
        self.assertEqual(trim_yield.tally(text, 4), (0.5, 0.25, 0.25, 1600.0))

    def test_garbled_line_fails(self):
        with self.assertRaises(ValueError):
            trim_yield.tally("part 1 shift_uv 1.0 code 17 trimmed_uv fast\nparts = 1\n", 1)

    def test_missing_parts_fail(self):
        with self.assertRaises(ValueError):
            trim_yield.tally("part 1 shift_uv 1.0 code 17 trimmed_uv 3.0\nparts = 2\n", 2)
        with self.assertRaises(ValueError):
            trim_yield.tally("part 1 shift_uv 1.0 code 17 trimmed_uv 3.0\n", 1)


class OffsetTest(unittest.TestCase):

    def test_spread_is_output_referred(self):
        # 1 mV at the column is 4 mV at the output; three times that for the 3 sigma run
        one = trim_yield.offsets(1.0, 1, parts=4000)
        three = trim_yield.offsets(1.0, 3, parts=4000)
        self.assertAlmostEqual(np.std(one), 4e-3, delta=0.2e-3)
        self.assertAlmostEqual(np.std(three), 12e-3, delta=0.6e-3)

    def test_fixed_seed(self):
        self.assertTrue(np.array_equal(trim_yield.offsets(0.8, 1), trim_yield.offsets(0.8, 1)))


if __name__ == "__main__":
    unittest.main()

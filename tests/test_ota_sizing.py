import copy
import math
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
SCRIPT = ROOT / "scripts/ota_sizing.py"
sys.path.insert(0, str(ROOT / "scripts"))

import ota_sizing  # noqa: E402


def case(name):
    return ota_sizing.load(CASES / f"ota_sizing_{name}.toml")


def run(spec):
    lines = []
    values = ota_sizing.size(spec, report=lines.append)
    return values, lines


class LectureExampleTest(unittest.TestCase):
    # Differential Amplifier lecture notes, section Design example

    def setUp(self):
        self.values, self.lines = run(case("example"))

    def test_tail_current(self):
        self.assertAlmostEqual(self.values["i_ss"], 100e-6, delta=1e-12)

    def test_pair_and_mirror(self):
        self.assertAlmostEqual(self.values["pair_wl"], 18.4, delta=0.05)
        self.assertAlmostEqual(self.values["mirror_wl"], 8.0, delta=1e-9)

    def test_tail_ratio(self):
        # 2 I_SS/(K'n VDS5(sat)^2) with VDS5(sat) = 1 - VGS1 = 0.0778 V
        self.assertAlmostEqual(self.values["tail_vdsat"], 0.0778, delta=2e-4)
        self.assertLess(abs(self.values["tail_wl"] / 300 - 1), 0.02)

    def test_cmrr_from_the_tail(self):
        # 2 x 450 uS x 200 uS x 222 kOhm x 250 kOhm = 10^4
        self.assertAlmostEqual(self.values["cmrr_db"], 80.0, delta=0.01)

    def test_one_line_a_step(self):
        steps = [line for line in self.lines if line.startswith("step ")]
        self.assertEqual([line.split()[1] for line in steps], ["1", "2", "3", "4", "5", "6"])


class WindowTest(unittest.TestCase):

    def test_largest_lower_bound_wins_in_either_order(self):
        # output resistance (69.8 uA) above slew (50 uA), then slew (150 uA) above it
        self.assertAlmostEqual(run(case("example"))[0]["i_ss"], 100e-6, delta=1e-12)
        spec = case("example")
        spec["slew_rate"] = 30e6
        self.assertAlmostEqual(run(spec)[0]["i_ss"], 200e-6, delta=1e-12)

    def test_grids(self):
        self.assertAlmostEqual(ota_sizing.round_up(69.8e-6, "1-2-5"), 100e-6)
        self.assertAlmostEqual(ota_sizing.round_up(50e-6, "1-2-5"), 50e-6)
        self.assertAlmostEqual(ota_sizing.round_up(2.1e-6, "1-2-5"), 5e-6)
        self.assertAlmostEqual(ota_sizing.round_up(24.1e-6, 5e-6), 25e-6)
        self.assertAlmostEqual(ota_sizing.round_up(25e-6, 5e-6), 25e-6)

    def test_noise_bound_follows_the_mirror_at_the_typical_corner(self):
        # gm3 = 2 I3/Vov3 x sqrt(K'p/K'p,icmr) at most 1.2 Gm, so with K'p,icmr four times K'p
        # I3 may reach 1.2 x 100 uS x 0.5 V/2 x 2 = 60 uA
        values = run(case("gmid"))[0]
        self.assertAlmostEqual(values["upper"]["noise"], 60e-6, delta=1e-12)
        spec = case("gmid")
        spec["icmr"] = {"kp": 160e-6}
        values = run(spec)[0]
        self.assertAlmostEqual(values["upper"]["noise"], 120e-6, delta=1e-12)
        self.assertAlmostEqual(values["gm3"], 25e-6, delta=1e-12)

    def test_power_below_the_slew_bound_fails(self):
        spec = case("example")
        spec["power"] = 0.4e-3
        with self.assertRaisesRegex(ota_sizing.SizingError, "power bound"):
            run(spec)


class GmIdTest(unittest.TestCase):
    # At IC = 2, gm/Id = 2/(n UT (1 + 3)) = 1/(2 x 1.25 x 25 mV) = 16 /V. Gm = 100 uS and n = 2
    # ask gm1 = 200 uS, which 12.5 uA per side gives at 16 /V, so
    # W/L1 = I1/(2 n K' UT^2 IC) = 12.5 uA/(2 x 1.25 x 100 uA/V2 x 625e-6 V2 x 2) = 40.

    def setUp(self):
        self.values, self.lines = run(case("gmid"))

    def test_tail_current_at_the_gbw_bound(self):
        self.assertAlmostEqual(self.values["i_ss"], 25e-6, delta=1e-12)

    def test_pair_in_moderate_inversion(self):
        self.assertAlmostEqual(self.values["pair_ic"], 2.0, delta=1e-6)
        self.assertAlmostEqual(self.values["pair_wl"], 40.0, delta=1e-4)
        self.assertAlmostEqual(ota_sizing.gm_over_id(2.0, 1.25, 0.025), 16.0, delta=1e-9)

    def test_mirror_and_tail(self):
        # Vov3 = 3.0 - 2.5 + 0.8 - 0.8 = 0.5 V: 2 x 12.5 uA/(40 uA/V2 x 0.25 V2) = 2.5;
        # W/L5 = 2 x 25 uA/(100 uA/V2 x 0.04 V2) = 12.5
        self.assertAlmostEqual(self.values["mirror_wl"], 2.5, delta=1e-9)
        self.assertAlmostEqual(self.values["tail_wl"], 12.5, delta=1e-9)

    def test_tail_length_for_the_cmrr(self):
        # gm3 = 50 uS, ro2 = 20 V/12.5 uA x 2 = 3.2 MOhm, ro4 = 40 V/12.5 uA = 3.2 MOhm, so
        # rds5 = 10^4/(2 x 100 uS x 50 uS x 1.6 MOhm) = 625 kOhm, 15.625 V at 25 uA, 1.5625 um
        self.assertAlmostEqual(self.values["gm3"], 50e-6, delta=1e-12)
        self.assertAlmostEqual(self.values["rds5"], 625e3, delta=1e-3)
        self.assertAlmostEqual(self.values["tail_length"], 1.5625e-6, delta=1e-12)

    def test_triode_device(self):
        # Rs = 1/(1.25 x 200 uS) = 4 kOhm; VDS6 = 0.45 - sqrt(0.45^2 - 2 x 0.05 x 0.4)
        vds = 0.45 - math.sqrt(0.45 ** 2 - 0.04)
        self.assertAlmostEqual(self.values["rs"], 4000.0, delta=1e-6)
        self.assertAlmostEqual(self.values["triode_vds"], vds, delta=1e-9)
        self.assertAlmostEqual(self.values["triode_wl"], 1 / (4000 * 100e-6 * (0.4 - vds)),
                               delta=1e-9)
        self.assertAlmostEqual(self.values["triode_wl"], 7.080, delta=0.001)

    def test_gm_id_at_the_weak_inversion_limit_fails(self):
        with self.assertRaisesRegex(ota_sizing.SizingError, "weak-inversion limit"):
            ota_sizing.inversion(1 / (1.25 * 0.025), 1.25, 0.025)

    def test_unreachable_cmrr_fails(self):
        spec = case("gmid")
        spec["cmrr_db"] = 120.0
        with self.assertRaisesRegex(ota_sizing.SizingError, "outside the tail lengths"):
            run(spec)

    def test_degeneration_outside_its_range_fails(self):
        spec = case("gmid")
        spec["degeneration"] = 3.0
        with self.assertRaisesRegex(ota_sizing.SizingError, "outside 1.7 to 2.5"):
            run(spec)


class UnmetSpecificationTest(unittest.TestCase):

    def test_no_drain_source_voltage_for_the_tail(self):
        with self.assertRaisesRegex(ota_sizing.SizingError, "no drain-source voltage"):
            run(case("no_headroom"))

    def test_cascode_and_swing_narrow_the_mirror_overdrive(self):
        # a 0.1 V cascode leaves Vov3 = 0.4 V: 2 x 50 uA/(50 uA/V2 x 0.16 V2) = 12.5
        spec = case("example")
        spec["v_cascode"] = 0.1
        self.assertAlmostEqual(run(spec)[0]["mirror_wl"], 12.5, delta=1e-9)
        # out at most 2.6 V of 3.0 V leaves the second stage, and so the mirror, 0.4 V:
        # 2 x 12.5 uA/(40 uA/V2 x 0.16 V2) = 3.906
        spec = case("gmid")
        spec["out_max"] = 2.6
        self.assertAlmostEqual(run(spec)[0]["mirror_wl"], 3.90625, delta=1e-9)

    def test_saturation_margin_comes_off_every_bound(self):
        # swing 3.0 - 2.7 - 0.1 = 0.2 V below VIC(max)'s 0.4 V: 2 x 12.5 uA/(40 uA/V2 x 0.04 V2);
        # the tail keeps 0.282 - 0.1 V, below its 0.2 V overdrive
        spec = case("gmid")
        spec.update(out_max=2.7, saturation_margin=0.1)
        del spec["mirror_gm_ratio"]  # 0.2 V would push the noise bound below 25 uA
        values = run(spec)[0]
        self.assertAlmostEqual(values["mirror_wl"], 15.625, delta=1e-9)
        headroom = 1.2 - 0.8 - 0.07098 - 0.04689 - 0.1
        self.assertAlmostEqual(values["tail_vdsat"], headroom, delta=1e-4)

    def test_negative_mirror_overdrive(self):
        spec = case("example")
        spec["vic_max"] = 2.6
        with self.assertRaisesRegex(ota_sizing.SizingError, "negative overdrive"):
            run(spec)

    def test_missing_figures(self):
        with self.assertRaisesRegex(ota_sizing.SizingError, "missing figure: slew_rate"):
            run(case("missing"))
        spec = case("example")
        del spec["devices"]["kp"]
        with self.assertRaisesRegex(ota_sizing.SizingError, "missing figure: devices.kp"):
            run(spec)

    def test_garbled_figures(self):
        spec = case("example")
        spec["slew_rate"] = "fast"
        with self.assertRaisesRegex(ota_sizing.SizingError, "not a number"):
            run(spec)
        spec = case("example")
        spec["devices"]["kn"] = float("nan")
        with self.assertRaisesRegex(ota_sizing.SizingError, "not a number"):
            run(spec)
        with self.assertRaises(ota_sizing.SizingError):
            case("garbled")

    def test_unknown_figure_and_bad_table_fail(self):
        spec = case("example")
        spec["slew"] = 10e6
        with self.assertRaisesRegex(ota_sizing.SizingError, "unknown figure: slew"):
            run(spec)
        spec = case("gmid")
        spec["devices"]["va_n"] = [[0.5e-6, 5.0], [4e-6]]
        with self.assertRaisesRegex(ota_sizing.SizingError, "not a \\[length"):
            run(spec)
        spec = case("gmid")
        spec["devices"]["va_n"] = [[0.5e-6, 5.0], [4e-6, 4.0]]
        with self.assertRaisesRegex(ota_sizing.SizingError, "rise with length"):
            run(spec)


class CommandTest(unittest.TestCase):

    def command(self, *args):
        return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True,
                              text=True)

    def test_example_passes(self):
        result = self.command(str(CASES / "ota_sizing_example.toml"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("I_SS = 100 uA", result.stdout)

    def test_unmet_and_missing_fail(self):
        for name, message in (("no_headroom", "no drain-source voltage"),
                              ("missing", "missing figure"), ("garbled", "not TOML")):
            result = self.command(str(CASES / f"ota_sizing_{name}.toml"))
            self.assertEqual(result.returncode, 1, name)
            self.assertIn(message, result.stderr)
        self.assertEqual(self.command(str(CASES / "no_such_file.toml")).returncode, 1)

    def test_our_ota_with_the_drawn_tail_runs_through(self):
        result = self.command("--set", "cmrr_db=", "--set", "l_tail=2e-6")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(sum(line.startswith("step ") for line in result.stdout.splitlines()), 6)

    def test_default_specification_is_not_changed_by_a_run(self):
        before = copy.deepcopy(ota_sizing.OURS)
        spec = copy.deepcopy(ota_sizing.OURS)
        ota_sizing.override(spec, "cmrr_db=")
        ota_sizing.override(spec, "l_tail=2e-6")
        run(spec)
        self.assertEqual(ota_sizing.OURS, before)


if __name__ == "__main__":
    unittest.main()

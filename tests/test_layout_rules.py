import json
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "layout_rules.py"
WRITER = ROOT / "tests" / "cases" / "write_gds.py"
FAULTS = ROOT / "tests" / "faults"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def shape(layer, x1, y1, x2, y2):
    return [layer[0], layer[1], x1, y1, x2, y2]


def tie(x1, y1, x2, y2):
    return [shape(ACTIV, x1, y1, x2, y2), shape(PSD, x1, y1, x2, y2)]


def nplus(x1, y1, x2, y2):
    return [shape(ACTIV, x1, y1, x2, y2)]


def parse(stdout):
    figures = {}
    for line in stdout.splitlines():
        key, sep, value = line.partition(" = ")
        if sep:
            figures[key.strip()] = value.strip()
    return figures


class RuleRunner(unittest.TestCase):

    def setUp(self):
        self.work = tempfile.TemporaryDirectory()
        self.addCleanup(self.work.cleanup)

    def write(self, shapes, name="case"):
        spec = pathlib.Path(self.work.name) / f"{name}.json"
        gds = pathlib.Path(self.work.name) / f"{name}.gds"
        spec.write_text(json.dumps({"shapes": shapes}))
        subprocess.run([PYTHON, str(WRITER), str(spec), str(gds)], check=True)
        return gds

    def check(self, rule, gds):
        result = subprocess.run([PYTHON, str(SCRIPT), rule, str(gds)], capture_output=True, text=True)
        return result.returncode, parse(result.stdout), result.stderr

    def run_shapes(self, rule, shapes):
        return self.check(rule, self.write(shapes))


class LatchupTest(RuleRunner):

    def worst(self, shapes):
        code, figures, _ = self.run_shapes("lub", shapes)
        return code, float(figures["lub_worst_um"])

    def test_25um_fails(self):
        code, worst = self.worst(tie(0, 0, 1, 10) + nplus(21, 0, 26, 10))
        self.assertNotEqual(code, 0)
        self.assertAlmostEqual(worst, 25.0, delta=0.05)

    def test_15um_passes(self):
        code, worst = self.worst(tie(0, 0, 1, 10) + nplus(11, 0, 16, 10))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(worst, 15.0, delta=0.05)

    def test_far_end_of_long_strip(self):
        # centre at 14 um, far end at 23 um
        code, worst = self.worst(tie(0, 0, 1, 10) + nplus(6, 0, 24, 10))
        self.assertNotEqual(code, 0)
        self.assertAlmostEqual(worst, 23.0, delta=0.05)

    def test_diagonal_is_euclidean(self):
        # far corner 12 um across and 17 um up from the tie's corner: 20.81 um, while the larger
        # offset alone is 17 um
        code, worst = self.worst(tie(0, 0, 1, 1) + nplus(10, 14, 13, 18))
        self.assertNotEqual(code, 0)
        self.assertAlmostEqual(worst, (12 ** 2 + 17 ** 2) ** 0.5, delta=0.02)

    def test_worst_of_several_either_order(self):
        near = nplus(11, 0, 16, 10)
        far_left = nplus(-25, 0, -20, 10)
        for shapes in (near + far_left, far_left + near):
            with self.subTest(first=shapes[0]):
                code, worst = self.worst(tie(0, 0, 1, 10) + shapes)
                self.assertNotEqual(code, 0)
                self.assertAlmostEqual(worst, 25.0, delta=0.05)
        near_left = nplus(-15, 0, -10, 10)
        far = nplus(21, 0, 26, 10)
        for shapes in (near_left + far, far + near_left):
            with self.subTest(first=shapes[0]):
                code, worst = self.worst(tie(0, 0, 1, 10) + shapes)
                self.assertNotEqual(code, 0)
                self.assertAlmostEqual(worst, 25.0, delta=0.05)

    def test_worst_of_two_ties(self):
        shapes = nplus(11, 0, 16, 10)
        for ties in (tie(0, 0, 1, 10) + tie(32, 0, 33, 10), tie(32, 0, 33, 10) + tie(0, 0, 1, 10)):
            with self.subTest(first=ties[0]):
                code, worst = self.worst(ties + shapes)
                self.assertEqual(code, 0)
                self.assertAlmostEqual(worst, 15.0, delta=0.05)

    def test_ring_centre_at_limit_passes(self):
        ring = tie(0, 0, 42, 1) + tie(0, 41, 42, 42) + tie(0, 0, 1, 42) + tie(41, 0, 42, 42)
        code, worst = self.worst(ring + nplus(20, 20, 22, 22))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(worst, 20.0, delta=0.002)

    def test_nwell_area_is_not_nplus(self):
        ntap = nplus(40, 0, 45, 10) + [shape(NWELL, 39, -1, 46, 11)]
        code, worst = self.worst(tie(0, 0, 1, 10) + nplus(11, 0, 16, 10) + ntap)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(worst, 15.0, delta=0.05)

    def test_pplus_in_nwell_is_not_a_tie(self):
        pmos = tie(27, 0, 28, 10) + [shape(NWELL, 26, -1, 29, 11)]
        code, worst = self.worst(tie(0, 0, 1, 10) + nplus(21, 0, 26, 10) + pmos)
        self.assertNotEqual(code, 0)
        self.assertAlmostEqual(worst, 25.0, delta=0.05)

    def test_missing_gds(self):
        code, _, message = self.check("lub", pathlib.Path(self.work.name) / "absent.gds")
        self.assertNotEqual(code, 0)
        self.assertIn("no such file", message)

    def test_unreadable_gds(self):
        junk = pathlib.Path(self.work.name) / "junk.gds"
        junk.write_bytes(b"not a stream file\n")
        code, _, _ = self.check("lub", junk)
        self.assertNotEqual(code, 0)

    def test_no_activ(self):
        code, _, message = self.run_shapes("lub", [shape(METAL1, 0, 0, 5, 1)])
        self.assertNotEqual(code, 0)
        self.assertIn("no Activ", message)

    def test_no_tie(self):
        code, _, message = self.run_shapes("lub", nplus(0, 0, 5, 5))
        self.assertNotEqual(code, 0)
        self.assertIn("no substrate tie", message)

    def test_no_nplus(self):
        code, _, _ = self.run_shapes("lub", tie(0, 0, 1, 10))
        self.assertNotEqual(code, 0)


class WideMetalTest(RuleRunner):

    def figures(self, shapes):
        code, figures, _ = self.run_shapes("wide-metal", shapes)
        return code, figures

    def assertMargin(self, figures, layer, margin):
        self.assertAlmostEqual(float(figures[f"wide_{layer}_margin_um"]), margin, delta=1e-6)

    def test_metal2_beside_1um_line(self):
        code, figures = self.figures([shape(METAL2, 0, 0, 5, 1), shape(METAL2, 0, 1.2, 5, 1.4)])
        self.assertNotEqual(code, 0)
        self.assertMargin(figures, "metal2", -0.04)
        self.assertEqual(figures["wide_metal2_violations"], "1")
        self.assertEqual(figures["wide_metal_violations"], "1")
        code, figures = self.figures([shape(METAL2, 0, 0, 5, 1), shape(METAL2, 0, 1.3, 5, 1.5)])
        self.assertEqual(code, 0)
        self.assertMargin(figures, "metal2", 0.06)
        self.assertEqual(figures["wide_metal_violations"], "0")

    def test_metal1_threshold(self):
        code, figures = self.figures([shape(METAL1, 0, 0, 5, 0.4), shape(METAL1, 0, 0.6, 5, 0.76)])
        self.assertNotEqual(code, 0)
        self.assertMargin(figures, "metal1", -0.02)
        code, figures = self.figures([shape(METAL1, 0, 0, 5, 0.4), shape(METAL1, 0, 0.65, 5, 0.81)])
        self.assertEqual(code, 0)
        self.assertMargin(figures, "metal1", 0.03)

    def test_metal1_line_at_width_limit_is_not_wide(self):
        code, figures = self.figures([shape(METAL1, 0, 0, 5, 0.3), shape(METAL1, 0, 0.5, 5, 0.8)])
        self.assertEqual(code, 0)
        self.assertEqual(figures["wide_metal1_margin_um"], "none")

    def test_run_of_1um_is_not_checked(self):
        code, figures = self.figures([shape(METAL1, 0, 0, 5, 0.4), shape(METAL1, 0, 0.6, 1, 0.76)])
        self.assertEqual(code, 0)
        self.assertEqual(figures["wide_metal1_margin_um"], "none")
        code, figures = self.figures([shape(METAL1, 0, 0, 5, 0.4), shape(METAL1, 0, 0.6, 1.2, 0.76)])
        self.assertNotEqual(code, 0)

    def test_space_beside_narrow_part_only(self):
        line = [shape(METAL2, 0, 0, 3, 1), shape(METAL2, 3, 0, 10, 0.2)]
        code, figures = self.figures(line + [shape(METAL2, 3.5, 0.42, 10, 0.62)])
        self.assertEqual(code, 0)
        self.assertEqual(figures["wide_metal2_violations"], "0")

    def test_stub_and_corner_of_one_shape(self):
        line = [shape(METAL2, 0, 0, 10, 1), shape(METAL2, 4, 1, 4.2, 4), shape(METAL2, 9, 1, 10, 6)]
        code, figures = self.figures(line)
        self.assertEqual(code, 0)
        self.assertEqual(figures["wide_metal2_violations"], "0")

    def test_notch_of_one_shape(self):
        u_shape = [shape(METAL2, 0, 0, 5, 1), shape(METAL2, 0, 1, 1, 5), shape(METAL2, 1.2, 1, 5, 5)]
        code, figures = self.figures(u_shape)
        self.assertNotEqual(code, 0)
        self.assertMargin(figures, "metal2", -0.04)

    def test_wide_rule_of_06um(self):
        pair = [shape(METAL3, 0, 0, 20, 12), shape(METAL3, 0, 12.5, 20, 24.5)]
        code, figures = self.figures(pair)
        self.assertNotEqual(code, 0)
        self.assertMargin(figures, "metal3", -0.1)
        self.assertEqual(figures["wide_metal3_violations"], "1")
        short = [shape(METAL3, 0, 0, 8, 12), shape(METAL3, 0, 12.4, 8, 24.4)]
        code, figures = self.figures(short)
        self.assertEqual(code, 0)
        self.assertMargin(figures, "metal3", 0.16)

    def test_worst_of_several_either_order(self):
        failing = [shape(METAL2, 0, 0, 5, 1), shape(METAL2, 0, 1.2, 5, 1.4)]
        passing = [shape(METAL2, 20, 0, 25, 1), shape(METAL2, 20, 1.3, 25, 1.5)]
        close = [shape(METAL2, 40, 0, 45, 1), shape(METAL2, 40, 1.22, 45, 1.42)]
        for shapes in (failing + passing + close, close + passing + failing):
            with self.subTest(first=shapes[0]):
                code, figures = self.figures(shapes)
                self.assertNotEqual(code, 0)
                self.assertMargin(figures, "metal2", -0.04)
                self.assertEqual(figures["wide_metal2_violations"], "2")

    def test_violations_add_over_layers(self):
        shapes = [shape(METAL1, 0, 0, 5, 0.4), shape(METAL1, 0, 0.6, 5, 0.76),
                  shape(METAL3, 0, 0, 5, 1), shape(METAL3, 0, 1.2, 5, 1.4)]
        code, figures = self.figures(shapes)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures["wide_metal1_violations"], "1")
        self.assertEqual(figures["wide_metal3_violations"], "1")
        self.assertEqual(figures["wide_metal_violations"], "2")

    def test_topmetal2(self):
        code, figures = self.figures([shape(TOPMETAL2, 0, 0, 60, 6), shape(TOPMETAL2, 0, 9, 60, 11)])
        self.assertNotEqual(code, 0)
        self.assertMargin(figures, "topmetal2", -2.0)
        code, figures = self.figures([shape(TOPMETAL2, 0, 0, 60, 6), shape(TOPMETAL2, 0, 11.5, 60, 13.5)])
        self.assertEqual(code, 0)
        self.assertMargin(figures, "topmetal2", 0.5)
        code, figures = self.figures([shape(TOPMETAL2, 0, 0, 40, 6), shape(TOPMETAL2, 0, 9, 40, 11)])
        self.assertEqual(code, 0)
        self.assertEqual(figures["wide_topmetal2_margin_um"], "none")

    def test_missing_gds(self):
        code, _, message = self.check("wide-metal", pathlib.Path(self.work.name) / "absent.gds")
        self.assertNotEqual(code, 0)
        self.assertIn("no such file", message)

    def test_no_metal(self):
        code, _, message = self.run_shapes("wide-metal", nplus(0, 0, 5, 5))
        self.assertNotEqual(code, 0)
        self.assertIn("none of the metal layers", message)


class PlantedFaultTest(unittest.TestCase):
    """Each patch applied to a copy of the tree must make `make rules` fail."""

    def make_rules(self, patch=None):
        with tempfile.TemporaryDirectory() as work:
            copy = pathlib.Path(work) / "tree"
            shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__"))
            if patch:
                subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / patch)], cwd=copy, check=True)
            result = subprocess.run(["make", "--no-print-directory", "rules"], cwd=copy,
                                    capture_output=True, text=True)
            return result.returncode, parse(result.stdout), result.stderr

    def test_unpatched_tree_passes(self):
        code, figures, message = self.make_rules()
        self.assertEqual(code, 0, message)
        self.assertLessEqual(float(figures["lub_worst_um"]), 20.0)
        self.assertEqual(figures["wide_metal_violations"], "0")

    def test_array_tie_rail(self):
        code, figures, message = self.make_rules("array_tie_rail.patch")
        self.assertNotEqual(code, 0)
        self.assertGreater(float(figures["lub_worst_um"]), 20.0)
        self.assertIn("LU.b FAIL", message)

    def test_wide_out_track(self):
        code, figures, message = self.make_rules("wide_out_track.patch")
        self.assertNotEqual(code, 0)
        self.assertGreater(int(figures["wide_metal3_violations"]), 0)
        self.assertIn("wide-metal FAIL: metal3", message)


if __name__ == "__main__":
    unittest.main()

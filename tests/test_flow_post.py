import os
import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_post  # noqa: E402

# The names that the bench gives each log in its folder
GOOD = {
    "sta_slow.log": "flow_sta_slow.log",
    "sta_fast.log": "flow_sta_fast.log",
    "route.log": "flow_route.log",
    "flow.log": "flow_run.log",
}


class FlowPostTest(unittest.TestCase):

    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.folder = pathlib.Path(self.temporary.name)
        for name, case in GOOD.items():
            shutil.copyfile(CASES / case, self.folder / name)

    def tearDown(self):
        self.temporary.cleanup()

    def replace(self, name, old, new):
        path = self.folder / name
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new))

    def run_post(self, *arguments):
        return subprocess.run([sys.executable, str(ROOT / "scripts" / "flow_post.py"), *arguments],
                              cwd=ROOT, capture_output=True, text=True)

    def assertFails(self, pattern):
        with self.assertRaisesRegex(flow_post.ReportError, pattern):
            flow_post.figures(self.folder)
        result = self.run_post(str(self.folder))
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("=", result.stdout)

    # KNOWN ANSWERS
    # setup is the worse at slow (and negative), hold the worse at fast
    def test_known_figures(self):
        values = flow_post.figures(self.folder)
        self.assertAlmostEqual(values["slack_slow_ns"], -0.1234, places=6)
        self.assertAlmostEqual(values["slack_fast_ns"], 0.0451, places=6)
        self.assertEqual(values["violations"], 5)

    def test_worst_in_the_other_order(self):
        self.replace("sta_slow.log", "worst slack max -0.1234", "worst slack max 2.5000")
        self.replace("sta_slow.log", "worst slack min 0.3012", "worst slack min -0.0700")
        self.replace("sta_fast.log", "worst slack max 3.2105", "worst slack max 0.0300")
        values = flow_post.figures(self.folder)
        self.assertAlmostEqual(values["slack_slow_ns"], -0.07, places=6)
        self.assertAlmostEqual(values["slack_fast_ns"], 0.03, places=6)

    def test_command_prints_exactly_three_figures(self):
        result = self.run_post(str(self.folder))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(),
                         ["slack_slow_ns = -0.1234", "slack_fast_ns = 0.0451", "violations = 5"])

    def test_layout_figures(self):
        values = flow_post.layout(self.folder)
        self.assertEqual(values["cells"], 1250)
        self.assertAlmostEqual(values["area_um2"], 40000.0)
        self.assertAlmostEqual(values["utilisation_pct"], 40.0)
        self.assertAlmostEqual(values["flow_s"], 519)

    # MISSING AND GARBLED REPORTS
    def test_missing_report_fails(self):
        (self.folder / "sta_fast.log").unlink()
        self.assertFails("sta_fast.log: no such file")

    def test_garbled_slack_fails(self):
        shutil.copyfile(CASES / "flow_sta_garbled.log", self.folder / "sta_slow.log")
        self.assertFails("not a number")

    def test_unconstrained_slack_fails(self):
        self.replace("sta_fast.log", "worst slack min 0.0451", "worst slack min INF")
        self.assertFails("not a finite number")

    def test_unfinished_routing_fails(self):
        shutil.copyfile(CASES / "flow_route_unfinished.log", self.folder / "route.log")
        self.assertFails("did not complete")

    def test_missing_sections_fail(self):
        for name, line, pattern in (
                ("sta_slow.log", "worst slack min 0.3012\n", "no worst hold slack"),
                ("sta_fast.log", "worst slack max 3.2105\n", "no worst setup slack"),
                ("sta_slow.log", "[INFO ANT-0002] Found 2 net violations.\n", "no antenna check"),
                ("sta_slow.log", "FLOW SPEF unannotated 0\n", "no annotation count")):
            with self.subTest(name=name, line=line):
                self.replace(name, line, "")
                self.assertFails(pattern)
                shutil.copyfile(CASES / GOOD[name], self.folder / name)

    def test_swapped_corners_fail(self):
        shutil.copyfile(CASES / "flow_sta_fast.log", self.folder / "sta_slow.log")
        self.assertFails("corner fast")

    def test_unannotated_nets_fail(self):
        self.replace("sta_fast.log", "FLOW SPEF unannotated 0", "FLOW SPEF unannotated 12")
        self.assertFails("12 loaded drivers")

    def test_missing_wall_time_fails(self):
        (self.folder / "flow.log").write_text("results in build/flow\n")
        with self.assertRaisesRegex(flow_post.ReportError, "no flow wall time"):
            flow_post.layout(self.folder)

    # BENCH
    def test_bench_requires_its_folder(self):
        environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, str(ROOT / "scripts" / "flow_bench.py")], cwd=ROOT,
                                capture_output=True, text=True, env=environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SIGNOFF_DIR", result.stderr)


if __name__ == "__main__":
    unittest.main()

import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "powerup_post.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tests"))

sys.path.insert(0, str(ROOT / "scripts"))

from powerup_post import junctions  # noqa: E402
from stress_post import Device  # noqa: E402
from test_stress_post import figures, raw_bytes  # noqa: E402

RUN = (CASES / "powerup_run.sp").read_text()
CELLS = (CASES / "powerup_cells.spice").read_text()
END = 48e-6
US = 1e-6


def ramp(level, start=0.0):
    """0 V until start, then a 10 us ramp to level."""
    corners = [(start, 0.0)] if start else []
    return [(0.0, 0.0)] + corners + [(start + 10 * US, level), (END, level)]


def nets(vdda_first_out=2.506, vclk_first_out=2.492):
    """vdda first: out at 1.3 V from 12 us with vclk still at 0 V, so S_rst's junction to its vclk
    well is 1.3 V forward. vclk first: pd 0.25 V below the substrate at 15 us and the vdda well
    0.1 V below it at 5 us. Held outputs of the second row (47.5 us) against 2.5 V on steady rails,
    and a column difference 1.5 mV above the steady one in the vclk first channel."""
    waves = {
        "vdda_vdda_first": ramp(3.3), "vclk_vdda_first": ramp(3.0, 20 * US),
        "out_vdda_first": [(0.0, 0.0), (12 * US, 1.3), (20 * US, 1.3), (30 * US, 2.504), (44 * US, 2.504),
                           (44.001 * US, vdda_first_out), (END, vdda_first_out)],
        "xvdda_first.pd": ramp(2.2), "xvdda_first.xchannel.xcds.inn": ramp(2.5, 20 * US),
        "xvdda_first.xchannel.xcore.tdn": ramp(2.4),

        "vclk_vclk_first": ramp(3.0),
        "vdda_vclk_first": [(0.0, 0.0), (4 * US, 0.0), (5 * US, -0.1), (6 * US, 0.0), (20 * US, 0.0),
                            (30 * US, 3.3), (END, 3.3)],
        "out_vclk_first": ramp(vclk_first_out, 20 * US),
        "xvclk_first.pd": [(0.0, 0.0), (14 * US, 0.0), (15 * US, -0.25), (16 * US, 0.0), (20 * US, 0.0),
                           (30 * US, 2.2), (END, 2.2)],
        "xvclk_first.xchannel.xcds.inn": ramp(2.5, 20 * US), "xvclk_first.xchannel.xcore.tdn": ramp(2.4, 20 * US),

        "vdda_steady": 3.3, "vclk_steady": 3.0, "out_steady": 2.5, "xsteady.pd": 2.2,
        "xsteady.xchannel.xcds.inn": 2.5, "xsteady.xchannel.xcore.tdn": 2.4,
    }
    for copy in ("xvdda_first", "xvclk_first", "xsteady"):
        for net, level in (("left", 1.2), ("phs_t", 3.0), ("phr_b", 0.0)):
            waves[f"{copy}.xchannel.xcds.{net}"] = level
        waves[f"{copy}.col"] = 1.2
        waves[f"{copy}.xchannel.xcore.tdp"] = 2.4
    waves["xvclk_first.col"] = [(0.0, 1.2), (41.5 * US, 1.2), (41.501 * US, 1.1985), (42.5 * US, 1.1985),
                                (42.501 * US, 1.2), (END, 1.2)]
    return waves


def write_case(folder, run=RUN, cells=CELLS, raw=None, **outputs):
    (folder / "run.sp").write_text(run)
    (folder / "cells.spice").write_text(cells)
    (folder / "powerup.raw").write_bytes(raw if raw is not None else raw_bytes(nets(**outputs), end=END))


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


class JunctionTest(unittest.TestCase):

    def test_sides_and_wells(self):
        # p side first: the bulk of an NMOS, the diffusions of a PMOS; one n-well junction a well
        devices = [Device("xa", "n", "d1", "g", "s1", "0"), Device("xb", "p", "d2", "g", "s2", "nw"),
                   Device("xc", "p", "d3", "g", "nw", "nw")]
        listed = [(p_side, n_side, path) for p_side, n_side, path, _ in junctions(devices)]
        self.assertEqual(listed, [("0", "d1", "xa"), ("0", "s1", "xa"), ("d2", "nw", "xb"), ("s2", "nw", "xb"),
                                  ("0", "nw", "xb"), ("d3", "nw", "xc"), ("nw", "nw", "xc")])


class PowerupPostTest(unittest.TestCase):

    def result(self, **case):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            write_case(folder, **case)
            return run(folder)

    def values(self, **case):
        result = self.result(**case)
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures(result.stdout), result.stdout

    def assert_fails(self, result):
        self.assertNotEqual(result.returncode, 0, result.stdout)

    # FORWARD BIAS
    def test_srst_well_on_vclk(self):
        values, output = self.values()
        self.assertAlmostEqual(values["forward_max_mv"], 1300.0, places=6)
        self.assertIn("at xvdda_first.xchannel.xcds.xsrst_p, source out_vdda_first to well vclk_vdda_first,"
                      " 12.000 us", output)
        self.assertIn("worst of xvclk_first: 250.0 mV at xvclk_first.xdiode.xjunction", output)
        self.assertIn("worst of xsteady: 0.0 mV", output)

    def test_srst_well_on_vdda(self):
        # with the well moved to vdda the photodiode's junction is the worst, then the n-well
        cells = CELLS.replace("xsrst_p inn phr_b out vclk", "xsrst_p inn phr_b out vdda")
        values, output = self.values(cells=cells)
        self.assertAlmostEqual(values["forward_max_mv"], 250.0, places=6)
        self.assertIn("at xvclk_first.xdiode.xjunction, drain xvclk_first.pd to bulk 0, 15.000 us", output)
        values, _ = self.values(run=RUN.replace("xdiode pd 0 0 photodiode\n", ""), cells=cells)
        self.assertAlmostEqual(values["forward_max_mv"], 100.0, places=6)

    def test_swapped_polarity(self):
        # as an NMOS on a vclk bulk, S_rst's diffusions are the n side: vclk over inn before inn rises
        cells = CELLS.replace("xsrst_p inn phr_b out vclk sg13_hv_pmos", "xsrst_p inn phr_b out vclk sg13_hv_nmos")
        values, output = self.values(cells=cells)
        self.assertAlmostEqual(values["forward_max_mv"], 3000.0, places=6)
        self.assertIn("at xvclk_first.xchannel.xcds.xsrst_p, drain xvclk_first.xchannel.xcds.inn to bulk "
                      "vclk_vclk_first", output)

    def test_unresolved_bulk_fails(self):
        self.assert_fails(self.result(cells=CELLS.replace("xsrst_p inn phr_b out vclk", "xsrst_p inn phr_b out")))
        result = self.result(cells=CELLS.replace("xsrst_p inn phr_b out vclk", "xsrst_p inn phr_b out well"))
        self.assert_fails(result)
        self.assertIn("xcds.well", result.stderr)

    # SECOND ROW
    def test_worse_order_in_both_orders(self):
        for outputs, worse, error in (((2.506, 2.492), "vclk_first", 2.0), ((2.508, 2.499), "vdda_first", 2.0)):
            with self.subTest(worse=worse):
                values, output = self.values(vdda_first_out=outputs[0], vclk_first_out=outputs[1])
                self.assertAlmostEqual(values["second_row_error_vdda_first_mv"], 1000 * (outputs[0] - 2.5) / 4, places=6)
                self.assertAlmostEqual(values["second_row_error_vclk_first_mv"], 1000 * (outputs[1] - 2.5) / 4, places=6)
                self.assertAlmostEqual(values["second_row_error_mv"], error, places=6)
                self.assertIn(f"worse with {worse}", output)
                self.assertIn("row 5, held at 47.50 us", output)

    def test_channel_share(self):
        # -2.0 mV at the column, 1.5 mV of it the larger column difference
        values, _ = self.values()
        self.assertAlmostEqual(values["second_row_channel_vclk_first_mv"], -0.5, places=6)
        self.assertAlmostEqual(values["second_row_channel_vdda_first_mv"], 1.5, places=6)

    def test_rails_up_on_a_row_boundary(self):
        # both rails are up at 24 us, when row 3 starts, so row 4 is the second
        values, output = self.values(run=RUN.replace("t_second=20u", "t_second=14u"))
        self.assertAlmostEqual(values["second_row_error_vdda_first_mv"], 1.0, places=6)
        self.assertIn("row 4, held at 39.50 us", output)

    def test_run_ending_before_hold_fails(self):
        self.assert_fails(self.result(raw=raw_bytes(nets(), end=47e-6)))

    # GARBLED INPUT
    def test_missing_channel_fails(self):
        run_text = RUN.replace("xsteady out_steady vdda_steady vclk_steady powered_channel\n", "")
        self.assert_fails(self.result(run=run_text))

    def test_missing_ramp_fails(self):
        self.assert_fails(self.result(run=RUN.replace("t_ramp=10u ", "")))

    def test_garbled_raw_fails(self):
        data = raw_bytes(nets(), end=END)
        self.assert_fails(self.result(raw=data[:-8]))
        self.assert_fails(self.result(raw=data.replace(b"Flags: real", b"Flags: complex")))
        self.assert_fails(self.result(raw=b"Title: test\n"))

    def test_missing_net_fails(self):
        waves = nets()
        del waves["xsteady.pd"]
        self.assert_fails(self.result(raw=raw_bytes(waves, end=END)))

    def test_missing_file_fails(self):
        for name in ("run.sp", "cells.spice", "powerup.raw"):
            with self.subTest(file=name), tempfile.TemporaryDirectory() as folder_name:
                folder = pathlib.Path(folder_name)
                write_case(folder)
                (folder / name).unlink()
                self.assert_fails(run(folder))


if __name__ == "__main__":
    unittest.main()

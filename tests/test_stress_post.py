import pathlib
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "stress_post.py"

# NETLIST
# one device for each group, two in the column load, and a core extracted flat with renumbered devices
RUN = """* run at tt, 3.3 V, 27 C
.include cells.spice
xpixel rs rst pd col vpix 0 pixel3t
xdiode pd 0 photodiode iph={iph}
xchannel col trim0 vclk vdda 0 channel
.subckt photodiode pd vssa
xjunction pd vssa pd vssa sg13_hv_nmos w=0.6u l=0.45u
.ends photodiode
.subckt channel col trim0 vclk vdda vssa
xload col vdda vssa col_load
xcds col vclk vssa cds_stage
xcore trim0 vclk vdda vssa core
xwire col vssa cparasitic c=4f
.ends channel
.control
tran 5n 2u
.endc
.end
"""
CELLS = """.subckt pixel3t rs rst pd col vpix vssa
xreset vpix rst pd vssa sg13_hv_nmos w=0.6u l=0.6u
xfollow vpix pd mid vssa sg13_hv_nmos w=3u l=0.9u
xselect mid rs col vssa sg13_hv_nmos w=1.4u
+ l=0.6u
.ends pixel3t
.subckt col_load col vdda vssa
{load}
.ends col_load
.subckt cds_stage col vclk vssa
xphr_p1 phr_b rs_copy vclk vclk sg13_hv_pmos w=1u l=0.5u
xsin_n col vclk left vssa sg13_hv_nmos w=1u l=0.45u  ; a comment
xsrst_p left vssa col vclk sg13_hv_pmos w=5u l=0.4u
.ends cds_stage
.subckt core trim0 vclk vdda vssa
X1 bit_b trim0 vclk vclk sg13_hv_pmos ad=0.19p w=1u l=0.5u pre_layout=0
X2 tdn xtrim_bit_b xtrim_group0 vdda sg13_hv_pmos w=1u l=0.5u pre_layout=0
X3 tdn tdn vdda vdda sg13_hv_pmos w=9u l=1u pre_layout=0
X4 vssa vssa vssa vssa sg13_hv_nmos w=0.4u l=10u pre_layout=0
X5 net_12_3 tdn vssa rppd l=18u w=1u
.ends core
"""
CLAMP = "xclamp vdda gate col vssa sg13_hv_nmos w=40u l=1u ng=4"
SINK = "xsink col gate vssa vssa sg13_hv_nmos w=3u l=2u"

# WAVEFORMS
# three points; only the nets the devices touch
NETS = {
    "rs": [3.6, 3.6, 0.0], "rst": [0.0, 3.6, 0.0], "pd": [2.0, -0.3, 2.2], "col": [1.2, 0.4, 1.0],
    "vpix": [2.3, 2.3, 2.3], "trim0": [0.0, 3.0, 0.0], "vclk": [3.0, 3.0, 3.0], "vdda": [3.3, 3.3, 3.3],
    "xpixel.mid": [1.25, 0.45, 1.05], "xchannel.xload.gate": [1.0, 1.0, 1.0],
    "xchannel.xcds.phr_b": [0.0, 3.0, 0.0], "xchannel.xcds.rs_copy": [3.0, 0.0, 3.0],
    "xchannel.xcds.left": [1.2, 0.5, 1.0], "xchannel.xcore.bit_b": [3.0, 0.0, 3.0],
    "xchannel.xcore.xtrim_bit_b": [0.0, 0.0, 0.0], "xchannel.xcore.xtrim_group0": [2.1, 2.1, 2.2],
    "xchannel.xcore.tdn": [2.4, 3.5, 2.4], "xchannel.xcore.net_12_3": [2.0, 3.0, 2.0],
}


def raw_bytes(nets, points=3, flags="real"):
    names = ["time"] + [f"v({net})" for net in nets] + ["v(n.xchannel.xload.xclamp.nsg13_hv_nmos#di)"]
    header = (f"Title: test\nDate: now\nPlotname: Transient Analysis\nFlags: {flags}\n"
              f"No. Variables: {len(names)}\nNo. Points: {points}\nVariables:\n"
              + "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names)) + "Binary:\n")
    table = np.column_stack([np.arange(points) * 1e-6] + [nets[net][:points] for net in nets]
                            + [np.zeros(points)])
    return header.encode() + table.astype("<f8").tobytes()


def write_case(folder, load=(CLAMP, SINK), nets=None, cells=None, raw=None):
    (folder / "run.sp").write_text(RUN)
    (folder / "cells.spice").write_text(cells or CELLS.format(load="\n".join(load)))
    (folder / "stress.raw").write_bytes(raw if raw is not None else raw_bytes(nets or NETS))


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        key, equals, value = line.partition(" = ")
        if equals:
            values[key] = float(value)
    return values


class StressPostTest(unittest.TestCase):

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

    # KNOWN ANSWERS
    # the reset device's source is pd, below vpix at every point: |vgs| peaks at 3.6 + 0.3 V with
    # pd forward biased, |vgd| at 2.3 V with rst low, |vds| at 2.6 V
    def test_known_peaks(self):
        values, _ = self.values()
        self.assertEqual(len(values), 30)
        self.assertAlmostEqual(values["vgs_max_pixel_reset_v"], 3.9, places=9)
        self.assertAlmostEqual(values["vgd_max_pixel_reset_v"], 2.3, places=9)
        self.assertAlmostEqual(values["vds_max_pixel_reset_v"], 2.6, places=9)
        # the PMOS inverter's source is vclk, its drain bit_b
        self.assertAlmostEqual(values["vgs_max_trim_inverters_v"], 3.0, places=9)
        self.assertAlmostEqual(values["vgd_max_trim_inverters_v"], 3.0, places=9)
        # the DAC switch's source is the higher of tdn and the group node, 3.5 V against a 0 V gate
        self.assertAlmostEqual(values["vgs_max_trim_dac_v"], 3.5, places=9)
        self.assertAlmostEqual(values["vds_max_trim_dac_v"], 1.4, places=9)
        # the OTA's PMOS diode takes tdn for its source while tdn is above vdda
        self.assertAlmostEqual(values["vgs_max_ota_v"], 0.9, places=9)
        self.assertAlmostEqual(values["vgd_max_ota_v"], 0.2, places=9)

    def test_photodiode_model_left_out(self):
        # the bench's junction device belongs to no group and is passed over, not refused
        values, output = self.values()
        self.assertNotIn("xdiode", output)
        self.assertAlmostEqual(values["vgs_max_pixel_follower_v"], 1.15, places=9)

    # WORST OF A GROUP
    # the clamp has |vgd| 2.3 V and |vds| 2.9 V, the sink |vgs| 1.0 V: each figure takes its own
    # worst device whichever comes first
    def test_worst_device_in_both_orders(self):
        for load in ((CLAMP, SINK), (SINK, CLAMP)):
            with self.subTest(first=load[0].split()[0]):
                values, output = self.values(load=load)
                self.assertAlmostEqual(values["vgs_max_column_load_v"], 1.0, places=9)
                self.assertAlmostEqual(values["vgd_max_column_load_v"], 2.3, places=9)
                self.assertAlmostEqual(values["vds_max_column_load_v"], 2.9, places=9)
                self.assertIn("worst vgs of column_load at xchannel.xload.xsink", output)
                self.assertIn("worst vds of column_load at xchannel.xload.xclamp", output)

    def test_polarity_sets_the_source(self):
        # as an NMOS the same switch takes its source from the lower diffusion
        cells = CELLS.format(load="\n".join((CLAMP, SINK))).replace(
            "X2 tdn xtrim_bit_b xtrim_group0 vdda sg13_hv_pmos", "X2 tdn xtrim_bit_b xtrim_group0 vssa sg13_hv_nmos")
        values, _ = self.values(cells=cells)
        self.assertAlmostEqual(values["vgs_max_trim_dac_v"], 2.2, places=9)
        self.assertAlmostEqual(values["vgd_max_trim_dac_v"], 3.5, places=9)

    # GARBLED INPUT
    def test_truncated_raw_fails(self):
        data = raw_bytes(NETS)
        self.assert_fails(self.result(raw=data[:-8]))
        self.assert_fails(self.result(raw=data.replace(b"Binary:\n", b"Values:\n")))
        self.assert_fails(self.result(raw=data.replace(b"No. Points: 3", b"No. Points: 4")))

    def test_nan_fails(self):
        nets = dict(NETS, col=[1.2, float("nan"), 1.0])
        self.assert_fails(self.result(nets=nets))

    def test_missing_net_fails(self):
        nets = {net: values for net, values in NETS.items() if net != "xchannel.xcds.left"}
        self.assert_fails(self.result(nets=nets))

    def test_unknown_subcircuit_fails(self):
        self.assert_fails(self.result(cells=CELLS.format(load=CLAMP + "\nxextra col gate vssa mystery_cell")))

    def test_device_outside_groups_fails(self):
        self.assert_fails(self.result(cells=CELLS.format(load=CLAMP).replace("xsin_n col", "xmystery col")))

    def test_empty_group_fails(self):
        self.assert_fails(self.result(cells=CELLS.format(load=CLAMP).replace(
            "xsrst_p left vssa col vclk sg13_hv_pmos w=5u l=0.4u\n", "")))

    def test_port_count_mismatch_fails(self):
        self.assert_fails(self.result(cells=CELLS.format(load=CLAMP).replace(
            ".subckt cds_stage col vclk vssa", ".subckt cds_stage col vclk")))

    def test_missing_file_fails(self):
        for name in ("run.sp", "cells.spice", "stress.raw"):
            with self.subTest(file=name), tempfile.TemporaryDirectory() as folder_name:
                folder = pathlib.Path(folder_name)
                write_case(folder)
                (folder / name).unlink()
                self.assert_fails(run(folder))


if __name__ == "__main__":
    unittest.main()

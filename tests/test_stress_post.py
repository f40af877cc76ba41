import pathlib
import re
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "stress_post.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import stress_post  # noqa: E402

RUN = (CASES / "stress_run.sp").read_text()
CELLS = (CASES / "stress_cells.spice").read_text()
CLAMP = "xclamp vdda gate col vssa sg13_hv_nmos w=40u l=1u ng=4"
SINK = "xsink col gate vssa vssa sg13_hv_nmos w=3u l=2u"
END = 56e-6
EDGE = 0.05e-9


# WAVEFORMS
# each net is a list of (time, volts) corners, straight between them; one value is a flat net

def pulse(base, level, start, width, edge=EDGE):
    """base, with level held for width from start, and edges of its own outside that."""
    return [(0.0, base), (start - edge, base), (start, level), (start + width, level),
            (start + width + edge, base), (END, base)]


def windows(base, *spans):
    """base, with each (start, end, level) span at level and 1 ns edges."""
    corners = [(0.0, base)]
    for start, end, level in spans:
        corners += [(start - 1e-9, base), (start, level), (end, level), (end + 1e-9, base)]
    return corners + [(END, base)]


def nets(srst=0.4, select=0.45, srst_width=3e-9, select_width=3e-9, spike_width=1e-9, drain_width=3e-9):
    """The fixture's nets: two held gate stresses (S_rst NMOS 3.0 + srst V from 20 us, clock
    driver PMOS 3.0 + select V from 25 us), a spike of 3.5 V on S_in at 30 us, 3.4 V across a clock
    driver NMOS that is on at 40 us, tdn 0.3 V under vdda at 45 us, and held outputs and column
    samples that give 5.0 mV of lag after the full read and -3.0 mV after the saturated one."""
    return {
        "rs": 3.6, "rst": windows(0.0, (10.2e-6, 10.4e-6, 3.6)), "pd": windows(2.0, (17e-6, 18e-6, 1.5)),
        "col": windows(1.2, (49.5e-6, 50.5e-6, 1.206)), "vpix": 2.3, "trim0": 3.0, "vclk": 3.0, "vdda": 3.3,
        "out": windows(2.5, (30.5e-6, 32e-6, 2.52), (54.5e-6, END - 2e-9, 2.488)),
        "xpixel.mid": 1.25, "xchannel.xload.gate": 1.0,
        "xchannel.xcds.phr_b": 0.0, "xchannel.xcds.rs_copy": pulse(3.0, -select, 25e-6, select_width),
        "xchannel.xcds.phs_t": pulse(3.0, 3.4, 40e-6, drain_width),
        "xchannel.xcds.phs_b": windows(0.0, (39.9e-6, 40.1e-6, 3.0)),
        "xchannel.xcds.left": pulse(1.2, -0.5, 30e-6, spike_width),
        "xchannel.xcds.inn": pulse(2.5, -srst, 20e-6, srst_width), "xchannel.xcds.phr_t": 3.0,
        "xchannel.xcore.bit_b": 0.0, "xchannel.xcore.xtrim_group0": 0.9, "xchannel.xcore.xtrim_sumn": 1.0,
        "xchannel.xcore.tdp": 2.4, "xchannel.xcore.xtrim_vbt": 1.6, "xchannel.xcore.xtrim_sump": 1.0,
        "xchannel.xcore.tdn": windows(2.4, (45e-6, 45.1e-6, 3.0)), "xchannel.xcore.net_12_3": 2.0,
    }


def raw_bytes(waves, end=END, flags="real"):
    """An ngspice binary rawfile of the nets, on the union of their corners and a 0.25 us grid."""
    corners = [np.array(wave) for wave in waves.values() if isinstance(wave, list)]
    times = np.unique(np.concatenate([np.arange(0, end, 0.25e-6), [end]]
                                     + [wave[:, 0] for wave in corners]))
    times = times[times <= end]
    names = ["time"] + [f"v({net})" for net in waves] + ["v(n.xchannel.xload.xclamp.nsg13_hv_nmos#di)"]
    columns = [times]
    for wave in waves.values():
        wave = np.array(wave if isinstance(wave, list) else [(0.0, wave), (END, wave)])
        columns.append(np.interp(times, wave[:, 0], wave[:, 1]))
    columns.append(np.zeros_like(times))
    header = (f"Title: test\nDate: now\nPlotname: Transient Analysis\nFlags: {flags}\n"
              f"No. Variables: {len(names)}\nNo. Points: {len(times)}\nVariables:\n"
              + "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names)) + "Binary:\n")
    return header.encode() + np.column_stack(columns).astype("<f8").tobytes()


def write_case(folder, run=RUN, cells=CELLS, raw=None, **waves):
    (folder / "run.sp").write_text(run)
    (folder / "cells.spice").write_text(cells)
    (folder / "stress.raw").write_bytes(raw if raw is not None else raw_bytes(nets(**waves)))


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        key, equals, value = line.partition(" = ")
        if equals:
            values[key] = float(value)
    return values


class HeldPeakTest(unittest.TestCase):

    def test_triangle(self):
        # 0 to 1 V and back over 8 ns is 2 ns wide at 0.75 V
        times = np.array([0.0, 4e-9, 8e-9])
        level, start = stress_post.held_peak(times, np.array([0.0, 1.0, 0.0]))
        self.assertAlmostEqual(level, 0.75, places=6)
        self.assertAlmostEqual(start, 3e-9, delta=1e-14)

    def test_spike_and_plateau(self):
        # 1 ns at 3.6 V does not count against 3 ns at 3.4 V, whichever comes first
        spike = [(0.0, 3.0), (9.9e-9, 3.0), (10e-9, 3.6), (11e-9, 3.6), (11.1e-9, 3.0)]
        plateau = [(0.0, 3.0), (9.9e-9, 3.0), (10e-9, 3.4), (13e-9, 3.4), (13.1e-9, 3.0)]
        for first, second in ((spike, plateau), (plateau, spike)):
            corners = first + [(time + 20e-9, value) for time, value in second] + [(40e-9, 3.0)]
            times, values = np.array(corners).T
            level, _ = stress_post.held_peak(times, values)
            self.assertAlmostEqual(level, 3.4, places=6)

    def test_runs_above(self):
        times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
        start, end, _, _ = stress_post.runs_above(times, np.array([1.0, 3.0, 1.0, 3.0, 3.0]), 2.0)
        np.testing.assert_allclose(start, [0.5, 2.5])
        np.testing.assert_allclose(end, [1.5, 4.0])

    def test_short_run_fails(self):
        with self.assertRaises(ValueError):
            stress_post.held_peak(np.array([0.0, 1e-9]), np.array([1.0, 2.0]))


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

    # PEAKS BY GROUP
    # the reset device's source is pd, below vpix: |vgs| peaks at 2.0 V with rst low, |vgd| at
    # 2.3 V, |vds| at 0.8 V while pd sits at 1.5 V
    def test_known_peaks(self):
        values, _ = self.values()
        self.assertEqual(len(values), 41)
        self.assertAlmostEqual(values["vgs_max_pixel_reset_v"], 2.0, places=9)
        self.assertAlmostEqual(values["vgd_max_pixel_reset_v"], 2.3, places=9)
        self.assertAlmostEqual(values["vds_max_pixel_reset_v"], 0.8, places=9)
        # the PMOS inverter's source is vclk, its drain bit_b
        self.assertAlmostEqual(values["vgs_max_trim_inverters_v"], 0.0, places=9)
        self.assertAlmostEqual(values["vgd_max_trim_inverters_v"], 3.0, places=9)
        # the OTA's PMOS takes vdda for its source while tdn is below it
        self.assertAlmostEqual(values["vgs_max_ota_v"], 0.9, places=9)
        self.assertAlmostEqual(values["vds_max_ota_v"], 0.9, places=9)

    def test_trim_dac_without_pmos_steering(self):
        # an NMOS switch on a trim pin and an NMOS cascode on tdp, known by its nets alone
        values, output = self.values()
        self.assertAlmostEqual(values["vgs_max_trim_dac_v"], 2.1, places=9)
        self.assertAlmostEqual(values["vgd_max_trim_dac_v"], 2.0, places=9)
        self.assertAlmostEqual(values["vds_max_trim_dac_v"], 1.4, places=9)
        self.assertIn("worst vgs of trim_dac at xchannel.xcore.x2", output)
        self.assertIn("worst vds of trim_dac at xchannel.xcore.x3", output)

    def test_photodiode_model_left_out(self):
        # the bench's junction device belongs to no group and is passed over, not refused
        values, output = self.values()
        self.assertNotIn("xdiode", output)
        self.assertAlmostEqual(values["vgs_max_pixel_follower_v"], 0.75, places=9)

    def test_worst_device_in_both_orders(self):
        # the clamp has |vgd| 2.3 V and |vds| 2.1 V, the sink |vgs| 1.0 V
        for load in ((CLAMP, SINK), (SINK, CLAMP)):
            with self.subTest(first=load[0].split()[0]):
                cells = CELLS.replace(f"{CLAMP}\n{SINK}", "\n".join(load))
                values, output = self.values(cells=cells)
                self.assertAlmostEqual(values["vgs_max_column_load_v"], 1.0, places=9)
                self.assertAlmostEqual(values["vgd_max_column_load_v"], 2.3, places=9)
                self.assertAlmostEqual(values["vds_max_column_load_v"], 2.1, places=9)
                self.assertIn("worst vgs of column_load at xchannel.xload.xsink", output)
                self.assertIn("worst vds of column_load at xchannel.xload.xclamp", output)

    def test_polarity_sets_the_source(self):
        # as a PMOS the same switch takes its source from the higher diffusion
        cells = CELLS.replace("X2 xtrim_group0 trim0 xtrim_sumn vssa sg13_hv_nmos",
                              "X2 xtrim_group0 trim0 xtrim_sumn vdda sg13_hv_pmos")
        values, _ = self.values(cells=cells)
        self.assertAlmostEqual(values["vgs_max_trim_dac_v"], 2.0, places=9)
        self.assertAlmostEqual(values["vgd_max_trim_dac_v"], 2.1, places=9)

    # GATE RATING
    def test_held_gate_stress(self):
        # S_rst's 3.4 V and the clock driver's 3.45 V are held for 3 ns, S_in's 3.5 V for 1 ns
        values, output = self.values()
        self.assertAlmostEqual(values["vgate_max_v"], 3.45, places=4)
        self.assertAlmostEqual(values["vgate_peak_v"], 3.5, places=9)
        self.assertIn("held 2 ns at xchannel.xcds.xphr_p1, gate-source", output)
        self.assertRegex(output, r"edge at xchannel\.xcds\.xsin_n, gate-source 3\.5000 V for 1\.01 ns "
                                 r"from 30\.0000 us \(edges: 1\)")
        self.assertNotRegex(output, r"edge at xchannel\.xcds\.(xsrst_n|xphr_p1)")

    def test_worst_held_in_both_orders(self):
        for srst, select, device in ((0.4, 0.45, "xphr_p1"), (0.45, 0.4, "xsrst_n")):
            with self.subTest(worst=device):
                values, output = self.values(srst=srst, select=select)
                self.assertAlmostEqual(values["vgate_max_v"], 3.45, places=4)
                self.assertIn(f"held 2 ns at xchannel.xcds.{device}, gate-source", output)

    def test_spike_does_not_count_and_plateau_does(self):
        # with every excursion 1 ns long the held figure falls to the 3.0 V that drivers hold
        values, output = self.values(srst_width=1e-9, select_width=1e-9)
        self.assertAlmostEqual(values["vgate_max_v"], 3.0, places=4)
        self.assertIn("edge at xchannel.xcds.xsrst_n, gate-source 3.4000 V for 1.00 ns", output)
        values, _ = self.values(spike_width=3e-9)
        self.assertAlmostEqual(values["vgate_max_v"], 3.5, places=4)

    # DRAIN RATING
    def test_drain_on(self):
        # 3.4 V across the clock driver's NMOS with 3.0 V on its gate, for 3 ns
        values, output = self.values()
        self.assertEqual(values["vds_on_count"], 1)
        self.assertIn("drain-source above 3.3 V at xchannel.xcds.xphs_n2, peak 3.4000 V", output)
        self.assertEqual(len(re.findall("drain-source above", output)), 1)

    def test_drain_on_for_1_ns_does_not_count(self):
        values, output = self.values(drain_width=1e-9)
        self.assertEqual(values["vds_on_count"], 0)
        self.assertIn("drain-source above 3.3 V at xchannel.xcds.xphs_n2", output)

    def test_drain_swapped_polarity(self):
        # as a PMOS, 3.0 V on the gate leaves it 0.4 V from its 3.4 V source, which is off
        cells = CELLS.replace("xphs_n2 phs_t phs_b vssa vssa sg13_hv_nmos", "xphs_n2 phs_t phs_b vssa vclk sg13_hv_pmos")
        values, output = self.values(cells=cells)
        self.assertEqual(values["vds_on_count"], 0)
        self.assertIn("drain-source above 3.3 V at xchannel.xcds.xphs_n2", output)

    # TDN HEADROOM
    def test_tdn_label_of_drawn_core(self):
        values, output = self.values()
        self.assertAlmostEqual(values["tdn_headroom_min_v"], 0.3, places=9)
        self.assertIn("xchannel.xcore.tdn comes closest to vdda at 45.0000 us", output)

    def test_tdn_port_of_schematic_ota(self):
        # the core's net on the OTA's tdn port is named otherwise, so only the port finds it
        cells = CELLS.replace("X4 tdn tdp vdda vdda sg13_hv_pmos w=9u l=1u pre_layout=0",
                              "xota first tdp vdda ota").replace("X6 net_12_3 tdn", "X6 net_12_3 first")
        cells += ".subckt ota tdn tdp vdda\nxload tdn tdp vdda vdda sg13_hv_pmos w=9u l=1u\n.ends ota\n"
        waves = nets()
        waves["xchannel.xcore.first"] = waves.pop("xchannel.xcore.tdn")
        values, output = self.values(cells=cells, raw=raw_bytes(waves))
        self.assertAlmostEqual(values["tdn_headroom_min_v"], 0.3, places=9)
        self.assertIn("xchannel.xcore.first comes closest", output)

    def test_no_tdn_fails(self):
        cells = CELLS.replace("X4 tdn tdp", "X4 first tdp").replace("X6 net_12_3 tdn", "X6 net_12_3 first")
        waves = nets()
        waves["xchannel.xcore.first"] = waves.pop("xchannel.xcore.tdn")
        result = self.result(cells=cells, raw=raw_bytes(waves))
        self.assert_fails(result)
        self.assertIn("tdn", result.stderr)

    # IMAGE LAG
    def test_image_lag(self):
        # the column difference of the dark read after saturation is -6 mV, all of it the pixel's
        values, _ = self.values()
        self.assertAlmostEqual(values["lag_full_mv"], 5.0, places=6)
        self.assertAlmostEqual(values["lag_full_channel_mv"], 5.0, places=6)
        self.assertAlmostEqual(values["lag_saturated_mv"], -3.0, places=6)
        self.assertAlmostEqual(values["lag_saturated_channel_mv"], -9.0, places=6)

    def test_missing_row_fails(self):
        self.assert_fails(self.result(run=RUN.replace(" row_full_lag=3", "")))
        self.assert_fails(self.result(run=RUN.replace("row_full_lag=3", "row_full_lag={row_full+1}")))

    def test_run_ending_before_last_hold_fails(self):
        self.assert_fails(self.result(raw=raw_bytes(nets(), end=55e-6)))

    # GARBLED INPUT
    def test_truncated_raw_fails(self):
        data = raw_bytes(nets())
        points = re.search(rb"No. Points: (\d+)", data).group(1)
        self.assert_fails(self.result(raw=data[:-8]))
        self.assert_fails(self.result(raw=data.replace(b"Binary:\n", b"Values:\n")))
        self.assert_fails(self.result(raw=data.replace(b"No. Points: " + points,
                                                       b"No. Points: " + str(int(points) + 1).encode())))
        self.assert_fails(self.result(raw=b""))

    def test_nan_fails(self):
        waves = nets()
        waves["col"] = [(0.0, 1.2), (20e-6, float("nan")), (END, 1.2)]
        self.assert_fails(self.result(raw=raw_bytes(waves)))

    def test_missing_net_fails(self):
        waves = nets()
        del waves["xchannel.xcds.left"]
        self.assert_fails(self.result(raw=raw_bytes(waves)))

    def test_unknown_subcircuit_fails(self):
        self.assert_fails(self.result(cells=CELLS.replace(SINK, SINK + "\nxextra col gate vssa mystery_cell")))

    def test_device_outside_groups_fails(self):
        self.assert_fails(self.result(cells=CELLS.replace("xsin_n col", "xmystery col")))

    def test_empty_group_fails(self):
        self.assert_fails(self.result(cells=CELLS.replace(
            "xsrst_n inn phr_t out vssa sg13_hv_nmos w=0.75u l=0.6u\n", "")))

    def test_port_count_mismatch_fails(self):
        self.assert_fails(self.result(cells=CELLS.replace(".subckt cds_stage col out vclk vssa",
                                                          ".subckt cds_stage col out vclk")))

    def test_missing_file_fails(self):
        for name in ("run.sp", "cells.spice", "stress.raw"):
            with self.subTest(file=name), tempfile.TemporaryDirectory() as folder_name:
                folder = pathlib.Path(folder_name)
                write_case(folder)
                (folder / name).unlink()
                self.assert_fails(run(folder))


if __name__ == "__main__":
    unittest.main()

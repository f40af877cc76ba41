import contextlib
import io
import pathlib
import shutil
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import plot_datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases"


class RunFolders(unittest.TestCase):

    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.root = pathlib.Path(self.temporary.name)

    def tearDown(self):
        self.temporary.cleanup()

    def run_folder(self, bench, corner, files):
        folder = self.root / "spec" / bench / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "plot_cells.spice", folder / "cells.spice")
        for case, name in files.items():
            shutil.copy(CASES / case, folder / name)
        return folder

    def garble(self, path, old, new):
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new, 1))

    def assert_no_image(self, arguments):
        image = self.root / "figure.png"
        with contextlib.redirect_stderr(io.StringIO()) as errors:
            status = plot_datasheet.main([arguments[0], str(image)]
                                         + [str(item) for item in arguments[1:]])
        self.assertEqual(status, 1)
        self.assertIn("plot_datasheet", errors.getvalue())
        self.assertFalse(image.exists())


class NetlistTest(RunFolders):

    def test_extracted_core(self):
        folder = self.run_folder("stab", "tt", {})
        self.assertEqual(plot_datasheet.run_netlist(folder),
                         ("stab", "extracted core, other blocks schematic"))

    def test_schematic(self):
        folder = self.run_folder("stab", "tt", {})
        self.garble(folder / "cells.spice", "* core, extracted by Magic", "* core")
        self.assertEqual(plot_datasheet.run_netlist(folder), ("stab", "schematic of every block"))

    def test_missing_and_garbled(self):
        folder = self.run_folder("stab", "tt", {})
        self.garble(folder / "cells.spice", "* The cells of bench stab", "* cells")
        with self.assertRaises(ValueError):
            plot_datasheet.run_netlist(folder)
        (folder / "cells.spice").unlink()
        with self.assertRaises(ValueError):
            plot_datasheet.run_netlist(folder)


class LoopGainTest(RunFolders):

    # SYNTHETIC LOOPS
    # reset: 41 dB at 10 kHz falling 20 dB/decade, phase -90 - 15 deg/decade from 10 kHz, so
    # 0 dB at 1.1220 MHz with 59.25 deg of margin; amplify: 30 dB at 10 kHz, phase -95 deg, so
    # 0 dB at 316.23 kHz with 85 deg
    def test_known_margins(self):
        folder = self.run_folder("stab", "tt", {"plot_loop_gain.dat": "loop_gain.dat"})
        frequency, loops = plot_datasheet.read_loop_gain(folder)
        self.assertEqual(frequency.size, 51)
        f_reset, margin_reset = plot_datasheet.crossover(frequency, *loops["reset"])
        f_amp, margin_amp = plot_datasheet.crossover(frequency, *loops["amplify"])
        self.assertAlmostEqual(f_reset / 1e6, 1.12202, places=4)
        self.assertAlmostEqual(margin_reset, 59.25, places=3)
        self.assertAlmostEqual(f_amp / 1e3, 316.228, places=2)
        self.assertAlmostEqual(margin_amp, 85.0, places=3)

    # the amplify loop is drawn from 300 kHz only, the reset loop over the whole sweep
    def test_drawn_points(self):
        frequency = np.array([1e3, 1e5, 2.9e5, 3e5, 1e6])
        self.assertEqual(plot_datasheet.drawn("amplify", frequency).tolist(),
                         [False, False, False, True, True])
        self.assertTrue(plot_datasheet.drawn("reset", frequency).all())

    def test_amplify_crossing_below_the_drawn_range_fails(self):
        folder = self.run_folder("stab", "tt", {"plot_loop_gain.dat": "loop_gain.dat"})
        frequency, (mag_reset, phase_reset, mag_amp, phase_amp) = plot_datasheet.read_wrdata(
            folder / "loop_gain.dat", 4)
        lowered = mag_amp - 10  # 0 dB at 100 kHz
        rows = np.column_stack([frequency, mag_reset, frequency, phase_reset, frequency, lowered,
                                frequency, phase_amp])
        np.savetxt(folder / "loop_gain.dat", rows)
        self.assert_no_image(["loop-gain", folder])

    def test_no_crossing(self):
        frequency = np.array([1e3, 1e4, 1e5])
        with self.assertRaises(ValueError):
            plot_datasheet.crossover(frequency, np.array([40.0, 20.0, 1.0]), np.zeros(3))
        with self.assertRaises(ValueError):
            plot_datasheet.crossover(frequency, np.array([-1.0, -5.0, -9.0]), np.zeros(3))

    def test_missing_and_garbled(self):
        folder = self.run_folder("stab", "tt", {})
        with self.assertRaises(ValueError):
            plot_datasheet.read_loop_gain(folder)
        self.assert_no_image(["loop-gain", folder])

        shutil.copy(CASES / "plot_loop_gain.dat", folder / "loop_gain.dat")
        self.garble(folder / "loop_gain.dat", "6.1000000000e+01", "6.1000000000e+0x")
        with self.assertRaises(ValueError):
            plot_datasheet.read_loop_gain(folder)
        self.assert_no_image(["loop-gain", folder])

    def test_corner_twice(self):
        folder = self.run_folder("stab", "tt", {"plot_loop_gain.dat": "loop_gain.dat"})
        self.assert_no_image(["loop-gain", folder, folder])


class NoiseTest(RunFolders):

    FILES = {"plot_noise_density.dat": "noise_density.dat",
             "plot_noise_density_low.dat": "noise_density_low.dat"}

    # SYNTHETIC DENSITIES
    # reset island 20 nV/sqrt(Hz) (100 kHz/f)^0.5 from 1 Hz, amplify island 10 nV flat, hold out
    # 40 nV (100 kHz/f), on grids that miss 100 kHz
    def test_known_densities(self):
        folder = self.run_folder("noise", "tt", self.FILES)
        curves = plot_datasheet.read_noise(folder)
        expected = {"island, reset": 20e-9, "island, amplify": 10e-9, "out, hold": 40e-9}
        self.assertEqual(set(curves), set(expected))
        for name, value in expected.items():
            density = plot_datasheet.density_at(*curves[name], 1e5)
            self.assertAlmostEqual(density / value, 1.0, places=6, msg=name)
        frequency, density = curves["island, reset"]
        self.assertEqual(frequency[0], 1.0)
        self.assertAlmostEqual(plot_datasheet.density_at(frequency, density, 10.0) / 2e-6, 1.0,
                               places=6)

    def test_outside_band(self):
        folder = self.run_folder("noise", "tt", self.FILES)
        curves = plot_datasheet.read_noise(folder)
        with self.assertRaises(ValueError):
            plot_datasheet.density_at(*curves["out, hold"], 1e3)

    def test_missing_and_garbled(self):
        folder = self.run_folder("noise", "tt", {"plot_noise_density.dat": "noise_density.dat"})
        with self.assertRaises(ValueError):
            plot_datasheet.read_noise(folder)
        self.assert_no_image(["noise", folder])

        shutil.copy(CASES / "plot_noise_density_low.dat", folder / "noise_density_low.dat")
        self.garble(folder / "noise_density.dat", "1.0000000000e-08", "nan")
        with self.assertRaises(ValueError):
            plot_datasheet.read_noise(folder)
        self.assert_no_image(["noise", folder])

    def test_overlapping_bands(self):
        folder = self.run_folder("noise", "tt", self.FILES)
        shutil.copy(CASES / "plot_noise_density.dat", folder / "noise_density_low.dat")
        with self.assertRaises(ValueError):
            plot_datasheet.read_noise(folder)


class OffsetTest(RunFolders):

    def samples(self, count):
        return [self.run_folder("offset", f"tt_sample_{number}",
                                {"plot_offset_command.log": "command.log"})
                for number in range(count, 0, -1)]

    def test_known_sample(self):
        folders = self.samples(3)
        corner, rows = plot_datasheet.read_offsets(folders)
        self.assertEqual(corner, "tt")
        self.assertEqual([row[0] for row in rows], [1, 2, 3])
        self.assertEqual(rows[0][1:], (-1.06375, 0.3645, 17))

    def test_missing_sample(self):
        folders = self.samples(3)
        with self.assertRaises(ValueError):
            plot_datasheet.read_offsets(folders[:1] + folders[2:])
        shutil.rmtree(folders[1])
        self.assert_no_image(["offset"] + folders)

    def test_missing_and_garbled(self):
        folders = self.samples(2)
        self.garble(folders[0] / "command.log", "raw_mv = -1.06375", "raw_mv = -1.06.375")
        with self.assertRaises(ValueError):
            plot_datasheet.read_offsets(folders)
        self.assert_no_image(["offset"] + folders)

        # a sample that the trim procedure rejected prints trim_code alone
        folders[0].joinpath("command.log").write_text("trim_code = 16\nunclamped_code = 40.2\n")
        with self.assertRaises(ValueError):
            plot_datasheet.read_offsets(folders)
        folders[0].joinpath("command.log").unlink()
        with self.assertRaises(ValueError):
            plot_datasheet.read_offsets(folders)


class ModelParamsTest(RunFolders):

    # vos_k = 5.72 mV (k - 16), step_rst = -6 mV, step_in = +5 mV
    def test_known_levels(self):
        dark = plot_datasheet.read_model_params(CASES / "plot_model_tt.params")
        self.assertEqual(dark.size, 32)
        self.assertAlmostEqual(dark[16], -0.001, places=9)
        self.assertAlmostEqual(dark[0], -0.09252, places=9)
        self.assertAlmostEqual(dark[31], 0.0848, places=9)

    def params(self):
        folder = self.root / "spec" / "model" / "tt"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "model.params"
        shutil.copy(CASES / "plot_model_tt.params", path)
        return path

    def test_garbled(self):
        for old, new in (("\nvos_7 = ", "\nvos_7 = x"), ("\nstep_in = 0.005", "\nstep_in 0.005"),
                         ("\nvos_31 = 0.08580", "\n"), ("\nstep_rst = -0.006", "\nstep_rst = inf"),
                         ("\ngain = 3.97", "\nvos_3 = 0.1")):
            with self.subTest(old=old):
                path = self.params()
                self.garble(path, old, new)
                with self.assertRaises(ValueError):
                    plot_datasheet.read_model_params(path)
                self.assert_no_image(["trim-transfer", path])

    def test_missing(self):
        path = self.root / "spec" / "model" / "tt" / "model.params"
        with self.assertRaises(ValueError):
            plot_datasheet.read_model_params(path)
        self.assert_no_image(["trim-transfer", path])


if __name__ == "__main__":
    unittest.main()

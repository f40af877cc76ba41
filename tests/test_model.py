import math
import os
import pathlib
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402

IDEAL = ROOT / "tests" / "cases" / "model_ideal.params"
STAGE = ROOT / "tests" / "cases" / "model_cds_stage.spice"
ROW_NS = 8000


def parameters(**changes):
    values = {}
    for line in IDEAL.read_text().splitlines():
        if line and not line.startswith("#"):
            key, _, value = line.partition(" = ")
            values[key] = value
    values.update({key: str(value) for key, value in changes.items()})
    return "\n".join(f"{key} = {value}" for key, value in values.items()) + "\n"


def row_record(start_ns, signal, reset, step_ns=50):
    """A read row: the column sits at `signal` until the pixel reset at 2.2 us, then at `reset`."""
    lines = []
    for offset in range(0, ROW_NS, step_ns):
        column = signal if offset < 2200 else reset
        phr = int(offset < 2000)
        phs = int(offset < 5000)
        lines.append(f"{start_ns + offset} {column} {phr} {phs} {int(offset == 7500)}")
    return lines


class ModelTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.work = tempfile.TemporaryDirectory()
        cls.folder = pathlib.Path(cls.work.name)
        cls.binary = cls.folder / "playback.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(cls.binary), str(ROOT / "model/caycol_model.sv"),
                        str(ROOT / "model/playback_tb.sv")], check=True)

    @classmethod
    def tearDownClass(cls):
        cls.work.cleanup()

    def play(self, text, rows, code=16, vref=2.5, wave=None):
        params = self.folder / "case.params"
        params.write_text(text)
        record = self.folder / "case.rec"
        record.write_text("\n".join(line for row in rows for line in row) + "\n")
        extra = [f"+wave={wave}"] if wave else []
        result = subprocess.run(["vvp", "-n", str(self.binary), f"+model_params={params}",
                                 f"+record={record}", f"+vref={vref}", f"+code={code}"] + extra,
                                capture_output=True, text=True)
        return result, model_bench.measures(result.stdout, "playback")

    def held(self, text, rows, **options):
        result, values = self.play(text, rows, **options)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertNotIn("FATAL", result.stdout)
        return [values[f"held_{index}"] for index in range(1, len(rows) + 1)]

    # KNOWN ANSWERS
    def test_gain_of_four_reads_two_volts_for_half_a_volt(self):
        dark, full = self.held(parameters(), [row_record(0, 1.3, 1.3), row_record(ROW_NS, 0.8, 1.3)])
        self.assertAlmostEqual(dark, 2.5, places=9)
        self.assertAlmostEqual(dark - full, 2.0, places=9)

    def test_offset_follows_the_code_and_the_shift(self):
        text = parameters(**{"vos_3": -0.05, "vos_16": 0.01})
        [level] = self.held(text, [row_record(0, 1.3, 1.3)], code=3)
        self.assertAlmostEqual(level, 2.45, places=9)
        [level] = self.held(text, [row_record(0, 1.3, 1.3)], code=16)
        self.assertAlmostEqual(level, 2.51, places=9)

    # SWITCH STEPS
    # a falling S_rst edge that pulls out down must read lower, a S_in pedestal that lifts it higher
    def test_each_switch_edge_steps_with_its_sign(self):
        [level] = self.held(parameters(step_rst=-0.009), [row_record(0, 1.3, 1.3)])
        self.assertAlmostEqual(level, 2.491, places=9)
        [level] = self.held(parameters(step_in=0.005), [row_record(0, 1.3, 1.3)])
        self.assertAlmostEqual(level, 2.505, places=9)

    def test_pedestal_moves_with_the_column_level(self):
        text = parameters(step_in=0.005, step_in_slope=-0.004, col_ref=1.3)
        [level] = self.held(text, [row_record(0, 0.8, 0.8)])
        self.assertAlmostEqual(level, 2.5 + 0.005 + 0.002, places=9)

    def test_slew_limits_a_short_amplify_phase(self):
        # from 0.8 V the output heads for -1.2 V at 0.5 V/us, so the 2.8 us between the reset and
        # phs take it 1.4 V only
        [level] = self.held(parameters(slew_v_per_us=0.5), [row_record(0, 0.8, 1.3)], vref=0.8)
        self.assertAlmostEqual(level, 0.8 - 1.4, delta=0.002)

    # BAD PARAMETER FILES
    def assert_refused(self, text):
        result, values = self.play(text, [row_record(0, 1.3, 1.3)])
        self.assertTrue(result.returncode != 0 or "FATAL" in result.stdout + result.stderr, result.stdout)
        self.assertNotIn("held_1", values)

    def test_missing_key_fails(self):
        self.assert_refused(parameters().replace("vos_31 = 0\n", ""))

    def test_unparsable_value_fails(self):
        self.assert_refused(parameters(gain="four"))

    def test_unknown_key_fails(self):
        self.assert_refused(parameters() + "vos_32 = 0\n")

    # WAVEFORM
    def test_wave_holds_the_output_every_nanosecond(self):
        wave = self.folder / "case.wave"
        result, values = self.play(parameters(), [row_record(0, 1.3, 1.3)], wave=wave)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        time, out = model_bench.read_wave(wave)
        self.assertAlmostEqual(time[1] - time[0], 1e-9, places=15)
        self.assertAlmostEqual(time[0], 0.5e-9, places=15)
        self.assertAlmostEqual(float(np.interp(7.5e-6, time, out)), values["held_1"], places=6)

    def test_unwritable_wave_fails(self):
        result, values = self.play(parameters(), [row_record(0, 1.3, 1.3)],
                                   wave=self.folder / "none" / "case.wave")
        self.assertTrue(result.returncode != 0 or "FATAL" in result.stdout + result.stderr)
        self.assertNotIn("held_1", values)

    def test_missing_file_fails(self):
        result = subprocess.run(["vvp", "-n", str(self.binary), f"+model_params={self.folder / 'none'}",
                                 f"+record={self.folder / 'none.rec'}", "+vref=2.5"],
                                capture_output=True, text=True)
        self.assertTrue(result.returncode != 0 or "FATAL" in result.stdout + result.stderr)
        self.assertNotIn("held_1", result.stdout)


class FitTest(unittest.TestCase):

    def levels(self, gain=3.97, step_rst=-0.009, step_in=0.005, slope=-0.004, vos=0.003):
        """Fit-run levels of a channel with the given parameters, and a drift of 1 mV in each row."""
        relax = 2.5 + vos
        values = {"vos_" + str(code): 2.5 + vos + 0.0057 * (code - 16) - 0.0001 for code in range(32)}
        fit = {}
        for row, (stored, column) in {1: (1.3, 1.3), 2: (0.8, 1.3), 3: (0.9, 0.9)}.items():
            after = relax + step_rst + 0.001
            amplified = relax + step_rst - gain * (column - stored)
            held = amplified + step_in + slope * (column - 1.3)
            fit.update({f"relax_{row}": relax, f"stored_{row}": stored, f"after_{row}": after,
                        f"amplified_{row}": amplified, f"held_{row}": held, f"column_{row}": column})
        return fit, values

    def amplify(self):
        time = np.arange(0, 24e-6, 2e-9)
        start = 16e-6 + 2.2e-6
        out = np.where(time < start, 2.5, 0.5 + 2.0 * np.exp(-(time - start) / 80e-9))
        return time, out

    def test_known_parameters_come_back(self):
        fit, codes = self.levels()
        parameters, checks = model_bench.fit_parameters(fit, codes, 2.5, self.amplify())
        self.assertAlmostEqual(parameters["gain"], 3.97, places=9)
        self.assertAlmostEqual(parameters["step_rst"], -0.009, places=9)
        self.assertAlmostEqual(parameters["step_in"], 0.005, places=9)
        self.assertAlmostEqual(parameters["step_in_slope"], -0.004, places=9)
        self.assertAlmostEqual(parameters["vos_16"], 0.003, places=9)
        self.assertAlmostEqual(parameters["vos_17"] - parameters["vos_16"], 0.0057, places=9)
        self.assertAlmostEqual(checks["dc_shift_uv"], 100, places=3)
        self.assertAlmostEqual(parameters["tau_ns"], 80, delta=1)

    def test_missing_level_fails(self):
        fit, codes = self.levels()
        del fit["held_3"]
        with self.assertRaises(model_bench.BenchError):
            model_bench.fit_parameters(fit, codes, 2.5, self.amplify())
        fit, codes = self.levels()
        del codes["vos_31"]
        with self.assertRaises(model_bench.BenchError):
            model_bench.fit_parameters(fit, codes, 2.5, self.amplify())

    def test_settling_finds_slew_and_tau(self):
        time = np.arange(0, 3e-6, 1e-9)
        # 1 V/us for the first 1.5 us, then an exponential of 100 ns toward the final level
        ramp = np.minimum(time, 1.5e-6) * 1e6
        tail = np.where(time > 1.5e-6, 0.1 * (1 - np.exp(-(time - 1.5e-6) / 100e-9)), 0)
        out = 2.5 - ramp - tail
        slew, tau = model_bench.settling(time, out, 0, 3)
        self.assertAlmostEqual(slew, 1.0, delta=0.01)
        self.assertGreater(tau, 0)

    def test_settling_refuses_a_flat_output(self):
        time = np.arange(0, 3e-6, 1e-9)
        with self.assertRaises(model_bench.BenchError):
            model_bench.settling(time, np.full_like(time, 2.5), 0, 3)

    def test_measures_refuse_a_nan(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.measures("held_1 = nan\n", "log")
        self.assertEqual(model_bench.measures("held_1              =  2.5e+00\nheld_x = bad\n", "log"),
                         {"held_1": 2.5})

    def test_record_marks_the_hold_times(self):
        time = np.array([0, 1e-6, 2e-6])
        lines = model_bench.record(time, np.array([1.0, 2.0, 3.0]), np.array([3.3, 0, 0]),
                                   np.array([3.3, 3.3, 0]), 3.3, [1.25]).splitlines()
        self.assertEqual(lines[2], "1250.0000 2.250000000 0 1 1")
        with self.assertRaises(model_bench.BenchError):
            model_bench.record(time, time, time, time, 3.3, [5.0])

    def test_fit_deck_of_one_row(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}):
            deck = model_bench.fit_deck(rows=1)
        self.assertIn("tran 2n 16.0u", deck)
        self.assertIn("meas tran amplified_1 ", deck)
        self.assertNotIn("_2 find", deck)

    def test_reset_step(self):
        self.assertAlmostEqual(model_bench.reset_step({"relax_1": 2.503, "amplified_1": 2.493}), -0.010,
                               places=12)
        with self.assertRaises(model_bench.BenchError):
            model_bench.reset_step({"relax_1": 2.503})


class HeldOutTest(unittest.TestCase):

    def test_heldout_deck_codes_and_light(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}):
            deck = model_bench.heldout_deck(2.25)
        self.assertIn(".param iph=2.25\n", deck)
        self.assertIn("trim_steps c1=16 c2=31 c3=31 c4=31", deck)
        self.assertIn("vlight light 0 pwl(0 0 {0*t_row+t_light} 0 {0*t_row+t_light+edge_light} 1", deck)
        with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}):
            deck = model_bench.read_deck()
        self.assertIn("trim_steps c1=16 c2=16 c3=16 c4=16", deck)
        self.assertIn("vlight light 0 pwl(0 0 {1*t_row+t_light} 0 {1*t_row+t_light+edge_light} 1", deck)

    # the worse of two unequal errors, in either order, at a quarter of the output difference
    def test_column_errors(self):
        errors = model_bench.column_errors_mv([(2.5004, 2.5), (1.0, 1.0008)])
        self.assertAlmostEqual(errors[0], 0.1, places=9)
        self.assertAlmostEqual(errors[1], 0.2, places=9)
        self.assertAlmostEqual(max(model_bench.column_errors_mv([(1.0, 1.0008), (2.5004, 2.5)])), 0.2,
                               places=9)

    def test_settling_over_the_read_window(self):
        # 2 V falling with a 100 ns time constant from the rst edge: 100 ns x ln(1000) into 2 mV
        time = np.arange(0, 24e-6, 1e-9)
        start = 18.205e-6
        out = np.where(time < start, 2.5, 0.5 + 2.0 * np.exp(-(time - start) / 100e-9))
        self.assertAlmostEqual(model_bench.full_read_settling(time, out), 0.1 * math.log(1000), delta=0.002)
        out = np.where(time < start, 2.5, 0.5 + 2.0 * np.exp(-(time - start) / 200e-9))
        self.assertAlmostEqual(model_bench.full_read_settling(time, out), 0.2 * math.log(1000), delta=0.002)

    def test_read_wave_refuses_bad_files(self):
        with tempfile.TemporaryDirectory() as name:
            path = pathlib.Path(name) / "wave.txt"
            with self.assertRaises(ValueError):
                model_bench.read_wave(path)
            path.write_text("0.5 2.5\n1.5 x\n2.5 2.5\n")
            with self.assertRaises(ValueError):
                model_bench.read_wave(path)
            path.write_text("0.5 2.5\n1.5 nan\n2.5 2.5\n")
            with self.assertRaises(ValueError):
                model_bench.read_wave(path)
            path.write_text("0.5 2.5\n")
            with self.assertRaises(model_bench.BenchError):
                model_bench.read_wave(path)

    def test_unknown_arguments_fail(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.main(["fits"])


class SwitchChargeTest(unittest.TestCase):

    def setUp(self):
        patcher = mock.patch.dict(os.environ, {"SIGNOFF_HEADER": "header.spice"})
        patcher.start()
        self.addCleanup(patcher.stop)

    def test_sizes_and_bulks_are_read(self):
        devices = model_bench.stage_devices(STAGE.read_text())
        self.assertEqual(devices["xsrst_p"], (["inn", "phr_b", "out", "vclk"], "sg13_hv_pmos w=5.0u l=0.4u"))
        self.assertEqual(devices["xsrst_n"][1], "sg13_hv_nmos w=0.75u l=0.6u")
        self.assertEqual(devices["xdummy"], (["inn", "phr_t", "inn", "vdda"], "sg13_hv_pmos w=0.96u l=0.5u"))
        self.assertEqual(devices["xcf"], (["inn", "out"], "cap_cmim w=12.88u l=12.88u"))

    def test_missing_device_fails(self):
        for name in ("xsrst_n", "xdummy", "xcf"):
            with self.subTest(name=name):
                text = "\n".join(line for line in STAGE.read_text().splitlines()
                                 if not line.startswith((name, "+")))
                with self.assertRaises(model_bench.BenchError):
                    model_bench.stage_devices(text)

    def test_deck_takes_each_gate_from_its_phase(self):
        text = STAGE.read_text()
        deck = model_bench.charge_deck(model_bench.stage_devices(text))
        self.assertIn("vgate_xsrst_p gate_xsrst_p 0 pwl(0 0 10n 0 {10e-9+edge_clk} {vclk})", deck)
        self.assertIn("vgate_xdummy gate_xdummy 0 pwl(0 {vclk} 10n {vclk} {10e-9+edge_clk} 0)", deck)
        self.assertIn("xdummy a_xdummy gate_xdummy b_xdummy vdda sg13_hv_pmos w=0.96u l=0.5u", deck)
        self.assertIn("xsrst_n a_xsrst_n gate_xsrst_n b_xsrst_n 0 sg13_hv_nmos", deck)
        # a dummy wired to the wrong phase must not change the run that its step is judged by
        wrong = text.replace("xdummy inn phr_t inn", "xdummy inn phr_b inn")
        self.assertEqual(model_bench.charge_deck(model_bench.stage_devices(wrong)), deck)

    def test_unknown_bulk_fails(self):
        text = STAGE.read_text().replace("out vclk sg13_hv_pmos", "out vpix sg13_hv_pmos")
        with self.assertRaises(model_bench.BenchError):
            model_bench.charge_deck(model_bench.stage_devices(text))

    # 16 fC from the S_rst halves, 4 fC taken up by the dummy, Cf 250 fF: a share of 0.4 puts
    # 2.4 fC on the island and steps out by -9.6 mV
    def test_share_known_answer(self):
        charges = {"q_xsrst_p": 17e-15, "q_xsrst_n": -1e-15, "q_xdummy": -4e-15, "cf": 250e-15}
        self.assertAlmostEqual(model_bench.srst_share(-9.6e-3, charges), 0.4, places=9)
        self.assertAlmostEqual(model_bench.srst_share(9.6e-3, charges), 0.1, places=9)
        self.assertAlmostEqual(model_bench.srst_share(-4.8e-3, dict(charges, cf=500e-15)), 0.4, places=9)

    def test_share_refuses_bad_charges(self):
        charges = {"q_xsrst_p": 17e-15, "q_xsrst_n": -1e-15, "q_xdummy": -4e-15, "cf": 250e-15}
        for change in ({"cf": 0.0}, {"cf": -250e-15}, {"q_xsrst_p": 1e-15}):
            with self.subTest(change=change):
                with self.assertRaises(model_bench.BenchError):
                    model_bench.srst_share(-9.6e-3, dict(charges, **change))


if __name__ == "__main__":
    unittest.main()

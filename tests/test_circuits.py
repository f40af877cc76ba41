import pathlib
import re
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

from measure import netlist_lines, spice_number  # noqa: E402

# HV MOS model range in um, from the header of the kit's sg13g2_moshv_parm.lib
LENGTH_RANGE = {"sg13_hv_nmos": (0.45, 10.0), "sg13_hv_pmos": (0.40, 10.0)}
FINGER_RANGE = (0.3, 10.0)
SLACK = 1e-9  # relative, so that a value typed exactly at a limit passes

def mos_devices(text):
    """HV MOS instances of a netlist as (line number, name, model, parameters)."""
    devices = []
    for number, line in netlist_lines(text):
        tokens = re.sub(r"\s*=\s*", "=", line.lower()).split()
        if not tokens[0].startswith("x"):
            continue
        positional = [token for token in tokens[1:] if "=" not in token]
        if not positional or positional[-1] not in LENGTH_RANGE:
            continue
        parameters = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
        devices.append((number, tokens[0], positional[-1], parameters))
    return devices


def range_problems(text, source="netlist"):
    """One message for every HV MOS instance outside the model's range or with unreadable sizes."""
    problems = []
    devices = mos_devices(text)
    for number, name, model, parameters in devices:
        where = f"{source}:{number} {name}"
        try:
            width = spice_number(parameters["w"]) * 1e6
            length = spice_number(parameters["l"]) * 1e6
            fingers = spice_number(parameters.get("ng", "1"))
        except KeyError as missing:
            problems.append(f"{where}: no {missing.args[0]}=")
            continue
        except ValueError as error:
            problems.append(f"{where}: {error}")
            continue
        if fingers < 1 or fingers != int(fingers):
            problems.append(f"{where}: ng={parameters['ng']} is not a finger count")
            continue

        low, high = LENGTH_RANGE[model]
        if not low * (1 - SLACK) <= length <= high * (1 + SLACK):
            problems.append(f"{where}: L = {length:g} um outside {low} to {high} um")
        finger = width / fingers
        low, high = FINGER_RANGE
        if not low * (1 - SLACK) <= finger <= high * (1 + SLACK):
            problems.append(f"{where}: finger width {finger:g} um outside {low} to {high} um")
    return problems


class SpiceNumberTest(unittest.TestCase):

    def test_units(self):
        for text, value in (("0.45u", 0.45e-6), ("450n", 450e-9), ("2e-6", 2e-6), ("10um", 10e-6),
                            ("1.5MEG", 1.5e6), ("3m", 3e-3), (".5u", 0.5e-6), ("4", 4.0)):
            with self.subTest(text=text):
                self.assertAlmostEqual(spice_number(text), value, delta=abs(value) * 1e-12)

    def test_garbled(self):
        for text in ("", "u", "{w_unit}", "2u*2", "abc", "1..2u"):
            with self.subTest(text=text), self.assertRaises(ValueError):
                spice_number(text)


class RangeCheckTest(unittest.TestCase):

    def check(self, line):
        return range_problems(f".subckt t a b c d\n{line}\n.ends t\n")

    def test_case_file(self):
        problems = range_problems((CASES / "device_out_of_range.spice").read_text(), "case")
        self.assertEqual(len(problems), 1, problems)
        self.assertIn("xshort", problems[0])
        self.assertIn("L = 0.4 um", problems[0])

    def test_case_file_devices_found(self):
        names = [name for _, name, _, _ in mos_devices((CASES / "device_out_of_range.spice").read_text())]
        self.assertEqual(names, ["xpair", "xmirror", "xlong", "xsplit", "xshort"])

    def test_continuation_lines(self):
        [(_, _, _, parameters)] = mos_devices("xsplit c a vdd vdd sg13_hv_pmos\n+ w=2e-6\n+ l=450n ng=1\n")
        self.assertEqual(parameters, {"w": "2e-6", "l": "450n", "ng": "1"})

    def test_fingers_bring_wide_device_in(self):
        self.assertEqual(len(self.check("xin a b c d sg13_hv_nmos w=44u l=2u")), 1)
        self.assertEqual(len(self.check("xin a b c d sg13_hv_nmos w=44u l=2u ng=4")), 1)
        self.assertEqual(self.check("xin a b c d sg13_hv_nmos w=44u l=2u ng=8"), [])

    def test_too_many_fingers(self):
        problems = self.check("xin a b c d sg13_hv_nmos w=2u l=2u ng=8")
        self.assertEqual(len(problems), 1)
        self.assertIn("finger width 0.25 um", problems[0])

    def test_length_limits(self):
        cases = {
            "xa a b c d sg13_hv_nmos w=1u l=0.45u": 0,
            "xa a b c d sg13_hv_nmos w=1u l=0.44u": 1,
            "xa a b c d sg13_hv_pmos w=1u l=0.40u": 0,
            "xa a b c d sg13_hv_pmos w=1u l=0.39u": 1,
            "xa a b c d sg13_hv_nmos w=1u l=10u": 0,
            "xa a b c d sg13_hv_nmos w=1u l=10.1u": 1,
            "xa a b c d sg13_hv_pmos w=1u l=20u": 1,
            "xa a b c d sg13_hv_nmos w=1u l=16e-6": 1,
        }
        for line, count in cases.items():
            with self.subTest(line=line):
                self.assertEqual(len(self.check(line)), count)

    def test_width_limits(self):
        cases = {
            "xa a b c d sg13_hv_nmos w=0.3u l=1u": 0,
            "xa a b c d sg13_hv_nmos w=0.29u l=1u": 1,
            "xa a b c d sg13_hv_pmos w=10u l=1u": 0,
            "xa a b c d sg13_hv_pmos w=10.1u l=1u": 1,
            "xa a b c d sg13_hv_pmos w=20u l=1u ng=2": 0,
            "xa a b c d sg13_hv_pmos w=300n l=1u": 0,
        }
        for line, count in cases.items():
            with self.subTest(line=line):
                self.assertEqual(len(self.check(line)), count)

    def test_both_limits_reported(self):
        self.assertEqual(len(self.check("xa a b c d sg13_hv_nmos w=20u l=0.3u")), 2)

    def test_spaced_parameters_and_comments(self):
        self.assertEqual(self.check("XA a b c d SG13_HV_NMOS W = 1U L = 1U  ; l=0.1u"), [])
        self.assertEqual(len(self.check("xa a b c d sg13_hv_nmos w=1u l=0.1u  ; l=1u")), 1)

    def test_missing_or_garbled_size(self):
        for line in ("xa a b c d sg13_hv_nmos l=1u", "xa a b c d sg13_hv_nmos w=1u",
                     "xa a b c d sg13_hv_nmos w={w_unit} l=1u", "xa a b c d sg13_hv_pmos w=1u l=1x2",
                     "xa a b c d sg13_hv_nmos w=1u l=1u ng=0", "xa a b c d sg13_hv_nmos w=1u l=1u ng=1.5",
                     "xa a b c d sg13_hv_nmos w=1u l="):
            with self.subTest(line=line):
                self.assertEqual(len(self.check(line)), 1)

    def test_other_devices_ignored(self):
        self.assertEqual(self.check("xr a b rppd w=0.5u l=40u"), [])
        self.assertEqual(self.check("xc a b cap_cmim w=30u l=30u"), [])
        self.assertEqual(self.check("xsub a b c d ota"), [])


class CircuitRangeTest(unittest.TestCase):

    def test_circuits_in_model_range(self):
        files = sorted((ROOT / "circuits").glob("*.spice"))
        self.assertTrue(files, "no circuits/*.spice")
        problems = []
        devices = 0
        for path in files:
            text = path.read_text()
            devices += len(mos_devices(text))
            problems += range_problems(text, path.relative_to(ROOT))
        self.assertGreater(devices, 0, "no HV MOS instance found in circuits/")
        self.assertEqual(problems, [], "\n" + "\n".join(problems))


if __name__ == "__main__":
    unittest.main()

import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import ota_variants  # noqa: E402

OTA = """.subckt ota inp inn out tdp tdn ibias vbn vbc vdda vssa
xdeg_src vgdeg vbp vdda vdda sg13_hv_pmos w=20u l=10u ng=2
xtail tail vbn vssa vssa sg13_hv_nmos w=15.6u l=2u ng=2
xout out tdn vdda vdda sg13_hv_pmos w=16u l=0.8u ng=2
.ends ota"""
DAC = """.subckt trim_units1 drain vbu vssa
xunit drain vbu vssa vssa sg13_hv_nmos w=0.4u l=10u
.ends trim_units1
.subckt trim_dac trim0 vbu tdp tdn vssa
xunits0 tdn vbu vssa trim_units1
.ends trim_dac"""


class OtaVariantsTest(unittest.TestCase):
    def test_committed_variants_match_the_ota(self):
        result = subprocess.run([sys.executable, str(ROOT / "scripts/ota_variants.py"), "--check"],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)

    def test_tail_replica_drain_is_held_and_copied_into_the_tail(self):
        text = ota_variants.generate(OTA, DAC)
        tail = text.split(".subckt ota_ideal_tail")[1].split(".ends")[0]
        self.assertIn("xtail held_drain vbn vssa vssa", tail)
        self.assertIn("fideal tail vssa vhold 1", tail)
        self.assertIn("vhold held_src held_drain dc 0", tail)
        self.assertIn("xdeg_src vgdeg vbp vdda vdda", tail)

    def test_feed_current_enters_the_diode_node(self):
        text = ota_variants.generate(OTA, DAC)
        feed = text.split(".subckt ota_ideal_feed")[1].split(".ends")[0]
        self.assertIn("xdeg_src held_drain vbp vdda vdda", feed)
        self.assertIn("fideal vdda vgdeg vhold 1", feed)
        self.assertIn("vhold held_drain held_src dc 0", feed)

    def test_matched_halves_resize_only_the_second_stage(self):
        text = ota_variants.generate(OTA, DAC)
        matched = text.split(".subckt ota_matched_halves")[1].split(".ends")[0]
        self.assertIn("xout out tdn vdda vdda sg13_hv_pmos w=15.5u l=0.8u ng=2", matched)
        self.assertIn("xtail tail vbn vssa vssa sg13_hv_nmos w=15.6u", matched)
        plain = text.split(".subckt ota_copy")[1].split(".ends")[0]
        self.assertIn("w=16u l=0.8u", plain)

    def test_dac_copy_renames_every_subcircuit_and_its_uses(self):
        text = ota_variants.generate(OTA, DAC)
        self.assertIn(".subckt trim_dac_copy trim0 vbu tdp tdn vssa", text)
        self.assertIn("xunits0 tdn vbu vssa trim_units1_copy", text)
        self.assertNotIn(".subckt trim_units1 ", text)

    def test_missing_device_fails(self):
        with self.assertRaises(ota_variants.VariantError):
            ota_variants.generate(OTA.replace("xdeg_src", "xother"), DAC)
        with self.assertRaises(ota_variants.VariantError):
            ota_variants.generate(OTA.replace("xout", "xother"), DAC)

    def test_garbled_file_fails(self):
        with self.assertRaises(ota_variants.VariantError):
            ota_variants.generate("* nothing here\n", DAC)
        with self.assertRaises(ota_variants.VariantError):
            ota_variants.generate(OTA, "* no dac\n")


if __name__ == "__main__":
    unittest.main()

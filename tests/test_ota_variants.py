import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import ota_variants  # noqa: E402

OTA = """.subckt ota inp inn out tdp tdn ibias vbn vbc vdda vssa
xdeg_src vgdeg vbp vdda vdda sg13_hv_pmos w=20u l=10u ng=2
xtail_cas tail vbc tail_x vssa sg13_hv_nmos w=15.6u l=1u ng=2
xtail tail_x vbn vssa vssa sg13_hv_nmos w=15.6u l=2u ng=2
.ends ota"""


class OtaVariantsTest(unittest.TestCase):
    def test_committed_variants_match_the_ota(self):
        result = subprocess.run([sys.executable, str(ROOT / "scripts/ota_variants.py"), "--check"],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)

    def test_tail_replica_drain_is_held_and_copied_into_the_tail(self):
        text = ota_variants.generate(OTA)
        tail = text.split(".subckt ota_ideal_tail")[1].split(".ends")[0]
        self.assertIn("xtail_cas held_drain vbc tail_x vssa", tail)
        self.assertIn("fideal tail vssa vhold 1", tail)
        self.assertIn("vhold held_src held_drain dc 0", tail)
        self.assertIn("xdeg_src vgdeg vbp vdda vdda", tail)

    def test_feed_current_enters_the_diode_node(self):
        text = ota_variants.generate(OTA)
        feed = text.split(".subckt ota_ideal_feed")[1].split(".ends")[0]
        self.assertIn("xdeg_src held_drain vbp vdda vdda", feed)
        self.assertIn("fideal vdda vgdeg vhold 1", feed)
        self.assertIn("vhold held_drain held_src dc 0", feed)

    def test_missing_device_fails(self):
        with self.assertRaises(ota_variants.VariantError):
            ota_variants.generate(OTA.replace("xdeg_src", "xother"))

    def test_garbled_file_fails(self):
        with self.assertRaises(ota_variants.VariantError):
            ota_variants.generate("* nothing here\n")


if __name__ == "__main__":
    unittest.main()

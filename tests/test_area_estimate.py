"""Footprints of the area estimate for the cells not drawn yet."""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

from area_estimate import cell_area_um2, device_area_um2  # noqa: E402


class FootprintTest(unittest.TestCase):
    def test_one_finger(self):
        # (2 + 0.6) x (1 + 2 x 0.8)
        line = "xcas d1 vcas c1 vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"
        self.assertAlmostEqual(device_area_um2(line), 2.6 * 2.6, places=9)

    def test_fingers_share_diffusions(self):
        # Four fingers of 4 um: (4 + 0.6) x (4 x 4 + 5 x 0.8)
        line = "xtrim tref itrim vss vss sg13_hv_nmos w=16u l=4u ng=4"
        self.assertAlmostEqual(device_area_um2(line), 4.6 * 20.0, places=9)

    def test_resistor_and_capacitor(self):
        self.assertAlmostEqual(device_area_um2("xr a b vss rhigh w=0.5u l=338.2u b=0"), 1.5 * 339.2, places=9)
        self.assertAlmostEqual(device_area_um2("xc a vss cap_cmim w=5u l=5u"), 36.0, places=9)

    def test_npn_cell(self):
        self.assertAlmostEqual(device_area_um2("xq3_0 c3 tap e3 vss npn13G2 Nx=1 selft=0"), 6.7 * 7.1, places=9)

    def test_other_lines_count_nothing(self):
        self.assertEqual(cell_area_um2("* comment w=5u l=5u\ncmid mid vss 4f\n.subckt a b\n"), 0.0)

    def test_missing_length_fails(self):
        with self.assertRaises(ValueError):
            device_area_um2("xm d g s b sg13_hv_pmos w=2u ng=1")


if __name__ == "__main__":
    unittest.main()

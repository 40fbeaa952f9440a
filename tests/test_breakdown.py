import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import breakdown  # noqa: E402


def write_values(folder, text):
    path = os.path.join(folder, "values.csv")
    with open(path, "w") as handle:
        handle.write(text)
    return path


class Patch(unittest.TestCase):
    NETLIST = "\n".join([
        ".subckt pienar_isrc VDD VSS",
        "XM1 g1 g1 VSR VSS sg13_lv_nmos w=1u l=8u   $ comment",
        "XMR1 x VB r1 VSS sg13_lv_nmos w=0.15u l=10u",
        "XUB0_0 u0 VBPIG VDD VDD sg13_lv_pmos w=1u l=5u",
        "CWCAL IOUT_CAL VSS 20f",
        ".ends",
    ])

    def test_only_the_kept_group_keeps_mismatch(self):
        lines = breakdown.patch(self.NETLIST, "pienar_isrc", {"mr"}).splitlines()
        self.assertTrue(lines[1].endswith("mm_ok=0"))
        self.assertNotIn("mm_ok", lines[2])
        self.assertTrue(lines[3].endswith("mm_ok=0"))
        self.assertEqual(lines[4], "CWCAL IOUT_CAL VSS 20f")

    def test_every_device_of_the_repository_has_a_group(self):
        for cell in breakdown.CELLS:
            with open(os.path.join(ROOT, "spice", f"{cell}.spice")) as handle:
                breakdown.patch(handle.read(), cell, set())

    def test_unknown_cell_fails(self):
        with self.assertRaises(breakdown.BreakdownError):
            breakdown.patch(self.NETLIST, "pienar_calfe", {"mr"})

    def test_existing_mm_ok_fails(self):
        with self.assertRaises(breakdown.BreakdownError):
            breakdown.patch("XMR1 x VB r1 VSS sg13_lv_nmos w=1u l=1u mm_ok=1", "pienar_isrc", {"m1_m2"})


class Results(unittest.TestCase):
    def test_reads_value_and_count(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_values(folder, 'row,where,value,unit,netlist\n'
                                'group_sigma,"slow, sigma/mean of 30 samples",0.0123,,schematic\n')
            self.assertEqual(breakdown.read_sigma(path), (0.0123, 30))

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(breakdown.BreakdownError):
                breakdown.read_sigma(os.path.join(folder, "values.csv"))

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_values(folder, 'row,where,value,unit,netlist\n'
                                'group_sigma,"slow, sigma/mean of 30 samples",nan,,schematic\n')
            with self.assertRaises(breakdown.BreakdownError):
                breakdown.read_sigma(path)

    def test_missing_row_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_values(folder, 'row,where,value,unit,netlist\n')
            with self.assertRaises(breakdown.BreakdownError):
                breakdown.read_sigma(path)

    def test_table_orders_and_shares_in_both_orders(self):
        for results in ({"a": 0.03, "b": 0.04, "all": 0.05}, {"b": 0.04, "a": 0.03, "all": 0.05}):
            rows, root_sum = breakdown.table(results)
            self.assertEqual([row[0] for row in rows], ["b", "a"])
            self.assertAlmostEqual(root_sum, 0.05)
            self.assertAlmostEqual(rows[0][2], 0.64)
            self.assertAlmostEqual(rows[1][2], 0.36)

    def test_printed_table_says_the_groups_are_not_paired(self):
        rows, root_sum = breakdown.table({"ladder": 0.03, "mr": 0.01})
        text = breakdown.format_table(rows, root_sum, 0.05, 30)
        self.assertLess(text.index("ladder"), text.index("mr"))
        self.assertIn("not paired", text)

    def test_unknown_group_fails_before_any_run(self):
        self.assertEqual(breakdown.main(["--report", "no_such_group"]), 1)

    def test_all_zero_fails(self):
        with self.assertRaises(breakdown.BreakdownError):
            breakdown.table({"a": 0.0, "all": 0.05})


if __name__ == "__main__":
    unittest.main()

import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "check_rules.py")
CASES = os.path.join(ROOT, "tests", "cases", "rules")
FIGURES = ["lu_b", "m1_e", "m1_f", "m2_e", "m2_f", "m3_e", "m3_f", "m4_e", "m4_f", "m5_e", "m5_f", "tm2_br"]


# HELPERS

def write_gds(case, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    with open(os.path.join(CASES, case)) as handle:
        for line in handle:
            fields = line.split("#")[0].split()
            if not fields:
                continue
            layer, datatype = int(fields[0]), int(fields[1])
            x1, y1, x2, y2 = (float(value) for value in fields[2:6])
            top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(path)


def run(path, *extra):
    result = subprocess.run([sys.executable, SCRIPT, path, *extra], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith("#"):
            continue
        name, value = line.split(" = ")
        figures[name[:-len("_violations")]] = int(value)
    return result.returncode, figures, result.stderr


class Rules(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.scratch.name, "case.gds")

    def tearDown(self):
        self.scratch.cleanup()

    def check(self, case):
        write_gds(case, self.path)
        code, figures, err = run(self.path)
        self.assertEqual(sorted(figures), sorted(FIGURES), err)
        return code, figures

    def only(self, case, rule, count=1):
        code, figures = self.check(case)
        self.assertEqual(code, 1)
        expected = {name: 0 for name in FIGURES}
        expected[rule] = count
        self.assertEqual(figures, expected)

    # CLEAN

    def test_clean_layout_gives_zero(self):
        code, figures = self.check("clean.txt")
        self.assertEqual(code, 0)
        self.assertEqual(set(figures.values()), {0})

    def test_well_needs_no_tie(self):
        code, figures = self.check("lu_b_well.txt")
        self.assertEqual((code, figures["lu_b"]), (0, 0))

    def test_short_run_and_narrow_lines_pass(self):
        for case in ("m1_e_short_run.txt", "m1_e_narrow.txt"):
            code, figures = self.check(case)
            self.assertEqual(code, 0, case)

    # ONE KNOWN VIOLATION EACH

    def test_tie_too_far(self):
        self.only("lu_b_far.txt", "lu_b")

    def test_far_part_of_long_area(self):
        self.only("lu_b_long.txt", "lu_b")

    def test_metal1_wide_space(self):
        self.only("m1_e.txt", "m1_e")

    def test_metal3_wide_space(self):
        self.only("m3_e.txt", "m3_e")

    def test_metal2_very_wide_space(self):
        self.only("m2_f.txt", "m2_f")

    def test_topmetal2_wide_space(self):
        self.only("tm2_br.txt", "tm2_br")

    # BAD INPUT

    def test_missing_file_fails(self):
        code, figures, err = run(os.path.join(self.scratch.name, "none.gds"))
        self.assertEqual((code, figures), (2, {}))
        self.assertIn("missing", err)

    def test_garbled_file_fails(self):
        with open(self.path, "wb") as handle:
            handle.write(b"not a layout\x00\x01")
        code, figures, err = run(self.path)
        self.assertEqual((code, figures), (2, {}))

    def test_unknown_cell_fails(self):
        write_gds("clean.txt", self.path)
        code, figures, err = run(self.path, "--cell", "nocell")
        self.assertEqual((code, figures), (2, {}))


if __name__ == "__main__":
    unittest.main()

import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import model_sweeps  # noqa: E402
from measure import MeasureError  # noqa: E402

PARAMETERS = {
    "i_base": 75e-9, "i_unit": 2e-9, "i_half": 1e-9, "tc1": -600e-6, "tc2": 0.0, "line": 0.0,
    "t_ref": 27.0, "v_ref_supply": 1.2, "c_int": 6.1e-12, "v_offset": 0.0, "t_ready": 20e-6, "t_wake": 45e-6,
}


def write_folder(folder, target=100e-9):
    with open(os.path.join(folder, "parameters.txt"), "w") as handle:
        handle.writelines(f"{name} {value}\n" for name, value in PARAMETERS.items())
    with open(os.path.join(folder, "target.txt"), "w") as handle:
        handle.write(f"target\n{target}\n")


def flat_run(parameters, temp, vdd):
    # a stand-in that lands 1% high at 70 C and holds 2% low at the box corner
    hold = np.array([[0.0, 1.08, 98.0], [70.0, 1.32, 101.0]])
    return {"code": 12, "i_out_na": 101.0 if temp == 70 else 100.0, "target_na": 100.0, "hold": hold}


class Summary(unittest.TestCase):
    def test_known_figures(self):
        figures = model_sweeps.summary([1.0, -6.0, 2.0, 5.5])
        self.assertAlmostEqual(figures["mean_pct"], 0.625)
        self.assertEqual(figures["worst_pct"], -6.0)
        self.assertEqual(figures["beyond"], 2)

    def test_worst_both_orders(self):
        self.assertEqual(model_sweeps.summary([4.0, -3.0])["worst_pct"], 4.0)
        self.assertEqual(model_sweeps.summary([-3.0, 4.0])["worst_pct"], 4.0)
        self.assertEqual(model_sweeps.summary([-4.0, 3.0])["worst_pct"], -4.0)

    def test_garbled_fails(self):
        with self.assertRaises(MeasureError):
            model_sweeps.summary([1.0, float("nan")])
        with self.assertRaises(MeasureError):
            model_sweeps.summary([1.0])


class Draws(unittest.TestCase):
    def test_spread(self):
        draws = model_sweeps.draw_parameters(PARAMETERS, 20000, seed=3)
        untrimmed = np.array([model_sweeps.untrimmed(draw) for draw in draws])
        offsets = np.array([draw["v_offset"] for draw in draws])
        self.assertAlmostEqual(np.mean(untrimmed) / 108e-9, 1, delta=0.002)
        self.assertAlmostEqual(np.std(untrimmed) / np.mean(untrimmed), 0.0497, delta=0.0015)
        self.assertAlmostEqual(np.std(offsets), 1.53e-3, delta=0.05e-3)

    def test_legs_scale_together(self):
        draw = model_sweeps.draw_parameters(PARAMETERS, 1, seed=5)[0]
        self.assertAlmostEqual(draw["i_unit"] / draw["i_base"], 2 / 75)
        self.assertAlmostEqual(draw["i_half"] / draw["i_unit"], 0.5)
        self.assertEqual(draw["c_int"], PARAMETERS["c_int"])

    def test_fixed_seed(self):
        first = model_sweeps.draw_parameters(PARAMETERS, 5, seed=1)
        second = model_sweeps.draw_parameters(PARAMETERS, 5, seed=1)
        self.assertEqual(first, second)


class Box(unittest.TestCase):
    def test_known_box(self):
        with tempfile.TemporaryDirectory() as folder:
            write_folder(folder)
            rows = model_sweeps.box(folder, run=flat_run)
            self.assertEqual(len(rows), 8 * 7)
            figures = model_sweeps.box_summary(rows)
            self.assertAlmostEqual(figures["calibrated_worst_pct"], 1.0)
            self.assertAlmostEqual(figures["held_worst_pct"], -2.0)

    def test_missing_target_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_folder(folder)
            os.remove(os.path.join(folder, "target.txt"))
            with self.assertRaises(MeasureError):
                model_sweeps.box(folder, run=flat_run)

    def test_missing_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                model_sweeps.corner_folder(folder, "slow")


if __name__ == "__main__":
    unittest.main()

import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import model  # noqa: E402
from measure import MeasureError  # noqa: E402

CODES = np.arange(32)
PARAMETERS = {
    "i_base": 75e-9, "i_unit": 2e-9, "i_half": 1e-9, "tc1": -600e-6, "tc2": -4e-6, "line": 0.0056,
    "t_ref": 27.0, "v_ref_supply": 1.2, "c_int": 6.1e-12, "v_offset": 0.0, "t_ready": 20e-6, "t_wake": 45e-6,
}
PERIOD = 1 / 32768


# FITS

class CodeFit(unittest.TestCase):
    def test_known_line(self):
        fit = model.fit_codes(CODES, -(77e-9 + 2.03e-9 * CODES))
        self.assertAlmostEqual(fit["i_base"] / 77e-9, 1, places=9)
        self.assertAlmostEqual(fit["i_unit"] / 2.03e-9, 1, places=9)
        self.assertLess(fit["worst"], 1e-9)

    def test_order_does_not_matter(self):
        order = CODES[::-1]
        fit = model.fit_codes(order, 77e-9 + 2e-9 * order)
        self.assertAlmostEqual(fit["i_unit"] / 2e-9, 1, places=9)

    def test_worst_residual(self):
        current = 80e-9 + 2e-9 * CODES
        current[5] += 0.5e-9
        fit = model.fit_codes(CODES, current)
        self.assertGreater(fit["worst"], 0.003)
        self.assertLess(fit["worst"], 0.006)

    def test_missing_code_fails(self):
        with self.assertRaises(MeasureError):
            model.fit_codes(CODES[:-1], 77e-9 + 2e-9 * CODES[:-1])

    def test_repeated_code_fails(self):
        code = CODES.copy()
        code[3] = 2
        with self.assertRaises(MeasureError):
            model.fit_codes(code, 77e-9 + 2e-9 * CODES)

    def test_falling_current_fails(self):
        with self.assertRaises(MeasureError):
            model.fit_codes(CODES, 140e-9 - 2e-9 * CODES)

    def test_sign_change_fails(self):
        current = 77e-9 + 2e-9 * CODES
        current[7] = -current[7]
        with self.assertRaises(MeasureError):
            model.fit_codes(CODES, current)


class HalfFit(unittest.TestCase):
    def test_known_half(self):
        low = 77e-9 + 2e-9 * CODES
        fit = model.fit_half(CODES, low, CODES[::-1], (low + 1e-9)[::-1])
        self.assertAlmostEqual(fit["i_half"] / 1e-9, 1, places=9)

    def test_negative_half_fails(self):
        low = 77e-9 + 2e-9 * CODES
        with self.assertRaises(MeasureError):
            model.fit_half(CODES, low, CODES, low - 1e-9)

    def test_short_run_fails(self):
        low = 77e-9 + 2e-9 * CODES
        with self.assertRaises(MeasureError):
            model.fit_half(CODES, low, CODES[:20], low[:20] + 1e-9)


class TemperatureFit(unittest.TestCase):
    def test_known_curve(self):
        temp = np.array([0, 10, 20, 27, 30, 40, 50, 60, 70], dtype=float)
        delta = temp - 27
        fit = model.fit_temperature(temp, -100e-9 * (1 - 600e-6 * delta - 4e-6 * delta ** 2), 27)
        self.assertAlmostEqual(fit["tc1"] / -600e-6, 1, places=6)
        self.assertAlmostEqual(fit["tc2"] / -4e-6, 1, places=6)

    def test_reference_point(self):
        temp = np.array([0, 10, 20, 30, 40, 50, 60, 70], dtype=float)
        fit = model.fit_temperature(temp, 100e-9 * (1 + 500e-6 * temp), 0)
        self.assertAlmostEqual(fit["tc1"] / 500e-6, 1, places=6)
        self.assertAlmostEqual(fit["i_ref"] / 100e-9, 1, places=9)

    def test_narrow_span_fails(self):
        with self.assertRaises(MeasureError):
            model.fit_temperature([0, 10, 20, 30], [1e-7] * 4, 27)


class LineFit(unittest.TestCase):
    def test_known_line(self):
        vdd = np.linspace(1.08, 1.32, 7)
        fit = model.fit_line(vdd, 100e-9 * (1 + 0.0056 * (vdd - 1.2)), 1.2)
        self.assertAlmostEqual(fit["line"] / 0.0056, 1, places=6)

    def test_falling_line(self):
        vdd = np.linspace(1.08, 1.32, 7)
        fit = model.fit_line(vdd, 100e-9 * (1 - 0.02 * (vdd - 1.08)), 1.08)
        self.assertAlmostEqual(fit["line"] / -0.02, 1, places=6)

    def test_one_supply_fails(self):
        with self.assertRaises(MeasureError):
            model.fit_line([1.2, 1.2], [1e-7, 1e-7], 1.2)


class Trip(unittest.TestCase):
    LEVELS = 0.5 - 10e-3 + 0.5e-3 * np.arange(41)

    def test_known_trip(self):
        decision = (self.LEVELS > 0.5012).astype(float)
        self.assertAlmostEqual(model.trip_point(self.LEVELS, decision) * 1e3, 1.25, places=6)

    def test_negative_trip(self):
        decision = (self.LEVELS > 0.4978).astype(float)
        self.assertAlmostEqual(model.trip_point(self.LEVELS, decision) * 1e3, -2.25, places=6)

    def test_inverted_comparator_fails(self):
        decision = (self.LEVELS < 0.5).astype(float)
        with self.assertRaises(MeasureError):
            model.trip_point(self.LEVELS, decision)

    def test_two_flips_fail(self):
        decision = (self.LEVELS > 0.5).astype(float)
        decision[30] = 0
        with self.assertRaises(MeasureError):
            model.trip_point(self.LEVELS, decision)

    def test_no_flip_fails(self):
        with self.assertRaises(MeasureError):
            model.trip_point(self.LEVELS, np.zeros(41))

    def test_garbled_decision_fails(self):
        decision = (self.LEVELS > 0.5).astype(float)
        decision[3] = 0.5
        with self.assertRaises(MeasureError):
            model.trip_point(self.LEVELS, decision)


class Figures(unittest.TestCase):
    def test_search_code(self):
        self.assertEqual(model.search_code(77e-9, 2e-9, 100e-9), 11)
        self.assertEqual(model.search_code(77e-9, 2e-9, 101.5e-9), 12)
        self.assertEqual(model.search_code(77e-9, 2e-9, 60e-9), 0)
        self.assertEqual(model.search_code(77e-9, 2e-9, 200e-9), 31)

    def test_error_sign(self):
        self.assertAlmostEqual(model.error_pct(102e-9, 100e-9), 2.0)
        self.assertAlmostEqual(model.error_pct(100e-9, 102e-9), -1.9607843137)

    def test_error_needs_positive_currents(self):
        with self.assertRaises(MeasureError):
            model.error_pct(100e-9, 0.0)
        with self.assertRaises(MeasureError):
            model.error_pct(float("nan"), 100e-9)

    def test_worst_of_both_orders(self):
        self.assertEqual(model.worst_of([3.0, -2.0]), 3.0)
        self.assertEqual(model.worst_of([-2.0, 3.0]), 3.0)
        self.assertEqual(model.worst_of([-3.0, 2.0]), -3.0)
        self.assertEqual(model.worst_of([2.0, -3.0]), -3.0)

    def test_worst_of_nothing_fails(self):
        with self.assertRaises(MeasureError):
            model.worst_of([])

    def test_capacitance(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "cap.txt")
            with open(path, "w") as handle:
                handle.write("capacitance\n6.1e-12\n")
            self.assertAlmostEqual(model.capacitance(model.read_table(path)), 6.1e-12)
            with open(path, "w") as handle:
                handle.write("capacitance\n6.1e-9\n")
            with self.assertRaises(MeasureError):
                model.capacitance(model.read_table(path))
            with open(path, "w") as handle:
                handle.write("capacitance\n6.1p\n")
            with self.assertRaises(MeasureError):
                model.capacitance(model.read_table(path))


class ReadyDelays(unittest.TestCase):
    # 10 us ramp, ready at 40 us, PD from 150 to 250 us, ready again at 290 us
    TIME = np.arange(0, 400.01e-6, 0.5e-6)

    def trace(self, ready_rise=40e-6, ready_fall=150.2e-6, wake=290e-6, pd_rise=150e-6, pd_fall=250e-6):
        time = self.TIME
        vdd = np.minimum(time / 10e-6, 1) * 1.2
        ready = np.where(((time >= ready_rise) & (time < ready_fall)) | (time >= wake), vdd, 0.0)
        pd = np.where((time >= pd_rise) & (time < pd_fall), 1.2, 0.0)
        return time, vdd, ready, pd

    def test_known_delays(self):
        delays = model.ready_delays(*self.trace())
        self.assertAlmostEqual(delays["t_ready"] / 30e-6, 1, delta=0.02)
        self.assertAlmostEqual(delays["t_wake"] / 40e-6, 1, delta=0.02)

    def test_unequal_delays_keep_their_order(self):
        delays = model.ready_delays(*self.trace(ready_rise=70e-6, wake=265e-6))
        self.assertAlmostEqual(delays["t_ready"] / 60e-6, 1, delta=0.02)
        self.assertAlmostEqual(delays["t_wake"] / 15e-6, 1, delta=0.05)

    def test_ready_kept_through_pd_fails(self):
        with self.assertRaises(MeasureError):
            model.ready_delays(*self.trace(ready_fall=260e-6))

    def test_late_fall_fails(self):
        with self.assertRaises(MeasureError):
            model.ready_delays(*self.trace(ready_fall=190e-6))

    def test_no_wake_fails(self):
        with self.assertRaises(MeasureError):
            model.ready_delays(*self.trace(wake=1.0))

    def test_no_pd_pulse_fails(self):
        with self.assertRaises(MeasureError):
            model.ready_delays(*self.trace(pd_rise=1.0, pd_fall=2.0))

    def test_ready_before_the_supply_is_final_fails(self):
        with self.assertRaises(MeasureError):
            model.ready_delays(*self.trace(ready_rise=8e-6))

    def test_short_column_fails(self):
        time, vdd, ready, pd = self.trace()
        with self.assertRaises(MeasureError):
            model.ready_delays(time, vdd, ready[:-1], pd)


# MODEL RUNS

class ModelOutput(unittest.TestCase):
    TEXT = ("code = 12\ni_out_na = 100.0\ntarget_na = 99.94\nhold 0.0 1.080 99.6\nhold 0.0 1.120 99.7\n"
            "wake_done_us = 87.1\nwake_code = 12\nrecal_done_us = 387.3\nrecal_code = 12\n")

    def test_parse(self):
        figures = model.parse_model(self.TEXT)
        self.assertEqual(figures["code"], 12)
        self.assertEqual(figures["hold"].shape, (2, 3))

    def test_missing_current_fails(self):
        with self.assertRaises(MeasureError):
            model.parse_model(self.TEXT.replace("i_out_na", "i_out"))

    def test_missing_hold_fails(self):
        with self.assertRaises(MeasureError):
            model.parse_model(self.TEXT.replace("hold", "held"))

    def test_missing_wake_fails(self):
        with self.assertRaises(MeasureError):
            model.parse_model(self.TEXT.replace("wake_done_us", "wake_us"))

    def test_missing_parameter_fails(self):
        parameters = dict(PARAMETERS)
        del parameters["c_int"]
        with self.assertRaises(MeasureError):
            model.model_arguments(parameters, 27, 1.2)

    def test_parameter_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "parameters.txt")
            with open(path, "w") as handle:
                handle.writelines(f"{name} {value}\n" for name, value in PARAMETERS.items() if name != "line")
            with self.assertRaises(MeasureError):
                model.read_parameters(path)


class ModelRun(unittest.TestCase):
    # make model builds the binary; without it these fail
    def test_calibration(self):
        figures = model.run_model(PARAMETERS, 27, 1.2)
        self.assertEqual(figures["code"], 12)
        self.assertAlmostEqual(figures["i_out_na"], 100.0, places=3)
        self.assertAlmostEqual(figures["target_na"], 6.1e-12 * 0.5 * 32768 * 1e9, places=3)

    def test_offset_moves_the_code_up(self):
        parameters = dict(PARAMETERS, v_offset=0.01)
        self.assertEqual(model.run_model(parameters, 27, 1.2)["code"], 13)

    def test_wakes(self):
        figures = model.run_model(PARAMETERS, 27, 1.2)
        self.assertEqual(figures["wake_code"], 12)
        self.assertEqual(figures["recal_code"], 12)
        # done at the second falling edge after ready, and a search of
        # (8 + D)T at most: five windows and four gaps take 7T
        wake = figures["wake_done_us"] * 1e-6 - 45e-6
        self.assertGreaterEqual(wake, PERIOD)
        self.assertLessEqual(wake, 2 * PERIOD)
        recal = figures["recal_done_us"] * 1e-6 - 45e-6
        self.assertGreater(recal, 7 * PERIOD)
        self.assertLessEqual(recal, 8.6 * PERIOD)

    def test_wake_follows_t_wake(self):
        early = model.run_model(PARAMETERS, 27, 1.2)["wake_done_us"]
        late = model.run_model(dict(PARAMETERS, t_wake=45e-6 + 2 * PERIOD), 27, 1.2)["wake_done_us"]
        self.assertAlmostEqual(late - early, 2 * PERIOD * 1e6, places=3)

    def test_held_code_follows_temperature(self):
        hold = model.run_model(PARAMETERS, 27, 1.2)["hold"]
        at_70 = hold[(hold[:, 0] == 70) & (np.abs(hold[:, 1] - 1.2) < 1e-6), 2][0]
        self.assertAlmostEqual(at_70, 100.0 * (1 - 600e-6 * 43 - 4e-6 * 43 ** 2), places=3)

    def test_missing_binary_fails(self):
        parameters = dict(PARAMETERS)
        with self.assertRaises(MeasureError):
            model.run_model(parameters, 27, 1.2, binary=os.path.join(ROOT, "build", "model", "absent"))


class Command(unittest.TestCase):
    def test_no_folder_fails(self):
        self.assertEqual(model.main(["--dir", os.path.join(ROOT, "build", "no_such_folder")]), 1)

    def test_no_header_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = {key: os.environ.pop(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")
                           if key in os.environ}
            try:
                self.assertEqual(model.main(["--dir", folder]), 1)
            finally:
                os.environ.update(environment)


if __name__ == "__main__":
    unittest.main()

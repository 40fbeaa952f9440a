import contextlib
import io
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import wake  # noqa: E402

US = 1e-6
PERIOD = 1 / 32768.0


# SYNTHETIC SEQUENCE
# Power-up done at 350 us, PD from 460 to 570 us and from 740 to 790 us,
# the held-code wake done at 650 us, the RECAL wake done at 1190 us.

def trace(at_done=0.3, one_period_later=-0.4, pd_supply=2e-9, recal_done=1190 * US, target=100e-9):
    time = np.arange(0, 1300 * US, 0.1 * US)
    vdd = np.minimum(time / (10 * US), 1.0) * 1.2
    pd = np.where(((time >= 460 * US) & (time < 570 * US)) | ((time >= 740 * US) & (time < 790 * US)), 1.2, 0.0)
    done_high = ((time >= 350 * US) & (time < 460.2 * US)) | ((time >= 650 * US) & (time < 740.2 * US)) \
        | (time >= recal_done)
    done = np.where(done_high, 1.2, 0.0)

    iout = np.where(done_high, 100e-9, 0.0)
    first = (time >= 650 * US) & (time < 650 * US + 10 * US)
    iout[first] = 100e-9 * (1 + at_done / 100)
    second = (time >= 650 * US + PERIOD) & (time < 650 * US + PERIOD + 10 * US)
    iout[second] = 100e-9 * (1 + one_period_later / 100)
    iout[time >= recal_done] = 103e-9

    ianalog = np.where(pd > 0.6, pd_supply, 480e-9)
    isupply = ianalog + 30e-9
    code = np.where(time < 350 * US, 16, 11)
    return time, vdd, pd, done, -iout, -isupply, -ianalog, code, target


def write_run(folder, columns, names=None):
    time, vdd, pd, done, iout, isupply, ianalog, code, target = columns
    names = names or ["time", "v(vdd)", "v(pd)", "v(recal)", "v(done)", "i(vout)", "i(vdd)", "i(vdda)",
                      "v(xdut.ready_a)", "code"]
    rows = np.column_stack([time, vdd, pd, np.zeros_like(time), done, iout, isupply, ianalog,
                            np.zeros_like(time), code])
    np.savetxt(os.path.join(folder, "wake.txt"), rows, fmt="% .8e", header=" ".join(names), comments="")
    with open(os.path.join(folder, "target.txt"), "w") as handle:
        handle.write(f"target\n{target:.8e}\n")


def run(folder):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = wake.main(["--dir", folder])
    figures = dict(line.split(" = ") for line in out.getvalue().splitlines())
    return code, {name: float(value) for name, value in figures.items()}, err.getvalue()


class WakeFigures(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = self.scratch.name

    def tearDown(self):
        self.scratch.cleanup()

    def test_known_sequence(self):
        write_run(self.folder, trace())
        code, figures, err = run(self.folder)
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(figures["pd_current_na"], 2.0, places=3)
        self.assertAlmostEqual(figures["pd_total_na"], 32.0, places=3)
        self.assertAlmostEqual(figures["wake_us"], 80.0, delta=0.2)
        self.assertAlmostEqual(figures["wake_error_pct"], -0.4, places=3)
        self.assertAlmostEqual(figures["recal_us"], 400.0, delta=0.2)
        self.assertAlmostEqual(figures["recal_error_pct"], 3.0, places=3)
        self.assertEqual(figures["code_before"], 11)
        self.assertEqual(figures["code_end"], 11)

    def test_worst_wake_error_either_order(self):
        write_run(self.folder, trace(at_done=-0.2, one_period_later=0.45))
        self.assertAlmostEqual(run(self.folder)[1]["wake_error_pct"], 0.45, places=3)
        write_run(self.folder, trace(at_done=0.45, one_period_later=-0.2))
        self.assertAlmostEqual(run(self.folder)[1]["wake_error_pct"], 0.45, places=3)
        write_run(self.folder, trace(at_done=-0.6, one_period_later=0.1))
        self.assertAlmostEqual(run(self.folder)[1]["wake_error_pct"], -0.6, places=3)

    def test_power_down_current_scales(self):
        write_run(self.folder, trace(pd_supply=4e-9))
        self.assertAlmostEqual(run(self.folder)[1]["pd_current_na"], 4.0, places=3)

    def test_recal_without_done_fails(self):
        write_run(self.folder, trace(recal_done=2000 * US))
        code, figures, err = run(self.folder)
        self.assertEqual(code, 1)
        self.assertIn("RECAL wake", err)

    def test_one_power_down_fails(self):
        columns = list(trace())
        columns[2] = np.where((columns[0] >= 460 * US) & (columns[0] < 570 * US), 1.2, 0.0)
        write_run(self.folder, columns)
        code, figures, err = run(self.folder)
        self.assertEqual(code, 1)
        self.assertIn("PD", err)

    def test_done_left_high_in_power_down_fails(self):
        columns = list(trace())
        time = columns[0]
        columns[3] = np.where(time >= 350 * US, 1.2, 0.0)
        write_run(self.folder, columns)
        self.assertEqual(run(self.folder)[0], 1)

    def test_missing_file_fails(self):
        code, figures, err = run(self.folder)
        self.assertEqual(code, 1)
        self.assertIn("missing", err)

    def test_garbled_file_fails(self):
        write_run(self.folder, trace())
        with open(os.path.join(self.folder, "wake.txt"), "a") as handle:
            handle.write("1.0 2.0 nan x\n")
        self.assertEqual(run(self.folder)[0], 1)

    def test_missing_column_fails(self):
        names = ["time", "v(vdd)", "v(pd)", "v(recal)", "v(done)", "i(vout)", "i(vdd)", "i(vdda)", "v(ready)",
                 "codes"]
        write_run(self.folder, trace(), names)
        code, figures, err = run(self.folder)
        self.assertEqual(code, 1)
        self.assertIn("code", err)


if __name__ == "__main__":
    unittest.main()

import contextlib
import io
import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "bench", "measure.py")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "bench"))

import measure  # noqa: E402


# HELPERS

def write_table(folder, name, names, columns):
    if not names:
        open(os.path.join(folder, name), "w").close()
        return
    rows = np.column_stack([np.atleast_1d(np.asarray(c, dtype=float)) for c in columns])
    header = " " + "".join(f"{n:<16}" for n in names)
    np.savetxt(os.path.join(folder, name), rows, fmt="% .8e", delimiter=" ", header=header, comments="")


def write_case(folder, files):
    for name, (names, columns) in files.items():
        write_table(folder, name, names, columns)


def run(folder, command, *extra):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = measure.main([command, "--dir", folder, *extra])
    figures = {}
    for line in out.getvalue().splitlines():
        if line.startswith("#"):
            continue
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return code, figures, err.getvalue()


class Folder(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = self.scratch.name

    def tearDown(self):
        self.scratch.cleanup()

    def clean(self):
        for name in os.listdir(self.folder):
            os.remove(os.path.join(self.folder, name))

    def passes(self, command, files, *extra):
        write_case(self.folder, files)
        code, figures, err = run(self.folder, command, *extra)
        self.assertEqual(code, 0, err)
        return figures

    def fails(self, command, files, *extra):
        write_case(self.folder, files)
        code, figures, err = run(self.folder, command, *extra)
        self.assertEqual(code, 1, figures)
        self.assertTrue(err.strip())


# SYNTHETIC RUNS

def ramp_supply(time, rise, vdd=1.2):
    return vdd * np.minimum(time / rise, 1.0)


def settling(time, level, tau, start=2.0):
    return level * (1 + (start - 1) * np.exp(-time / tau))


def exit_time(tau, start=2.0):
    return tau * math.log(abs(start - 1) / 0.01)


def startup_case(order=(0, 1)):
    time = np.linspace(0, 200e-6, 4001)
    currents = [("i(vloop)", -100e-9, 10e-6), ("i(vbranch)", -50e-9, 5e-6)]
    currents = [currents[k] for k in order]
    names = [name for name, _, _ in currents]
    traces = [settling(time, level, tau) for _, level, tau in currents]
    files = {
        "startup.txt": (["time", "v(vdd)"] + names, [time, ramp_supply(time, 10e-6)] + traces),
        "running.txt": (names, [[level] for _, level, _ in currents]),
        "mismatch.txt": (["sample"], [[0]]),
    }
    nominal = ",".join(f"{abs(level):g}" for _, level, _ in currents)
    return files, ["--nominal", nominal]


def single_pole(frequency, gain=1000.0, pole=10.0):
    return gain / (1 + 1j * frequency / pole)


def two_pole(frequency, gain=1000.0, first=10.0, second=1e4):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


FREQUENCY = np.logspace(-2, 9, 551)


def loop_file(rr):
    return (["frequency", "re", "im"], [FREQUENCY, rr.real, rr.imag])


OPERATING_NAMES = ["v(vb)", "v(vbn)", "v(vbp)", "v(vbc)", "v(vbpi)", "isupply"]
OPERATING_FINAL = [0.534, 0.177, 0.671, 0.513, 0.745, 358e-9]


def operating_files(point=OPERATING_FINAL, early=OPERATING_FINAL):
    return {
        "settled.txt": (OPERATING_NAMES, [[a, b] for a, b in zip(early, OPERATING_FINAL)]),
        "operating.txt": (OPERATING_NAMES, [[value] for value in point]),
    }


def stability_case():
    files = {"loop_ref.txt": loop_file(single_pole(FREQUENCY))}
    files.update(operating_files())
    return files, []


def ladder_file():
    temp = np.array([0.0, 35.0, 70.0])
    vsr = 50e-6 * (temp + 273.15) + 7.2e-3 + 1e-6 * np.array([1.0, -2.0, 1.0])
    return ["temp", "v(vsr)"], [temp, vsr]


def drift_case():
    temp = np.arange(0.0, 71.0, 10.0)
    return {
        "drift.txt": (["temp", "i(vout)"], [temp, -100e-9 * (1 + 500e-6 * (temp - 27))]),
        "ladder.txt": ladder_file(),
    }, []


def line_case():
    vdd = np.array([1.08, 1.14, 1.2, 1.26, 1.32])
    return {"line.txt": (["vdd", "i(vout)"], [vdd, -100e-9 * (1 + 0.01 * (vdd - 1.2))])}, []


def trim_currents(jump_at=20):
    code = np.arange(32)
    return 72e-9 + 2.25e-9 * code + 0.75e-9 * (code > jump_at)


def trim_case(jump_at=20):
    code = np.random.default_rng(1).permutation(32)
    current = trim_currents(jump_at)[code]
    return {
        "trim.txt": (["code", "i(vout)"], [code, -current]),
        "target.txt": (["target"], [[99.94e-9]]),
        "mismatch.txt": (["sample"], [[0]]),
    }, []


def trim_sample_case():
    return {
        "trim.txt": (["code", "i(vout)"], [[16], [-trim_currents()[16]]]),
        "mismatch.txt": (["sample"], [[1]]),
    }, []


def calib_trace(done_high=None):
    ramp = np.arange(0, 101) * 0.1e-6
    dense = np.arange(ramp[-1] + 0.1e-6, 410e-6, 0.05e-6)
    sparse = np.arange(410e-6, 500.0001e-6, 1e-6)
    time = np.concatenate((ramp, dense, sparse))
    vdd = 1.2 * np.minimum(time / 10.05e-6, 1.0)
    if done_high is None:
        done_high = time >= 300.1e-6
    done = np.where(done_high, 1.2, 0.0)
    done[np.isclose(time, 300.05e-6, rtol=0, atol=1e-12)] = 0.6
    start, end = 320.05e-6, time[-1]
    iout = np.where(time < 310e-6, 500e-9, 100e-9 + 4e-9 * (time - start) / (end - start))
    isupply = np.where(time < 310e-6, 5e-6, 400e-9)
    return time, vdd, done, -iout, -isupply


def calib_case():
    columns = list(calib_trace())
    return {
        "calib.txt": (["time", "v(vdd)", "v(done)", "i(vout)", "i(vdd)"], columns),
        "target.txt": (["target"], [[100e-9]]),
    }, []


BUILDERS = [
    ("startup", lambda: ready_case(0.9e-3, slope=0.05, window=0.4)),
    ("startup", lambda: power_down_case()),
    ("startup", lambda: power_down_case(sample=True)),
    ("stability", stability_case),
    ("drift", drift_case),
    ("line", line_case),
    ("trim", trim_case),
    ("trim", trim_sample_case),
    ("calib", calib_case),
]


# STARTUP

class Startup(Folder):
    def test_exponential_settle(self):
        time = np.linspace(0, 200e-6, 4001)
        vdd = ramp_supply(time, 10e-6)
        for start in (2.0, 0.0):
            settle = measure.settle_time(time, vdd, -settling(time, 100e-9, 10e-6, start), -100e-9)
            self.assertAlmostEqual(settle * 1e6, exit_time(10e-6, start) * 1e6 - 10.0, delta=0.005)

    def test_settled_before_supply_final(self):
        time = np.linspace(0, 2e-3, 4001)
        settle = measure.settle_time(time, ramp_supply(time, 1e-3), settling(time, 100e-9, 10e-6), 100e-9)
        self.assertEqual(settle, 0.0)

    def test_dead_trace_scores_whole_trace(self):
        # supply final at 10 us, trace ends at 200 us
        time = np.linspace(0, 200e-6, 2001)
        settle = measure.settle_time(time, ramp_supply(time, 10e-6), 0 * time, 100e-9)
        self.assertAlmostEqual(settle * 1e6, 190.0, delta=0.2)

    def test_last_sample_outside_band_scores_whole_trace(self):
        time = np.linspace(0, 200e-6, 2001)
        for final in (102e-9, 98e-9):
            settle = measure.settle_time(time, ramp_supply(time, 10e-6), settling(time, final, 10e-6), 100e-9)
            self.assertAlmostEqual(settle * 1e6, 190.0, delta=0.2)

    def test_dead_sample_is_worst_both_orders(self):
        time = np.linspace(0, 200e-6, 2001)
        vdd = ramp_supply(time, 10e-6)
        live = measure.settle_time(time, vdd, settling(time, 100e-9, 10e-6), 100e-9)
        dead = measure.settle_time(time, vdd, 1e-12 + 0 * time, 100e-9)
        self.assertLess(live * 1e6, 60.0)
        self.assertEqual(max(live, dead), dead)
        self.assertEqual(max(dead, live), dead)

    def test_worst_current_both_orders(self):
        for order in ((0, 1), (1, 0)):
            files, extra = startup_case(order)
            figures = self.passes("startup", files, *extra)
            self.assertAlmostEqual(figures["settle_us"][0], exit_time(10e-6) * 1e6 - 10.0, delta=0.005)
            expected = [100.0, 50.0] if order == (0, 1) else [50.0, 100.0]
            self.assertEqual(figures["i_run_na"], expected)

    def test_running_within_factor_of_two(self):
        files, _ = startup_case()
        for nominal, good in (("55e-9,50e-9", True), ("45e-9,50e-9", False),
                              ("190e-9,50e-9", True), ("210e-9,50e-9", False)):
            with self.subTest(nominal=nominal):
                if good:
                    self.passes("startup", files, "--nominal", nominal)
                else:
                    self.fails("startup", files, "--nominal", nominal)

    def test_dead_running_point_fails(self):
        files, extra = startup_case()
        files["running.txt"] = (files["running.txt"][0], [[0.0], [-50e-9]])
        self.fails("startup", files, *extra)

    def test_nominal_count_must_match(self):
        files, _ = startup_case()
        self.fails("startup", files, "--nominal", "100e-9")


PERIOD = 1 / 32768


def line_level(vdd, level, slope):
    return level * (1 + slope * (vdd - 1.2))


def ready_case(t_ready, order=(0, 1), slope=0.0, bottom=0.6, window=None):
    # 1 ms ramp to 1.2 V; each current follows its settled level at the
    # present supply times a start-up term with tau 10 us or 20 us from 0.5 ms
    time = np.linspace(0, 1.4e-3, 14001)
    vdd = ramp_supply(time, 1e-3)
    supplies = np.round(np.arange(1.2, bottom - 1e-9, -0.02), 6)
    currents = []
    for name, level, tau in (("i(va)", 100e-9, 10e-6), ("i(vb)", 50e-9, 20e-6)):
        start = 1 - np.exp(-np.maximum(time - 0.5e-3, 0) / tau)
        currents.append((name, line_level(vdd, level, slope) * start, line_level(supplies, level, slope), level))
    currents = [currents[k] for k in order]
    names = [c[0] for c in currents]
    ready = np.where(time >= t_ready, vdd, 0.0)
    files = {
        "startup.txt": (["time", "v(vdd)", "v(ready)"] + names, [time, vdd, ready] + [c[1] for c in currents]),
        "running.txt": (names, [[c[3]] for c in currents]),
        "settled.txt": (["v(vdd)"] + names, [supplies] + [c[2] for c in currents]),
        "mismatch.txt": (["sample"], [[0]]),
    }
    nominal = ",".join(f"{c[3]:g}" for c in currents)
    extra = ["--nominal", nominal, "--ready", "v(ready)"]
    if window is not None:
        extra += ["--window-periods", str(window)]
    return files, extra


class Ready(Folder):
    case = staticmethod(ready_case)

    # the 50 nA branch sets the floor: 0.2% band left at 0.5 ms + 20 us * ln(500)
    T_FLOOR = 0.5e-3 + 20e-6 * math.log(500)

    def test_known_figures_both_orders(self):
        for order in ((0, 1), (1, 0)):
            with self.subTest(order=order):
                files, extra = self.case(0.9e-3, order)
                figures = self.passes("startup", files, *extra)
                self.assertAlmostEqual(figures["ready_v"][0], 1.08, delta=1e-3)
                self.assertAlmostEqual(figures["floor_v"][0], 1.2 * self.T_FLOOR / 1e-3, delta=2e-3)
                self.assertAlmostEqual(figures["ready_margin_mv"][0], (1.08 - 1.2 * self.T_FLOOR / 1e-3) * 1e3, delta=2.0)
                self.assertLess(figures["window_err_pct"][0], 1e-6)

    def test_floor_against_the_same_supply(self):
        # 5%/V of line: against the final level every supply below 1.16 V is
        # out of the band, against its own supply's level the floor stays put
        for slope in (0.05, -0.05):
            with self.subTest(slope=slope):
                files, extra = self.case(0.9e-3, slope=slope)
                figures = self.passes("startup", files, *extra)
                self.assertAlmostEqual(figures["floor_v"][0], 1.2 * self.T_FLOOR / 1e-3, delta=2e-3)
                self.assertLess(figures["window_err_pct"][0], 1e-4)

    def test_early_ready_sees_unsettled_current(self):
        # ready at 0.51 ms: the first window opens one period later by default,
        # where the 50 nA branch is still exp(-t/20 us) low; the 0.1 us grid
        # puts the ready crossing up to 0.1 us late
        for window, periods in ((None, 1), (0.4, 0.4), (2, 2)):
            for order in ((0, 1), (1, 0)):
                with self.subTest(window=window, order=order):
                    files, extra = self.case(0.51e-3, order, slope=0.05, window=window)
                    figures = self.passes("startup", files, *extra)
                    expected = math.exp(-(0.01e-3 + periods * PERIOD) / 20e-6) * 100
                    self.assertAlmostEqual(figures["window_err_pct"][0], expected, delta=max(0.07, 0.005 * expected))
                    self.assertLess(figures["ready_margin_mv"][0], 0)

    def test_window_out_of_range_fails(self):
        files, extra = self.case(0.9e-3)
        for window in ("0", "-0.4", "3.5"):
            with self.subTest(window=window):
                self.fails("startup", files, *extra, "--window-periods", window)
        with self.assertRaises(SystemExit), contextlib.redirect_stderr(io.StringIO()):
            run(self.folder, "startup", *extra, "--window-periods", "one")

    def test_ready_delay_after_the_supply(self):
        # the 1 ms ramp to 1.2 V passes 1.08 V at 0.9 ms
        for t_ready, delay in ((0.95e-3, 50.0), (0.88e-3, -20.0)):
            with self.subTest(t_ready=t_ready):
                files, extra = self.case(t_ready)
                figures = self.passes("startup", files, *extra)
                self.assertAlmostEqual(figures["ready_delay_us"][0], delay, delta=0.2)

    def test_ready_delay_needs_the_supply(self):
        files, extra = self.case(0.95e-3)
        names, columns = files["startup.txt"]
        columns[1] = columns[1] * 0.85
        self.fails("startup", files, *extra)

    def test_floor_outside_band_at_end_is_the_end(self):
        # one settled level 0.5% above where its trace ends: floor at 1.2 V
        for order in ((0, 1), (1, 0)):
            with self.subTest(order=order):
                files, extra = self.case(0.9e-3, order)
                names, columns = files["settled.txt"]
                k = names.index("i(vb)")
                columns[k] = columns[k] * 1.005
                figures = self.passes("startup", files, *extra)
                self.assertAlmostEqual(figures["floor_v"][0], 1.2, delta=1e-3)
                self.assertAlmostEqual(figures["ready_margin_mv"][0], -120.0, delta=1.0)

    def test_supply_below_the_table_is_outside(self):
        # every current on its settled level, table from 0.9 V: floor at 0.9 V
        files, extra = self.case(1.05e-3, bottom=0.9)
        names, columns = files["startup.txt"]
        vdd = columns[1]
        for k, name in enumerate(names[3:], start=3):
            level = files["running.txt"][1][names.index(name) - 3][0]
            columns[k] = level + 0 * vdd
        figures = self.passes("startup", files, *extra)
        self.assertAlmostEqual(figures["floor_v"][0], 0.9, delta=1.5e-3)

    def test_window_below_the_table_gives_no_ready_figures(self):
        # their rows then fail as not measured
        files, extra = self.case(0.8e-3, bottom=1.0)
        figures = self.passes("startup", files, *extra)
        self.assertNotIn("window_err_pct", figures)
        self.assertNotIn("ready_margin_mv", figures)
        self.assertIn("settle_us", figures)

    def test_table_short_of_the_final_supply_fails(self):
        files, extra = self.case(0.9e-3)
        names, columns = files["settled.txt"]
        files["settled.txt"] = (names, [column[1:] for column in columns])
        self.fails("startup", files, *extra)

    def test_table_top_off_the_running_point_fails(self):
        for scale in (-1.0, 2.0, 0.5):
            with self.subTest(scale=scale):
                files, extra = self.case(0.9e-3)
                names, columns = files["settled.txt"]
                columns[1] = columns[1] * scale
                self.fails("startup", files, *extra)

    def test_repeated_supply_fails(self):
        files, extra = self.case(0.9e-3)
        names, columns = files["settled.txt"]
        columns[0] = columns[0].copy()
        columns[0][5] = columns[0][4]
        self.fails("startup", files, *extra)

    def test_missing_settled_table_fails(self):
        files, extra = self.case(0.9e-3)
        del files["settled.txt"]
        self.fails("startup", files, *extra)

    def test_reference_interpolates_within_the_table(self):
        supplies, levels = np.array([1.10, 1.08, 1.12]), np.array([3.0, 1.0, 4.0])
        reference = measure.settled_reference(np.array([1.09, 1.11, 1.1205, 1.0795, 1.122, 1.078]), supplies, levels)
        np.testing.assert_allclose(reference[:4], [2.0, 3.5, 4.0, 1.0])
        self.assertTrue(np.all(np.isnan(reference[4:])))

    def test_ready_that_never_rises_fails(self):
        files, extra = self.case(2e-3)
        self.fails("startup", files, *extra)

    def ready_v_with_pulse(self, start, end):
        # ready follows the supply from start to end, then rises for good at 0.9 ms
        files, extra = self.case(0.9e-3)
        time, vdd, ready = files["startup.txt"][1][:3]
        pulse = (time > start) & (time < end)
        files["startup.txt"][1][2] = np.where(pulse, vdd, ready)
        return self.passes("startup", files, *extra)["ready_v"][0]

    def test_ready_below_the_bridge_level_does_not_count(self):
        # 0.3 V at 0.25 ms stays under 0.45 V
        self.assertAlmostEqual(self.ready_v_with_pulse(0.25e-3, 0.26e-3), 1.08, delta=1e-3)

    def test_early_pulse_is_not_the_rise(self):
        # high from 0.54 to 0.576 V, then low again
        self.assertAlmostEqual(self.ready_v_with_pulse(0.45e-3, 0.48e-3), 1.08, delta=1e-3)

    def test_ready_that_falls_for_good_fails(self):
        files, extra = self.case(0.9e-3)
        time, vdd, ready = files["startup.txt"][1][:3]
        files["startup.txt"][1][2] = np.where(time < 1.2e-3, ready, 0.0)
        self.fails("startup", files, *extra)

    def test_missing_ready_column_fails(self):
        files, extra = self.case(0.9e-3)
        extra[3] = "v(rdy)"
        self.fails("startup", files, *extra)

    def test_window_past_the_trace_fails(self):
        for window in (0.4, 2):
            with self.subTest(window=window):
                files, extra = self.case(1.4e-3 - window * PERIOD + 15e-6, window=window)
                self.fails("startup", files, *extra)



# POWER-DOWN SEQUENCE

PD_OPTIONS = ["--ready", "v(ready)", "--pd", "v(pd)", "--porn", "v(porn)", "--block", "i(vsstart)",
              "--core", "i(vsref),i(vssrc)", "--headroom", "v(hb)"]


def power_down_trace(ramp=10e-6, sample=False, core_order=(0, 1)):
    # 1.2 V after a ramp; ready at ramp + 20 us; PD high at ramp + 150 us for
    # 105 us, ready back 25 us after PD falls, PD high again 85 us after it
    # falls, supply at 0 V from 1 us after that for 100 us and back in 10 us,
    # ready 30 us after the supply is back
    t_pd = ramp + 150e-6
    t_wake = t_pd + 105e-6
    t_pd2 = t_wake + 85e-6
    t_back = t_pd2 + 101e-6
    end = t_back + 90e-6 if not sample else t_pd - 1e-6
    time = np.unique(np.concatenate((np.arange(0, end + 1e-9, 0.1e-6), [end])))
    vdd = np.interp(time, [0, ramp, t_pd2, t_pd2 + 1e-6, t_back, t_back + 10e-6, 1.0],
                    [0, 1.2, 1.2, 0, 0, 1.2, 1.2])
    t_ready = ramp + 20e-6
    ready_high = (time >= t_ready) & (time < t_pd)
    ready_high |= (time >= t_wake + 25e-6) & (time < t_pd2)
    ready_high |= time >= t_back + 40e-6
    ready = np.where(ready_high, vdd, 0.0)
    pd = np.zeros_like(time)
    if not sample:
        pd = np.where(((time >= t_pd) & (time < t_wake)) | ((time >= t_pd2) & (time < t_pd2 + 50e-6)), vdd, 0.0)
    porn = np.where(((time >= t_ready) & (time < t_pd2 + 1e-6)) | (time >= t_back + 40e-6), vdd, 0.0)
    # hb falls where the supply reaches 0.85 of its final value, 20 us later on the fast ramp
    headroom_met = time >= min(0.85 * ramp, ramp - 1e-6)
    hb = np.where(headroom_met, 0.0, vdd)

    # block: 30 nA once settled, 400 nA before ready, a 2 uA spike at each PD edge;
    # in PD the block draws 1 nA + 8 nA e^(-t/50 us) and the core 2 nA + 8 nA e^(-t/50 us)
    after = np.maximum(time - t_pd, 0)
    in_pd = (time >= t_pd) & (time < t_wake)
    block = np.where(time < t_ready, 400e-9, 30e-9)
    block = np.where(in_pd, 1e-9 + 8e-9 * np.exp(-after / 50e-6), block)
    block = np.where(np.abs(time - t_pd) < 0.2e-6, 2e-6, block)
    refloop = np.where(in_pd, 1.5e-9 + 5e-9 * np.exp(-after / 50e-6), 186e-9)
    isrc = np.where(in_pd, 0.5e-9 + 3e-9 * np.exp(-after / 50e-6), 156e-9)
    iout = np.where(in_pd, 1e-12, 111e-9)
    core = [("i(vsref)", refloop, 186e-9), ("i(vssrc)", isrc, 156e-9)]
    core = [core[k] for k in core_order]
    names = ["time", "v(vdd)", "v(ready)", "v(pd)", "v(porn)", "v(hb)", "i(vsstart)"] + [c[0] for c in core] + ["i(vout)"]
    columns = [time, vdd, ready, pd, porn, hb, block] + [c[1] for c in core] + [iout]
    return names, columns


def power_down_case(ramp=10e-6, sample=False, core_order=(0, 1)):
    names, columns = power_down_trace(ramp, sample, core_order)
    levels = {"i(vsref)": 186e-9, "i(vssrc)": 156e-9, "i(vout)": 111e-9}
    currents = [n for n in names if n in levels]
    files = {
        "startup.txt": (names, columns),
        "running.txt": (currents, [[levels[n]] for n in currents]),
        "settled.txt": (["v(vdd)"] + currents, [[1.2]] + [[levels[n]] for n in currents]),
        "mismatch.txt": (["sample"], [[1 if sample else 0]]),
    }
    nominal = ",".join(f"{levels[n]:g}" for n in currents)
    return files, ["--nominal", nominal] + PD_OPTIONS



class PowerDown(Folder):
    def column(self, files, name):
        names, columns = files["startup.txt"]
        return columns[names.index(name)]

    def set_column(self, files, name, values):
        names, columns = files["startup.txt"]
        columns[names.index(name)] = values

    def test_known_figures(self):
        # PD read at 100 us: 3 nA + 16 nA e^-2 over block and core
        for order in ((0, 1), (1, 0)):
            with self.subTest(order=order):
                files, extra = power_down_case(core_order=order)
                figures = self.passes("startup", files, *extra)
                self.assertAlmostEqual(figures["pd_blocks_na"][0], 3.0 + 16.0 * math.exp(-2), delta=0.01)
                self.assertAlmostEqual(figures["wake_us"][0], 25.0, delta=0.05)
                self.assertEqual(figures["por_reset"], [1.0])
                self.assertAlmostEqual(figures["standing_na"][0], 30.0, delta=1e-6)
                self.assertAlmostEqual(figures["settle_us"][0], 0.0, delta=1e-9)

    def test_ramp_under_test_ends_before_pd(self):
        # the ready figures and settle_us see nothing of the sequence after PD rises
        files, extra = power_down_case()
        figures = self.passes("startup", files, *extra)
        self.assertAlmostEqual(figures["ready_v"][0], 1.2, delta=1e-6)
        self.assertLess(figures["window_err_pct"][0], 1e-9)

    def test_sample_has_no_power_down_figures(self):
        files, extra = power_down_case(sample=True)
        figures = self.passes("startup", files, *extra)
        self.assertNotIn("pd_blocks_na", figures)
        self.assertNotIn("por_reset", figures)
        self.assertAlmostEqual(figures["standing_na"][0], 30.0, delta=1e-6)
        self.assertIn("window_err_pct", figures)

    def test_sample_on_a_slow_ramp_has_no_ready_figures(self):
        files, extra = power_down_case(ramp=1e-3, sample=True)
        figures = self.passes("startup", files, *extra)
        self.assertNotIn("window_err_pct", figures)
        self.assertIn("settle_us", figures)
        self.assertNotIn("ready_headroom_mv", figures)

    def test_sample_still_moving_at_its_end_fails(self):
        # 0.5% over the last 50 us fails in either direction, 0.05% passes
        for drift, ok in ((5e-3, False), (-5e-3, False), (5e-4, True)):
            with self.subTest(drift=drift):
                files, extra = power_down_case(sample=True)
                time = self.column(files, "time")
                isrc = self.column(files, "i(vssrc)")
                ramp = np.clip((time - (time[-1] - 50e-6)) / 50e-6, 0, 1)
                self.set_column(files, "i(vssrc)", isrc * (1 - drift * (1 - ramp)))
                if ok:
                    self.passes("startup", files, *extra)
                else:
                    self.fails("startup", files, *extra)

    def test_sample_too_short_for_its_settle_check_fails(self):
        files, extra = power_down_case(sample=True)
        names, columns = files["startup.txt"]
        keep = columns[0] <= 50e-6
        files["startup.txt"] = (names, [c[keep] for c in columns])
        self.fails("startup", files, *extra)

    def test_corner_run_without_the_sequence_fails(self):
        files, extra = power_down_case(sample=True)
        files["mismatch.txt"] = (["sample"], [[0]])
        self.fails("startup", files, *extra)

    def test_pd_options_need_each_other(self):
        files, extra = power_down_case()
        self.fails("startup", files, *extra[:extra.index("--core")])

    def test_reading_at_100_us_after_pd(self):
        # a current that falls 10x at 100 us after PD reads its later value
        files, extra = power_down_case()
        time = self.column(files, "time")
        block = self.column(files, "i(vsstart)")
        t_pd = 160e-6
        late = (time >= t_pd + 99e-6) & (time < 265e-6)
        self.set_column(files, "i(vsstart)", np.where(late, 0.1 * block, block))
        figures = self.passes("startup", files, *extra)
        expected = 2.0 + 8.0 * math.exp(-2) + 0.1 * (1.0 + 8.0 * math.exp(-2))
        self.assertAlmostEqual(figures["pd_blocks_na"][0], expected, delta=0.02)

    def test_wake_without_ready_fails(self):
        files, extra = power_down_case()
        time = self.column(files, "time")
        ready = self.column(files, "v(ready)")
        self.set_column(files, "v(ready)", np.where((time > 265e-6) & (time < 350e-6), 0.0, ready))
        self.fails("startup", files, *extra)

    def por_with(self, files, extra, porn):
        self.set_column(files, "v(porn)", porn)
        return self.passes("startup", files, *extra)["por_reset"][0]

    def test_por_reset_each_clause(self):
        for name, start, end, level in (
                ("high before the first ready", 20e-6, 21e-6, 1.0),
                ("low during power-down", 200e-6, 201e-6, 0.0),
                ("low during the wake", 300e-6, 301e-6, 0.0),
                ("high after the collapse", 470e-6, 471e-6, 1.0),
                ("low at the end", 500e-6, 1.0, 0.0)):
            with self.subTest(case=name):
                files, extra = power_down_case()
                time = self.column(files, "time")
                vdd = self.column(files, "v(vdd)")
                porn = self.column(files, "v(porn)")
                window = (time >= start) & (time < end)
                self.assertEqual(self.por_with(files, extra, np.where(window, level * vdd, porn)), 0.0)

    def test_por_set_with_ready_counts(self):
        # por_n may cross just before ready does, as the latch sets on ready's rise;
        # 10 us early it fails (each clause's case above)
        files, extra = power_down_case()
        time = self.column(files, "time")
        vdd = self.column(files, "v(vdd)")
        porn = self.column(files, "v(porn)")
        early = ((time >= 29.5e-6) & (time < 30e-6)) | ((time >= 490.5e-6) & (time < 491e-6))
        self.assertEqual(self.por_with(files, extra, np.where(early, vdd, porn)), 1.0)

    def test_no_collapse_fails(self):
        files, extra = power_down_case()
        vdd = self.column(files, "v(vdd)")
        self.set_column(files, "v(vdd)", np.maximum(vdd, 0.5))
        self.fails("startup", files, *extra)

    def test_pd_that_never_falls_fails(self):
        files, extra = power_down_case()
        time = self.column(files, "time")
        vdd = self.column(files, "v(vdd)")
        self.set_column(files, "v(pd)", np.where(time >= 160e-6, vdd, 0.0))
        self.fails("startup", files, *extra)


class Headroom(Folder):
    def test_known_margin(self):
        # 1 ms ramp: headroom met at 0.85 ms (1.02 V), ready at 1.02 ms (1.2 V)
        files, extra = power_down_case(ramp=1e-3)
        figures = self.passes("startup", files, *extra)
        self.assertAlmostEqual(figures["ready_headroom_mv"][0], 1200.0 - 1020.0, delta=0.5)

    @staticmethod
    def early_ready(files):
        # ready from 0.5 ms (0.6 V), headroom met from 0.9 ms (1.08 V)
        names, columns = files["startup.txt"]
        time, vdd = columns[0], columns[1]
        columns[names.index("v(ready)")] = np.where((time >= 0.5e-3) & (time < 1.15e-3), vdd, columns[names.index("v(ready)")])
        columns[names.index("v(hb)")] = np.where(time >= 0.9e-3, 0.0, vdd)

    def test_ready_before_headroom_is_negative(self):
        files, extra = power_down_case(ramp=1e-3)
        # settled levels down to 0.5 V, so that the early ready has its window
        names, rows = files["settled.txt"]
        supplies = np.round(np.arange(1.2, 0.49, -0.02), 3)
        files["settled.txt"] = (names, [list(supplies)] + [list(np.full(len(supplies), row[0])) for row in rows[1:]])
        self.early_ready(files)
        figures = self.passes("startup", files, *extra)
        self.assertAlmostEqual(figures["ready_headroom_mv"][0], 600.0 - 1080.0, delta=0.5)
        self.assertIn("window_err_pct", figures)

    def test_ready_below_the_table_gives_no_ready_figures(self):
        # with the settled table at 1.2 V alone the headroom margin is still
        # known, the window error is not
        files, extra = power_down_case(ramp=1e-3)
        self.early_ready(files)
        figures = self.passes("startup", files, *extra)
        self.assertAlmostEqual(figures["ready_headroom_mv"][0], 600.0 - 1080.0, delta=0.5)
        self.assertNotIn("window_err_pct", figures)
        self.assertNotIn("ready_margin_mv", figures)

    def test_last_time_met_counts(self):
        # met at 0.6 ms, fails from 0.8 to 0.9 ms, met for good from then
        files, extra = power_down_case(ramp=1e-3)
        names, columns = files["startup.txt"]
        time, vdd = columns[0], columns[1]
        columns[names.index("v(hb)")] = np.where((time < 0.6e-3) | ((time >= 0.8e-3) & (time < 0.9e-3)), vdd, 0.0)
        figures = self.passes("startup", files, *extra)
        self.assertAlmostEqual(figures["ready_headroom_mv"][0], 1200.0 - 1080.0, delta=0.5)

    def test_headroom_never_met_fails(self):
        files, extra = power_down_case(ramp=1e-3)
        names, columns = files["startup.txt"]
        columns[names.index("v(hb)")] = columns[1].copy()
        self.fails("startup", files, *extra)

    def test_fast_ramp_gives_no_margin(self):
        files, extra = power_down_case()
        self.assertNotIn("ready_headroom_mv", self.passes("startup", files, *extra))


# STABILITY

class Stability(Folder):
    def test_single_pole_near_90(self):
        pm, peak = measure.loop_margin(FREQUENCY, single_pole(FREQUENCY))
        crossover = 10 * math.sqrt(1000 ** 2 - 1)
        self.assertAlmostEqual(pm, 180 - math.degrees(math.atan(crossover / 10)), delta=0.05)
        self.assertAlmostEqual(peak, 60.0, delta=1e-3)

    def test_two_pole_margin(self):
        gain, first, second = 1000.0, 10.0, 1e4
        a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
        crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
        expected = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
        pm, _ = measure.loop_margin(FREQUENCY, two_pole(FREQUENCY, gain, first, second))
        self.assertAlmostEqual(pm, expected, delta=0.2)
        self.assertLess(pm, 60)

    def test_no_crossover_gives_180(self):
        pm, peak = measure.loop_margin(FREQUENCY, single_pole(FREQUENCY, gain=0.5))
        self.assertEqual(pm, 180.0)
        self.assertAlmostEqual(peak, -6.0206, delta=1e-3)

    def test_positive_feedback_below_one(self):
        pm, peak = measure.loop_margin(FREQUENCY, single_pole(FREQUENCY, gain=-0.5, pole=1e3))
        self.assertEqual(pm, 180.0)
        self.assertAlmostEqual(peak, -6.0206, delta=1e-3)

    def test_positive_feedback_latches(self):
        pm, peak = measure.loop_margin(FREQUENCY, single_pole(FREQUENCY, gain=-2.0, pole=1e3))
        self.assertEqual(pm, 0.0)
        self.assertAlmostEqual(peak, 6.0206, delta=1e-3)

    def test_sign_swapped_loop_is_not_90(self):
        pm, _ = measure.loop_margin(FREQUENCY, -single_pole(FREQUENCY))
        self.assertEqual(pm, 0.0)

    def test_gain_that_never_falls_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.loop_margin(FREQUENCY, 10 + 0 * FREQUENCY)

    def test_falling_frequency_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.loop_margin(FREQUENCY[::-1], single_pole(FREQUENCY[::-1]))

    def test_each_loop_in_name_order(self):
        quiet, fast = single_pole(FREQUENCY, gain=0.25), two_pole(FREQUENCY)
        for first, second in ((quiet, fast), (fast, quiet)):
            self.clean()
            files = {"loop_b.txt": loop_file(second), "loop_a.txt": loop_file(first)}
            files.update(operating_files())
            figures = self.passes("stability", files)
            for k, rr in enumerate((first, second)):
                if rr is quiet:
                    self.assertEqual(figures["pm_deg"][k], 180.0)
                    self.assertAlmostEqual(figures["peak_gain_db"][k], -12.041, delta=1e-3)
                else:
                    self.assertLess(figures["pm_deg"][k], 60.0)
                    self.assertAlmostEqual(figures["peak_gain_db"][k], 60.0, delta=1e-3)

    def test_named_columns(self):
        rr = single_pole(FREQUENCY)
        files = {"loop_ref.txt": (["frequency", "rr_re", "rr_im"], [FREQUENCY, rr.real, rr.imag])}
        files.update(operating_files())
        figures = self.passes("stability", files, "--re", "rr_re", "--im", "rr_im")
        self.assertAlmostEqual(figures["pm_deg"][0], 90.06, delta=0.05)
        self.fails("stability", files)

    def test_no_loop_file_fails(self):
        self.fails("stability", operating_files())


class OperatingPoint(Folder):
    # the AC operating point against the end of the settled transient
    def shifted(self, k, factor):
        point = list(OPERATING_FINAL)
        point[k] *= factor
        return point

    def test_known_deviation(self):
        files, _ = stability_case()
        files.update(operating_files(self.shifted(0, 1.005)))
        figures = self.passes("stability", files)
        self.assertAlmostEqual(figures["op_error_pct"][0], 0.5, delta=1e-6)

    def test_worst_node_either_end(self):
        # 0.3% on the first node and 0.8% on the last, then the other way round
        for first, last, worst in ((1.003, 0.992, 0.8), (1.008, 0.997, 0.8)):
            point = self.shifted(0, first)
            point[-1] *= last
            files, _ = stability_case()
            files.update(operating_files(point))
            figures = self.passes("stability", files)
            self.assertAlmostEqual(figures["op_error_pct"][0], worst, delta=1e-6)

    def test_false_state_fails(self):
        # 1.5% on one node, V_B doubled, the supply current ten times, a swapped sign
        cases = [(2, 1.015), (0, 2.0), (5, 10.0), (4, -1.0)]
        for k, factor in cases:
            with self.subTest(node=OPERATING_NAMES[k], factor=factor):
                self.clean()
                files, _ = stability_case()
                files.update(operating_files(self.shifted(k, factor)))
                self.fails("stability", files)

    def test_transient_still_moving_fails(self):
        early = list(OPERATING_FINAL)
        early[5] *= 0.99
        files, _ = stability_case()
        files.update(operating_files(early=early))
        self.fails("stability", files)

    def test_band_option(self):
        files, _ = stability_case()
        files.update(operating_files(self.shifted(1, 1.015)))
        figures = self.passes("stability", files, "--op-pct", "2")
        self.assertAlmostEqual(figures["op_error_pct"][0], 1.5, delta=1e-6)

    def test_required_node_missing_from_both_fails(self):
        files, _ = stability_case()
        names = [n for n in OPERATING_NAMES if n != "v(vbc)"]
        keep = [OPERATING_NAMES.index(n) for n in names]
        files["settled.txt"] = (names, [files["settled.txt"][1][k] for k in keep])
        files["operating.txt"] = (names, [files["operating.txt"][1][k] for k in keep])
        self.fails("stability", files)

    def test_one_row_of_transient_fails(self):
        files, _ = stability_case()
        files["settled.txt"] = (OPERATING_NAMES, [[value] for value in OPERATING_FINAL])
        self.fails("stability", files)


# LOOP TRANSFER

FORCED = np.logspace(-12, -5, 351)


def power_law(forced, gain, equilibrium=20e-9):
    return equilibrium * (forced / equilibrium) ** gain


def loop_transfer_file(forced, returned):
    return (["v-sweep", "forced", "returned"], [np.log10(forced), forced, returned])


class LoopTransfer(Folder):
    def test_one_crossing_known_gain(self):
        for gain, decibels in ((0.5, -6.0206), (0.25, -12.0412)):
            figures = measure.loop_transfer(FORCED, power_law(FORCED, gain))
            self.assertEqual(figures["crossings"], 1.0)
            self.assertAlmostEqual(figures["crossing_na"], 20.0, delta=0.01)
            self.assertAlmostEqual(figures["gain_db"], decibels, delta=0.01)

    def test_second_equilibrium_counts(self):
        returned = np.where(FORCED < 1e-6, power_law(FORCED, 0.5), 3 * FORCED)
        figures = measure.loop_transfer(FORCED, returned)
        self.assertEqual(figures["crossings"], 2.0)
        self.assertAlmostEqual(figures["crossing_na"], 20.0, delta=0.01)

    def test_no_equilibrium(self):
        self.assertEqual(measure.loop_transfer(FORCED, 0.5 * FORCED), {"crossings": 0.0})

    def test_falling_return_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.loop_transfer(FORCED, (20e-9) ** 2 / FORCED)

    def test_dead_or_reversed_return_fails(self):
        for returned in (0 * FORCED, -power_law(FORCED, 0.5)):
            with self.assertRaises(measure.MeasureError):
                measure.loop_transfer(FORCED, returned)

    def test_falling_sweep_reads_the_same(self):
        rising = measure.loop_transfer(FORCED, power_law(FORCED, 0.5))
        falling = measure.loop_transfer(FORCED[::-1], power_law(FORCED[::-1], 0.5))
        self.assertEqual(rising, falling)

    def test_unordered_sweep_fails(self):
        shuffled = np.roll(FORCED, 7)
        with self.assertRaises(measure.MeasureError):
            measure.loop_transfer(shuffled, power_law(shuffled, 0.5))

    def test_command_reads_its_file(self):
        figures = self.passes("loop", {"loop.txt": loop_transfer_file(FORCED, power_law(FORCED, 0.5))})
        self.assertAlmostEqual(figures["gain_db"][0], -6.0206, delta=0.01)
        self.clean()
        self.fails("loop", {})
        self.fails("loop", {"loop.txt": (["forced", "current"], [FORCED, FORCED])})


# DRIFT, LINE, TRIM

class Drift(Folder):
    def test_box_method(self):
        figures = self.passes("drift", drift_case()[0])
        self.assertAlmostEqual(figures["tc_ppm"][0], 500 / 1.004, delta=1e-3)
        self.assertAlmostEqual(figures["i_mean_na"][0], 100.4, delta=1e-4)

    def test_too_few_temperatures_fails(self):
        temp = np.array([0.0, 70.0])
        with self.assertRaises(measure.MeasureError):
            measure.box_drift(temp, 100e-9 + 0 * temp)

    def test_narrow_span_fails(self):
        temp = np.arange(0.0, 51.0, 10.0)
        with self.assertRaises(measure.MeasureError):
            measure.box_drift(temp, 100e-9 + 0 * temp)

    def test_current_changing_sign_fails(self):
        temp = np.arange(0.0, 71.0, 10.0)
        self.fails("drift", {"drift.txt": (["temp", "i(vout)"], [temp, 1e-9 * (temp - 35)])})


class Line(Folder):
    def test_known_regulation(self):
        figures = self.passes("line", line_case()[0])
        self.assertAlmostEqual(figures["reg_pct_per_v"][0], 1.0, delta=1e-6)
        self.assertAlmostEqual(figures["i_mean_na"][0], 100.0, delta=1e-6)

    def test_falling_current_is_a_magnitude(self):
        vdd = np.array([1.08, 1.2, 1.32])
        self.assertAlmostEqual(measure.line_regulation(vdd, 100e-9 * (1 - 0.02 * (vdd - 1.2))), 2.0, delta=1e-6)

    def test_ngspice_case(self):
        code, figures, err = run(os.path.join(CASES, "measure_line"), "line")
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(figures["reg_pct_per_v"][0], 0.2 / (99.9 * 0.24) * 100, delta=1e-4)
        self.assertAlmostEqual(figures["i_mean_na"][0], 99.9, delta=1e-4)


class Trim(Folder):
    def test_known_figures(self):
        figures = self.passes("trim", trim_case()[0])
        self.assertAlmostEqual(figures["untrimmed_na"][0], 108.0, delta=1e-3)
        self.assertAlmostEqual(figures["reach_low_pct"][0], (99.94 / 72 - 1) * 100, delta=1e-3)
        self.assertAlmostEqual(figures["reach_high_pct"][0], (1 - 99.94 / 142.5) * 100, delta=1e-3)
        self.assertAlmostEqual(figures["step_max_na"][0], 3.0, delta=1e-3)
        self.assertAlmostEqual(figures["target_na"][0], 99.94, delta=1e-3)

    def test_largest_step_either_end(self):
        for jump_at in (3, 27):
            figures = measure.trim_figures(np.arange(32)[::-1], trim_currents(jump_at)[::-1], 100e-9)
            self.assertAlmostEqual(figures["step_max_na"], 3.0, delta=1e-6)

    def test_bad_codes_fail(self):
        current = trim_currents()
        repeated = np.arange(32)
        repeated[6] = 5
        for code in (np.arange(31), repeated, np.arange(1, 33)):
            with self.subTest(code=code[-3:]), self.assertRaises(measure.MeasureError):
                measure.trim_figures(code, current[:len(code)], 100e-9)

    def test_fractional_code_fails(self):
        files, _ = trim_case()
        code = np.arange(32.0)
        code[3] = 3.5
        files["trim.txt"] = (["code", "i(vout)"], [code, trim_currents()])
        self.fails("trim", files)

    def test_sample_gives_code_16_alone(self):
        figures = self.passes("trim", trim_sample_case()[0])
        self.assertEqual(sorted(figures), ["untrimmed_na"])
        self.assertAlmostEqual(figures["untrimmed_na"][0], 108.0, delta=1e-3)

    def test_sample_of_another_code_fails(self):
        files, _ = trim_sample_case()
        files["trim.txt"] = (["code", "i(vout)"], [[15], [-trim_currents()[15]]])
        self.fails("trim", files)

    def test_sample_with_every_code_fails(self):
        files, _ = trim_case()
        files["mismatch.txt"] = (["sample"], [[1]])
        self.fails("trim", files)

    def test_corner_run_missing_a_code_fails(self):
        files, _ = trim_case()
        files["mismatch.txt"] = (["sample"], [[0]])
        files["trim.txt"] = (["code", "i(vout)"], [[16], [-trim_currents()[16]]])
        self.fails("trim", files)
        code = np.arange(31)
        files["trim.txt"] = (["code", "i(vout)"], [code, -trim_currents()[code]])
        self.fails("trim", files)

    def test_garbled_flag_fails(self):
        for flag in ([0.5], [2], [0, 1]):
            with self.subTest(flag=flag):
                self.clean()
                files, _ = trim_sample_case()
                files["mismatch.txt"] = (["sample"], [flag])
                self.fails("trim", files)


# CALIB, LADDER

class Calib(Folder):
    def test_known_figures(self):
        figures = self.passes("calib", calib_case()[0])
        self.assertAlmostEqual(figures["done_us"][0], 300.05 - 9.1, delta=1e-3)
        self.assertAlmostEqual(figures["i_out_na"][0], 102.0, delta=1e-3)
        self.assertAlmostEqual(figures["error_pct"][0], 2.0, delta=1e-3)
        self.assertAlmostEqual(figures["power_uw"][0], 0.48, delta=1e-5)

    def test_first_rising_edge(self):
        time, vdd, done, iout, isupply = calib_trace()
        high = (time < 100e-6) | (time >= 300.1e-6)
        _, _, done, _, _ = calib_trace(high)
        figures = measure.calib_figures(time, vdd, done, iout, isupply, 100e-9)
        self.assertAlmostEqual(figures["done_us"], 300.05 - 9.1, delta=1e-3)

    def test_done_never_rises_fails(self):
        time, vdd, done, iout, isupply = calib_trace()
        with self.assertRaises(measure.MeasureError):
            measure.calib_figures(time, vdd, 0 * done, iout, isupply, 100e-9)

    def test_short_span_fails(self):
        time, vdd, done, iout, isupply = calib_trace()
        keep = time <= 329e-6
        with self.assertRaises(measure.MeasureError):
            measure.calib_figures(time[keep], vdd[keep], done[keep], iout[keep], isupply[keep], 100e-9)

    def test_low_supply_fails(self):
        time, vdd, done, iout, isupply = calib_trace()
        with self.assertRaises(measure.MeasureError):
            measure.calib_figures(time, 0.85 * vdd, done, iout, isupply, 100e-9)


class WorstPhase(Folder):
    PERIOD_US = 1e6 / 32768

    def ready_case(self, ready):
        files, _ = calib_case()
        names, columns = files["calib.txt"]
        files["calib.txt"] = (names + ["v(ready)"], columns + [ready])
        return files

    def ready_at(self, rise, fall=None):
        time, vdd = calib_trace()[:2]
        high = time >= rise
        if fall is not None:
            high &= time < fall
        return np.where(high, vdd, 0.0)

    def test_known_time(self):
        files = self.ready_case(self.ready_at(30e-6))
        figures = self.passes("calib", files, "--ready", "v(ready)")
        self.assertAlmostEqual(figures["worst_us"][0], 30.0 - 9.1 + 8.6 * self.PERIOD_US, delta=0.06)
        figures = self.passes("calib", files, "--ready", "v(ready)", "--high-fraction", "0.5",
                              "--idle-periods", "1")
        self.assertAlmostEqual(figures["worst_us"][0], 30.0 - 9.1 + 9.5 * self.PERIOD_US, delta=0.06)

    def test_last_rise_counts(self):
        figures = self.passes("calib", self.ready_case(self.ready_at(2e-6, 20e-6) + self.ready_at(45e-6)),
                              "--ready", "v(ready)")
        self.assertAlmostEqual(figures["worst_us"][0], 45.0 - 9.1 + 8.6 * self.PERIOD_US, delta=0.06)

    def test_falling_ready_fails(self):
        self.fails("calib", self.ready_case(self.ready_at(0.0, 30e-6)), "--ready", "v(ready)")

    def test_missing_column_fails(self):
        self.fails("calib", calib_case()[0], "--ready", "v(ready)")

    def test_garbled_periods_fail(self):
        time, vdd = calib_trace()[:2]
        with self.assertRaises(measure.MeasureError):
            measure.worst_phase_time(time, vdd, self.ready_at(30e-6), 5.5)
        with self.assertRaises(measure.MeasureError):
            measure.worst_phase_time(time, vdd, self.ready_at(30e-6), 11.6)


class Ladder(Folder):
    def test_fit_in_kelvin(self):
        figures = self.passes("drift", drift_case()[0])
        self.assertAlmostEqual(figures["ladder_gamma_uv_per_k"][0], 50.0, delta=1e-4)
        self.assertAlmostEqual(figures["ladder_beta_mv"][0], 7.2, delta=1e-4)
        self.assertAlmostEqual(figures["ladder_fit_rms_uv"][0], math.sqrt(2), delta=1e-4)

    def test_two_points_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.ladder_fit(np.array([0.0, 70.0]), np.array([14e-3, 17.5e-3]))


# BAD INPUT, EVERY SUBCOMMAND

class BadInput(Folder):
    def test_good_cases_pass(self):
        for command, builder in BUILDERS:
            with self.subTest(command=command):
                self.clean()
                files, extra = builder()
                self.passes(command, files, *extra)

    def test_missing_file(self):
        for command, builder in BUILDERS:
            files, extra = builder()
            for name in files:
                with self.subTest(command=command, file=name):
                    self.clean()
                    self.fails(command, {k: v for k, v in files.items() if k != name}, *extra)

    def test_missing_column(self):
        for command, builder in BUILDERS:
            files, extra = builder()
            for name, (names, columns) in files.items():
                for k in range(len(names)):
                    with self.subTest(command=command, file=name, column=names[k]):
                        self.clean()
                        changed = dict(files)
                        changed[name] = (names[:k] + names[k + 1:], columns[:k] + columns[k + 1:])
                        self.fails(command, changed, *extra)

    def test_garbled_line(self):
        for command, builder in BUILDERS:
            files, extra = builder()
            for name in files:
                for garble in ("1.0e-0x", "", "nan"):
                    with self.subTest(command=command, file=name, garble=garble):
                        self.clean()
                        write_case(self.folder, files)
                        path = os.path.join(self.folder, name)
                        with open(path) as handle:
                            lines = handle.readlines()
                        middle = 1 + (len(lines) - 1) // 2
                        fields = lines[middle].split()
                        lines[middle] = " ".join(fields[:-1] + [garble]) + "\n"
                        with open(path, "w") as handle:
                            handle.writelines(lines)
                        code, figures, err = run(self.folder, command, *extra)
                        self.assertEqual(code, 1, figures)
                        self.assertIn(name, err)

    def test_header_only_fails(self):
        with open(os.path.join(self.folder, "line.txt"), "w") as handle:
            handle.write(" vdd i(vout)\n")
        self.assertEqual(run(self.folder, "line")[0], 1)


class CommandLine(unittest.TestCase):
    def test_signoff_dir_and_exit_code(self):
        environment = dict(os.environ, SIGNOFF_DIR=os.path.join(CASES, "measure_line"))
        good = subprocess.run([sys.executable, SCRIPT, "line"], env=environment,
                              capture_output=True, text=True)
        self.assertEqual(good.returncode, 0, good.stderr)
        self.assertIn("reg_pct_per_v = ", good.stdout)

        with tempfile.TemporaryDirectory() as empty:
            environment["SIGNOFF_DIR"] = empty
            bad = subprocess.run([sys.executable, SCRIPT, "line"], env=environment,
                                 capture_output=True, text=True)
        self.assertEqual(bad.returncode, 1)
        self.assertEqual(bad.stdout, "")
        self.assertIn("line.txt", bad.stderr)


if __name__ == "__main__":
    unittest.main()

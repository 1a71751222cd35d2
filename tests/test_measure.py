# Measurement tests

import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
SCRIPT = ROOT / "bench" / "measure.py"
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402


def pwl(points, instant):
    if instant <= points[0][0]:
        return points[0][1]
    for (start, low), (end, high) in zip(points, points[1:]):
        if instant <= end:
            return low if end == start else low + (high - low) * (instant - start) / (end - start)
    return points[-1][1]


def grid(end, step, dense=(), corners=()):
    """Sample times up to `end`, finer inside the (start, stop, step) spans and on every PWL corner."""
    times = {instant for points in corners for instant, _ in points if 0 <= instant <= end}
    count = round(end / step)
    times.update(index * step for index in range(count + 1))
    for start, stop, fine in dense:
        count = round((stop - start) / fine)
        times.update(start + index * fine for index in range(count + 1))
    return sorted(round(instant, 15) for instant in times)


def write_wrdata(path, time, columns, single=False):
    with open(path, "w") as stream:
        for index, instant in enumerate(time):
            fields = [instant] if single else []
            for column in columns:
                fields += [column[index]] if single else [instant, column[index]]
            stream.write("".join(f" {value:.8e} " for value in fields) + "\n")


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def figures(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)
        found = {}
        for line in result.stdout.splitlines():
            name, value = line.split(" = ")
            found[name] = float(value)
        return found

    def assertFails(self, result, words):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "", "a failed measurement printed figures")
        self.assertIn("error:", result.stderr)
        self.assertIn(words, result.stderr)


class TestReader(Folder):
    @classmethod
    def setUpClass(cls):
        print("\nmeasure: wrdata reader", file=sys.stderr)

    def test_ngspice_layouts(self):
        # Run the tool itself so that a change in its format shows
        spiceinit = self.path / ".spiceinit"
        spiceinit.write_text("set num_threads=1\n")
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.path))
        done = subprocess.run(["ngspice", "-b", str(CASES / "wrdata_rc.cir")], cwd=self.path, env=environment,
                              capture_output=True, text=True, timeout=120)
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)

        names = ["a", "b", "i1"]
        for file in ("paired.txt", "single.txt"):
            data = measure.read_wrdata(self.path / file, names)
            self.assertAlmostEqual(data["time"][-1], 2e-6, delta=1e-12)
            self.assertAlmostEqual(measure.value_at(data["time"], data["a"], 0.5e-6), 0.5, delta=1e-6)
            self.assertAlmostEqual(data["a"][-1], 1.0, delta=1e-9)
            self.assertAlmostEqual(data["b"][-1], 1 - (1 - math.exp(-1)) * math.exp(-1), delta=0.005)
            self.assertAlmostEqual(data["i1"][-1], -(1 - data["b"][-1]) / 1e3, delta=1e-9)
        with self.assertRaisesRegex(measure.MeasurementError, "not a row of numbers"):
            measure.read_wrdata(self.path / "named.txt", names)

    def test_single_scale(self):
        time = [0.0, 1.0, 2.0]
        write_wrdata(self.path / "w.txt", time, [[1, 2, 3], [4, 5, 6]], single=True)
        data = measure.read_wrdata(self.path / "w.txt", ["x", "y"])
        self.assertEqual(data, {"time": time, "x": [1, 2, 3], "y": [4, 5, 6]})

    def test_garbled(self):
        cases = {
            "missing": (None, "cannot read"),
            "empty": ("", "fewer than 2"),
            "one row": (" 0 1 0 2\n", "fewer than 2"),
            "text": (" 0 1 0 2\n 1 x 1 2\n", "not a row of numbers"),
            "nan": (" 0 1 0 2\n 1 nan 1 2\n", "not finite"),
            "ragged": (" 0 1 0 2\n 1 1 1\n", "columns"),
            "width": (" 0 1 0 2 0 3\n 1 1 1 2 1 3\n", "columns"),
            "backwards": (" 0 1 0 2\n 2 1 2 2\n 1 1 1 2\n", "backwards"),
            "scales differ": (" 0 1 0 2\n 1 1 2 2\n", "differ"),
            "no advance": (" 1 1 1 2\n 1 1 1 2\n", "does not advance"),
        }
        for case, (text, words) in cases.items():
            with self.subTest(case):
                path = self.path / "garbled.txt"
                path.unlink(missing_ok=True)
                if text is not None:
                    path.write_text(text)
                with self.assertRaisesRegex(measure.MeasurementError, words):
                    measure.read_wrdata(path, ["x", "y"])

    def test_window_mean_is_time_weighted(self):
        # Dense samples at the low value must not pull the mean down
        time = grid(100e-6, 10e-6, [(50e-6, 60e-6, 0.1e-6)])
        values = [pwl([(0, 1.0), (55e-6, 1.0), (55.1e-6, 3.0), (1, 3.0)], instant) for instant in time]
        self.assertAlmostEqual(measure.window_mean(time, values, 50e-6), (5 + 0.2 + 3 * 44.9) / 50, delta=1e-9)
        self.assertAlmostEqual(measure.window_mean(time, values, 40e-6), 3.0, delta=1e-9)
        with self.assertRaisesRegex(measure.MeasurementError, "starts before the run"):
            measure.window_mean(time, values, 200e-6)

    def test_quantities(self):
        self.assertEqual(measure.parse_quantity("2e-5"), 2e-5)
        self.assertAlmostEqual(measure.parse_quantity("20u"), 20e-6)
        self.assertAlmostEqual(measure.parse_quantity("1m"), 1e-3)
        self.assertAlmostEqual(measure.parse_quantity("1meg"), 1e6)
        for text in ("", "abc", "1x", "nan", "inf"):
            with self.subTest(text), self.assertRaises(measure.MeasurementError):
                measure.parse_quantity(text)


class TestReference(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("\nmeasure: supply reference time", file=sys.stderr)

    def test_t_ref(self):
        self.assertAlmostEqual(measure.t_ref(1e-3, 1.8), 0.9e-3, delta=1e-12)
        self.assertAlmostEqual(measure.t_ref(1e-3, 1.98), 1e-3 * 1.62 / 1.98, delta=1e-12)
        self.assertAlmostEqual(measure.t_ref(1e-3, 1.62), 1e-3, delta=1e-12)
        self.assertAlmostEqual(measure.t_ref(20e-6, 1.5), 20e-6, delta=1e-15)


def powerup_waves(tramp=1e-3, vdd=1.8, ready=None, end=3.5e-3, supply_top=None, supply=None, cal=None, vin=None,
                  code="10110"):
    """Power-up waveforms whose figures are known.

    Ready crosses vdd/2 at 1.85 ms, vref is 1.2 V there and averages
    1.23 V over the last 50 us, the supply current averages -290 nA and
    the start-up current 0.06 nA over the last 100 us. Calibration starts at
    1.2 ms, and vref averages 1.22 V over the 50 us before it. The input
    difference averages -0.2 mV over the last 50 us, and the code ends at
    10110 after passing through 10000.
    """
    last = end - 100e-6
    middle = end - 50e-6
    supply = supply or [(0, 0), (tramp, supply_top or vdd), (1, supply_top or vdd)]
    ready = ready or [(0, 0), (1.8e-3, 0), (1.9e-3, vdd), (1, vdd)]
    vref = [(0, 0), (1.0e-3, 1.2), (1.15e-3, 1.2), (1.15e-3 + 1e-9, 1.22), (1.2e-3, 1.22), (1.2e-3 + 1e-9, 1.2),
            (1.9e-3, 1.2), (end - 200e-6, 1.23 - 100 * 175e-6), (end, 1.23 + 100 * 25e-6)]
    idd = [(0, 0), (1.0e-3, -5e-6), (last - 10e-6, -1e-6), (last - 9e-6, -300e-9), (middle, -300e-9),
           (middle + 1e-9, -280e-9), (1, -280e-9)]
    istart = [(0, 0), (0.5e-3, 20e-9), (last - 10e-6, 2e-9), (last - 9e-6, 0.1e-9), (middle, 0.1e-9),
              (middle + 1e-9, 0.02e-9), (1, 0.02e-9)]
    cal = cal or [(0, 0), (1.199e-3, 0), (1.201e-3, vdd), (1.6e-3, vdd), (1.602e-3, 0), (1, 0)]
    vin = vin or [(0, 0), (middle, 1e-3), (middle + 1e-9, -0.3e-3), (end - 25e-6, -0.3e-3), (end - 25e-6 + 1e-9, -0.1e-3),
                  (1, -0.1e-3)]
    bits = [[(0, vdd if index == 0 else 0), (1.5e-3, vdd if index == 0 else 0),
             (1.5e-3 + 20e-9, vdd if bit == "1" else 0), (1, vdd if bit == "1" else 0)] for index, bit in enumerate(code)]
    waves = (supply, vref, ready, idd, istart, cal, vin, *bits)
    time = grid(end, 10e-6, [(last, middle, 0.1e-6)], waves)
    columns = [[pwl(points, instant) for instant in time] for points in waves]
    return time, columns


class TestPowerup(Folder):
    @classmethod
    def setUpClass(cls):
        print("\nmeasure: powerup", file=sys.stderr)

    def measure(self, tramp=1e-3, vdd=1.8, extra=(), **options):
        time, columns = powerup_waves(tramp, vdd, **options)
        write_wrdata(self.path / "powerup.txt", time, columns)
        return run_cli("powerup", self.path / "powerup.txt", "--tramp", tramp, "--vdd", vdd, *extra)

    def test_known_answer(self):
        figures = self.figures(self.measure())
        self.assertAlmostEqual(figures["t_ref_ms"], 0.9, delta=1e-6)
        self.assertAlmostEqual(figures["t_ready_ms"], 0.95, delta=1e-4)
        self.assertAlmostEqual(figures["vref_v"], 1.23, delta=1e-5)
        self.assertAlmostEqual(figures["vref_error_pct"], 0.03 / 1.23 * 100, delta=1e-3)
        self.assertAlmostEqual(figures["idd_ready_na"], 290.0, delta=0.01)
        self.assertAlmostEqual(figures["istart_na"], 0.06, delta=1e-4)
        self.assertAlmostEqual(figures["residual_mv"], 0.2, delta=1e-4)
        self.assertEqual(figures["code"], 22)

    def test_residual_and_code(self):
        # The residual takes either sign of the input difference, and the code is read MSB first
        positive = [(0, 0.45e-3), (1, 0.45e-3)]
        figures = self.figures(self.measure(vin=positive, code="01001"))
        self.assertAlmostEqual(figures["residual_mv"], 0.45, delta=1e-6)
        self.assertEqual(figures["code"], 9)
        figures = self.figures(self.measure(vin=[(0, -0.45e-3), (1, -0.45e-3)], code="10010"))
        self.assertAlmostEqual(figures["residual_mv"], 0.45, delta=1e-6)
        self.assertEqual(figures["code"], 18)

        # A trim line left between the logic levels is no code
        time, columns = powerup_waves()
        columns[9] = [0.9] * len(time)
        write_wrdata(self.path / "middle.txt", time, columns)
        self.assertFails(run_cli("powerup", self.path / "middle.txt", "--tramp", 1e-3, "--vdd", 1.8),
                         "between the logic levels")

    def test_slow_corner_never_crosses(self):
        # Behind the source resistance the supply stops short of 1.62 V
        ready = [(0, 0), (1.9e-3, 0), (2.0e-3, 1.62), (1, 1.62)]
        figures = self.figures(self.measure(vdd=1.62, ready=ready, supply_top=1.6195))
        self.assertAlmostEqual(figures["t_ref_ms"], 1.0, delta=1e-6)
        self.assertAlmostEqual(figures["t_ready_ms"], 0.95, delta=1e-4)

    def test_fast_corner_and_short_ramp(self):
        ready = [(0, 0), (1.75e-3, 0), (1.85e-3, 1.98), (1, 1.98)]
        figures = self.figures(self.measure(vdd=1.98, ready=ready))
        self.assertAlmostEqual(figures["t_ready_ms"], 1.8 - 1.62 / 1.98, delta=1e-4)
        figures = self.figures(self.measure(tramp=20e-6))
        self.assertAlmostEqual(figures["t_ready_ms"], 1.85 - 0.018, delta=1e-4)

    def test_first_rise_wins(self):
        # Rise, fall, rise: the fall and the later rise must be ignored
        ready = [(0, 0), (1.2e-3, 0), (1.21e-3, 1.8), (1.3e-3, 1.8), (1.31e-3, 0), (1.8e-3, 0), (1.9e-3, 1.8), (1, 1.8)]
        figures = self.figures(self.measure(ready=ready))
        self.assertAlmostEqual(figures["t_ready_ms"], 1.205 - 0.9, delta=1e-4)

    def test_ready_never_rises(self):
        # The settled figures stay, and the two that need ready are left out
        for ready in ([(0, 0), (1, 0)], [(0, 0), (1.8e-3, 0), (1.9e-3, 0.85), (1, 0.85)], [(0, 1.8), (1, 1.8)]):
            figures = self.figures(self.measure(ready=ready))
            self.assertNotIn("t_ready_ms", figures)
            self.assertNotIn("vref_error_pct", figures)
            self.assertAlmostEqual(figures["vref_v"], 1.23, delta=1e-5)

    def test_raw_vref(self):
        figures = self.figures(self.measure(extra=("--raw",)))
        self.assertAlmostEqual(figures["vref_raw_v"], 1.22, delta=1e-5)
        self.assertAlmostEqual(figures["vref_v"], 1.23, delta=1e-5)
        self.assertNotIn("vref_raw_v", self.figures(self.measure()))
        self.assertFails(self.measure(extra=("--raw",), cal=[(0, 0), (1, 0)]), "never rises")

    def test_restart(self):
        # The supply falls to 0.6 V and rises again from 1.4 ms, reaching 1.8 V at 1.42 ms
        supply = [(0, 0), (1e-3, 1.8), (1.3e-3, 1.8), (1.32e-3, 0.6), (1.4e-3, 0.6), (1.42e-3, 1.8), (1, 1.8)]
        ready = [(0, 0), (1.0e-3, 0), (1.01e-3, 1.8), (1.31e-3, 1.8), (1.311e-3, 0), (2.4e-3, 0), (2.5e-3, 1.8), (1, 1.8)]
        figures = self.figures(self.measure(tramp=20e-6, supply=supply, ready=ready, extra=("--restart", "1.4m", "--low", 0.6)))
        reference = 1.4e-3 + 20e-6 * 1.02 / 1.2
        self.assertAlmostEqual(figures["t_ref_ms"], reference * 1e3, delta=1e-6)
        self.assertAlmostEqual(figures["t_ready_ms"], (2.45e-3 - reference) * 1e3, delta=1e-4)
        figures = self.figures(self.measure(tramp=20e-6, supply=supply, ready=ready))
        self.assertAlmostEqual(figures["t_ready_ms"], (1.005e-3 - 18e-6) * 1e3, delta=1e-4)
        self.assertFails(self.measure(tramp=20e-6, supply=supply, ready=ready, extra=("--restart", "9m", "--low", 0.6)), "outside")
        self.assertFails(self.measure(tramp=20e-6, supply=supply, ready=ready, extra=("--low", 0.6)), "restart")
        self.assertFails(self.measure(tramp=20e-6, supply=supply, ready=ready, extra=("--restart", "1.4m", "--low", 2)), "does not rise")

    def test_ready_too_late(self):
        # The run ends 140 us and then 160 us after ready
        late = [(0, 0), (3.359e-3, 0), (3.361e-3, 1.8), (1, 1.8)]
        self.assertFails(self.measure(ready=late), "less than 150 us")
        in_time = [(0, 0), (3.339e-3, 0), (3.341e-3, 1.8), (1, 1.8)]
        self.assertAlmostEqual(self.figures(self.measure(ready=in_time))["t_ready_ms"], 3.34 - 0.9, delta=1e-4)

    def test_bad_input(self):
        self.assertFails(run_cli("powerup", self.path / "none.txt", "--tramp", 1e-3, "--vdd", 1.8), "cannot read")
        (self.path / "empty.txt").write_text("")
        self.assertFails(run_cli("powerup", self.path / "empty.txt", "--tramp", 1e-3, "--vdd", 1.8), "fewer than 2")
        time, columns = powerup_waves()
        write_wrdata(self.path / "short.txt", time, columns[:5])
        self.assertFails(run_cli("powerup", self.path / "short.txt", "--tramp", 1e-3, "--vdd", 1.8), "columns")
        write_wrdata(self.path / "good.txt", time, columns)
        self.assertFails(run_cli("powerup", self.path / "good.txt", "--tramp", "abc", "--vdd", 1.8), "abc")
        self.assertFails(run_cli("powerup", self.path / "good.txt", "--tramp", 1e-3, "--vdd", 0), "vdd")

    def test_nan_in_data(self):
        time, columns = powerup_waves()
        columns[1][len(time) // 2] = math.nan
        write_wrdata(self.path / "nan.txt", time, columns)
        self.assertFails(run_cli("powerup", self.path / "nan.txt", "--tramp", 1e-3, "--vdd", 1.8), "not finite")


def startup_waves(current, end=300e-6):
    """A start-up run whose vref averages 1.23 V over the last 50 us."""
    vref = [(0, 0), (50e-6, 1.2), (end - 200e-6, 1.23 - 100 * 175e-6), (end, 1.23 + 100 * 25e-6)]
    time = grid(end, 1e-6, corners=[current, vref])
    return time, [[pwl(current, instant) for instant in time], [pwl(vref, instant) for instant in time]]


class TestStartup(Folder):
    # Settled at 44 nA against I0 = 40 nA, so the band is 39.6 to 48.4 nA
    I0 = 40e-9

    @classmethod
    def setUpClass(cls):
        print("\nmeasure: startup", file=sys.stderr)

    def measure(self, current, tramp=20e-6, vdd=1.8, end=300e-6, i0=None):
        time, columns = startup_waves(current, end)
        write_wrdata(self.path / "startup.txt", time, columns)
        return run_cli("startup", self.path / "startup.txt", "--tramp", tramp, "--vdd", vdd, "--i0", i0 or self.I0)

    def test_known_answer(self):
        # Enters the band at 56 us, 38 us after the 18 us reference
        current = [(0, 0), (20e-6, 0), (60e-6, 44e-9), (1, 44e-9)]
        figures = self.figures(self.measure(current))
        self.assertAlmostEqual(figures["t_ref_us"], 18.0, delta=1e-6)
        self.assertAlmostEqual(figures["t_start_us"], 38.0, delta=0.01)
        self.assertAlmostEqual(figures["icore_ratio"], 1.1, delta=1e-6)
        self.assertAlmostEqual(figures["vref_end_v"], 1.23, delta=1e-5)

    def test_sign_of_current(self):
        current = [(0, 0), (20e-6, 0), (60e-6, -44e-9), (1, -44e-9)]
        figures = self.figures(self.measure(current))
        self.assertAlmostEqual(figures["t_start_us"], 38.0, delta=0.01)
        self.assertAlmostEqual(figures["icore_ratio"], 1.1, delta=1e-6)

    def test_settled_before_reference(self):
        # On the 1 ms ramp the band is reached at 0.79 ms, before t_ref = 0.9 ms
        current = [(0, 0), (0.7e-3, 0), (0.8e-3, 44e-9), (1, 44e-9)]
        figures = self.figures(self.measure(current, tramp=1e-3, end=1.5e-3))
        self.assertEqual(figures["t_start_us"], 0.0)
        self.assertAlmostEqual(figures["t_ref_us"], 900.0, delta=1e-6)

    def test_overshoot_from_below(self):
        # First entry at 33.2 us, out at 36.1 us, back in through 48.4 nA at 89 us
        current = [(0, 0), (20e-6, 0), (40e-6, 60e-9), (60e-6, 60e-9), (100e-6, 44e-9), (1, 44e-9)]
        figures = self.figures(self.measure(current))
        self.assertAlmostEqual(figures["t_start_us"], 89.0 - 18.0, delta=0.01)

    def test_overshoot_from_above(self):
        # A latched start: down through the band near 50 us, back in through 39.6 nA at 112.67 us
        current = [(0, 2e-6), (30e-6, 2e-6), (50e-6, 20e-9), (80e-6, 20e-9), (120e-6, 44e-9), (1, 44e-9)]
        figures = self.figures(self.measure(current))
        self.assertAlmostEqual(figures["t_start_us"], 80 + 40 * 19.6 / 24 - 18, delta=0.01)

    def test_slow_corner(self):
        current = [(0, 0), (1.0e-3, 0), (1.1e-3, 44e-9), (1, 44e-9)]
        figures = self.figures(self.measure(current, tramp=1e-3, vdd=1.62, end=1.5e-3))
        self.assertAlmostEqual(figures["t_start_us"], 90.0, delta=0.01)

    def unsettled(self, result):
        figures = self.figures(result)
        self.assertNotIn("t_start_us", figures)
        self.assertIn("not printed", result.stderr)
        return figures

    def test_still_outside_at_end(self):
        current = [(0, 0), (250e-6, 0), (300e-6, 100e-9)]
        self.assertAlmostEqual(self.unsettled(self.measure(current))["icore_ratio"], 1.25, delta=1e-3)

    def test_never_enters(self):
        time = grid(300e-6, 1e-6)
        current = [88e-9 * (index % 2) for index in range(len(time))]
        write_wrdata(self.path / "square.txt", time, [current, [1.2] * len(time)])
        self.unsettled(run_cli("startup", self.path / "square.txt", "--tramp", 20e-6, "--vdd", 1.8, "--i0", self.I0))

    def test_wrong_working_point(self):
        # Settled and steady, but at half or twice the expected current
        for level, ratio in ((20e-9, 0.5), (80e-9, 2.0)):
            current = [(0, 0), (20e-6, 0), (60e-6, level), (1, level)]
            self.assertAlmostEqual(self.unsettled(self.measure(current))["icore_ratio"], ratio, delta=1e-6)

    def test_dead_core(self):
        self.assertEqual(self.unsettled(self.measure([(0, 0), (1, 0)]))["icore_ratio"], 0.0)

    def test_bad_input(self):
        self.assertFails(run_cli("startup", self.path / "none.txt", "--tramp", 20e-6, "--vdd", 1.8, "--i0", 40e-9),
                         "cannot read")
        self.assertFails(self.measure([(0, 0), (1, 44e-9)], end=40e-6), "starts before the run")
        self.assertFails(self.measure([(0, 44e-9), (1, 44e-9)], i0=-40e-9), "i0")
        (self.path / "text.txt").write_text(" 0 0 0 1.2\n 1e-6 4e-8 1e-6 garbage\n")
        self.assertFails(run_cli("startup", self.path / "text.txt", "--tramp", 20e-6, "--vdd", 1.8, "--i0", 40e-9),
                         "not a row of numbers")


class TestRails(Folder):
    """The supply ramps to 1.8 V in 20 us, and the run lasts 300 us."""

    SUPPLY = [(0, 0), (20e-6, 1.8), (1, 1.8)]
    CALM = [(0, 0), (20e-6, 0.9), (1, 0.9)]

    @classmethod
    def setUpClass(cls):
        print("\nmeasure: rail excursion", file=sys.stderr)

    def write(self, nodes, name="rails.txt", end=300e-6):
        corners = [self.SUPPLY, *nodes]
        time = grid(end, 1e-6, corners=corners)
        write_wrdata(self.path / name, time, [[pwl(points, instant) for instant in time] for points in corners],
                     single=True)
        return self.path / name

    def excursion(self, nodes, after=20e-6):
        return measure.rail_excursion(*measure.read_rails(self.write(nodes)), after)

    def test_inside_the_rails(self):
        self.assertEqual(self.excursion([self.CALM, [(0, 0), (1, 1.8)]]), 0.0)

    def test_above_and_below(self):
        above = [(0, 0), (100e-6, 1.8), (110e-6, 2.2), (120e-6, 1.8), (1, 1.8)]
        below = [(0, 0), (150e-6, 0), (160e-6, -0.5), (170e-6, 0), (1, 0)]
        self.assertAlmostEqual(self.excursion([above]), 0.4, delta=1e-9)
        self.assertAlmostEqual(self.excursion([below]), 0.5, delta=1e-9)

        # The larger one wins in either column order
        self.assertAlmostEqual(self.excursion([above, below]), 0.5, delta=1e-9)
        self.assertAlmostEqual(self.excursion([below, above]), 0.5, delta=1e-9)
        smaller = [(0, 0), (150e-6, 0), (160e-6, -0.3), (170e-6, 0), (1, 0)]
        self.assertAlmostEqual(self.excursion([above, smaller]), 0.4, delta=1e-9)
        self.assertAlmostEqual(self.excursion([smaller, above]), 0.4, delta=1e-9)

    def test_follows_the_supply(self):
        # 1.9 V is outside a 1.8 V rail but inside a 1.98 V one
        node = [(0, 0), (100e-6, 1.9), (1, 1.9)]
        self.assertAlmostEqual(self.excursion([node]), 0.1, delta=1e-9)
        self.SUPPLY = [(0, 0), (20e-6, 1.98), (1, 1.98)]
        self.assertEqual(self.excursion([node]), 0.0)

    def test_ramp_is_not_watched(self):
        # The kick drives a node below ground during the ramp only
        ramp = [(0, 0), (5e-6, -1.0), (15e-6, 0), (1, 0.5)]
        self.assertEqual(self.excursion([ramp]), 0.0)
        self.assertAlmostEqual(self.excursion([ramp], after=0), 1.0, delta=1e-9)

    def test_command_line(self):
        time, columns = powerup_waves(tramp=20e-6, end=2.5e-3)
        write_wrdata(self.path / "powerup.txt", time, columns)
        high = [(0, 0), (1e-3, 1.8), (1.01e-3, 2.1), (1.02e-3, 1.8), (1, 1.8)]
        rails = self.write([self.CALM, high], end=2.5e-3)
        figures = self.figures(run_cli("powerup", self.path / "powerup.txt", "--tramp", 20e-6, "--vdd", 1.8,
                                       "--rails", rails))
        self.assertAlmostEqual(figures["rail_excursion_v"], 0.3, delta=1e-6)
        self.assertNotIn("rail_excursion_v", self.figures(run_cli("powerup", self.path / "powerup.txt",
                                                                  "--tramp", 20e-6, "--vdd", 1.8)))

        # The ramp itself is watched in a power-up
        dip = [(0, 0), (10e-6, -0.4), (20e-6, 0.9), (1, 0.9)]
        figures = self.figures(run_cli("powerup", self.path / "powerup.txt", "--tramp", 20e-6, "--vdd", 1.8,
                                       "--rails", self.write([dip], end=2.5e-3)))
        self.assertAlmostEqual(figures["rail_excursion_v"], 0.4, delta=1e-6)

        # A restart moves the watch to the end of the second ramp
        rails = self.write([self.CALM, high], end=2.5e-3)
        figures = self.figures(run_cli("powerup", self.path / "powerup.txt", "--tramp", 20e-6, "--vdd", 1.8,
                                       "--restart", "1.1m", "--low", 0.6, "--rails", rails))
        self.assertEqual(figures["rail_excursion_v"], 0.0)

    def test_bad_input(self):
        arguments = ("--tramp", 20e-6, "--vdd", 1.8, "--rails")
        time, columns = powerup_waves(tramp=20e-6, end=2.5e-3)
        write_wrdata(self.path / "powerup.txt", time, columns)
        self.assertFails(run_cli("powerup", self.path / "powerup.txt", *arguments, self.path / "none.txt"),
                         "cannot read")
        (self.path / "narrow.txt").write_text(" 0 1.8\n 1e-3 1.8\n")
        self.assertFails(run_cli("powerup", self.path / "powerup.txt", *arguments, self.path / "narrow.txt"),
                         "fewer than time, vdd and one watched node")
        (self.path / "text.txt").write_text(" 0 1.8 0.5\n 1e-3 1.8 x\n")
        self.assertFails(run_cli("powerup", self.path / "powerup.txt", *arguments, self.path / "text.txt"),
                         "not a row of numbers")
        (self.path / "backwards.txt").write_text(" 0 1.8 0.5\n 2e-3 1.8 0.5\n 1e-3 1.8 0.5\n")
        self.assertFails(run_cli("powerup", self.path / "powerup.txt", *arguments, self.path / "backwards.txt"),
                         "backwards")

        # A file that ends before the run has not watched all of it
        (self.path / "early.txt").write_text(" 0 0 0\n 10e-6 0.9 0.2\n")
        self.assertFails(run_cli("powerup", self.path / "powerup.txt", *arguments, self.path / "early.txt"),
                         "before the run ends")

        # A restart after the end of the watched nodes leaves nothing to watch
        (self.path / "stops.txt").write_text(" 0 0 0\n 2.5e-3 1.8 0.9\n")
        self.assertFails(run_cli("powerup", self.path / "powerup.txt", *arguments, self.path / "stops.txt",
                                 "--restart", "2.49m", "--low", 0.6), "outside the run")


class TestTempco(Folder):
    @classmethod
    def setUpClass(cls):
        print("\nmeasure: tempco", file=sys.stderr)

    def test_known_answer(self):
        self.assertAlmostEqual(measure.box_tc([0, 35, 70], [1.200, 1.210, 1.200]),
                               0.010 / (1.2033333333 * 70) * 1e6, delta=1e-3)
        self.assertAlmostEqual(measure.box_tc([-40, 0, 27, 70, 125], [1.2, 1.2, 1.2, 1.2, 1.233]),
                               0.033 / (1.2066 * 165) * 1e6, delta=1e-3)

    def test_any_order(self):
        # 0.02 V over 70 C about 1.2 V is 238.1 ppm/C
        expected = 0.02 / (1.2 * 70) * 1e6
        for temps, values in (([0, 35, 70], [1.19, 1.20, 1.21]),
                              ([0, 35, 70], [1.21, 1.20, 1.19]),
                              ([70, 0, 35], [1.21, 1.19, 1.20]),
                              ([35, 70, 0], [1.21, 1.20, 1.19])):
            with self.subTest(temps=temps, values=values):
                self.assertAlmostEqual(measure.box_tc(temps, values), expected, delta=1e-3)

    def test_coverage(self):
        for temps, words in (([10, 35, 70], "span"), ([0, 35, 60], "span"), ([0, 70, 70], "distinct"),
                             ([0, 70], "distinct")):
            with self.subTest(temps=temps), self.assertRaisesRegex(measure.MeasurementError, words):
                measure.box_tc(temps, [1.2] * len(temps))
        with self.assertRaisesRegex(measure.MeasurementError, "values"):
            measure.box_tc([0, 35, 70], [1.2, 1.2])
        with self.assertRaisesRegex(measure.MeasurementError, "finite"):
            measure.box_tc([0, 35, 70], [1.2, math.nan, 1.2])

    def test_command(self):
        # A dc temp sweep written by wrdata, bowed by 5 mV at 35 C
        temps = list(range(0, 75, 5))
        values = [1.225 + 5e-3 * (1 - ((temp - 35) / 35) ** 2) for temp in temps]
        write_wrdata(self.path / "tempco.txt", temps, [values])
        figures = self.figures(run_cli("tempco", self.path / "tempco.txt"))
        mean = sum(values) / len(values)
        self.assertAlmostEqual(figures["tc_ppm"], 5e-3 / (mean * 70) * 1e6, delta=1e-3)
        self.assertAlmostEqual(figures["tc_ppm"], 58.16, delta=0.01)

    def test_bad_input(self):
        self.assertFails(run_cli("tempco", self.path / "none.txt"), "cannot read")
        (self.path / "three.txt").write_text(" 0 1.2 0\n 35 1.2 35\n 70 1.2 70\n")
        self.assertFails(run_cli("tempco", self.path / "three.txt"), "not 2")
        (self.path / "narrow.txt").write_text(" 20 1.2\n 35 1.21\n 50 1.2\n")
        self.assertFails(run_cli("tempco", self.path / "narrow.txt"), "span")
        (self.path / "text.txt").write_text(" 0 1.2\n 35 failed\n 70 1.2\n")
        self.assertFails(run_cli("tempco", self.path / "text.txt"), "not a row of numbers")


def sag_waves(dip=(-2e-3, 1e-3), code_before="10001", code_after=None, ready_drop=False, end=4.7e-3):
    """Sag waveforms whose figures are known.

    Vref is 1.225 V before the sag at 1.4 ms, moves by the first of dip at
    2.0 ms and by the second at 4.0 ms, and sits 0.5 mV low over the floor
    window that ends at 3.4 ms. The code is code_before until 4.5 ms and
    code_after from then on.
    """
    vtop = 1.8
    low, high = dip
    supply = [(0, 0), (20e-6, vtop), (1.4e-3, vtop), (2.4e-3, 1.4), (3.4e-3, 1.4), (4.4e-3, vtop), (1, vtop)]
    vref = [(0, 0), (0.5e-3, 1.225), (1.4e-3, 1.225), (2.0e-3, 1.225 + low), (2.4e-3, 1.2245), (3.4e-3, 1.2245),
            (4.0e-3, 1.225 + high), (4.5e-3, 1.225), (1, 1.225)]
    ready = [(0, 0), (1.0e-3, 0), (1.0e-3 + 20e-9, vtop), (1, vtop)]
    if ready_drop:
        ready = ready[:-1] + [(3.0e-3, vtop), (3.0e-3 + 20e-9, 0), (3.1e-3, 0), (3.1e-3 + 20e-9, vtop), (1, vtop)]
    code_after = code_after or code_before
    bits = [[(0, 0), (4.5e-3, vtop if before == "1" else 0), (4.5e-3 + 20e-9, vtop if after == "1" else 0),
             (1, vtop if after == "1" else 0)] for before, after in zip(code_before, code_after)]
    for points, before in zip(bits, code_before):
        points[0] = (0, vtop if before == "1" else 0)
    waves = (supply, vref, ready, *bits)
    time = grid(end, 10e-6, [], waves)
    return time, [[pwl(points, instant) for instant in time] for points in waves]


class TestSag(Folder):
    @classmethod
    def setUpClass(cls):
        print("\nmeasure: sag", file=sys.stderr)

    def measure(self, **options):
        time, columns = sag_waves(**options)
        write_wrdata(self.path / "sag.txt", time, columns)
        return run_cli("sag", self.path / "sag.txt", "--tsag", "1.4m", "--tfloor", "3.4m", "--vtop", 1.8)

    def test_known_answer(self):
        figures = self.figures(self.measure())
        self.assertAlmostEqual(figures["vref_before_v"], 1.225, delta=1e-9)
        self.assertAlmostEqual(figures["vref_shift_mv"], 2.0, delta=1e-4)
        self.assertAlmostEqual(figures["floor_shift_mv"], 0.5, delta=1e-4)
        self.assertAlmostEqual(figures["ready_min_frac"], 1.0, delta=1e-9)
        self.assertEqual(figures["code_before"], 17)
        self.assertEqual(figures["code_change"], 0)

    def test_larger_departure_wins(self):
        # The larger departure counts whether it is below or above, first or last
        for dip, expected in (((-2e-3, 1e-3), 2.0), ((-1e-3, 2.5e-3), 2.5), ((3e-3, -1e-3), 3.0), ((1e-3, -3.5e-3), 3.5)):
            with self.subTest(dip=dip):
                self.assertAlmostEqual(self.figures(self.measure(dip=dip))["vref_shift_mv"], expected, delta=1e-4)

    def test_ready_and_code(self):
        figures = self.figures(self.measure(ready_drop=True))
        self.assertAlmostEqual(figures["ready_min_frac"], 0.0, delta=1e-9)
        figures = self.figures(self.measure(code_before="10001", code_after="10011"))
        self.assertEqual(figures["code_change"], 2)
        figures = self.figures(self.measure(code_before="10011", code_after="10001"))
        self.assertEqual(figures["code_change"], 2)

    def test_bad_input(self):
        self.assertFails(run_cli("sag", self.path / "none.txt", "--tsag", "1.4m", "--tfloor", "3.4m", "--vtop", 1.8),
                         "cannot read")
        time, columns = sag_waves()
        write_wrdata(self.path / "short.txt", time, columns[:5])
        self.assertFails(run_cli("sag", self.path / "short.txt", "--tsag", "1.4m", "--tfloor", "3.4m", "--vtop", 1.8),
                         "columns")
        write_wrdata(self.path / "sag.txt", time, columns)
        self.assertFails(run_cli("sag", self.path / "sag.txt", "--tsag", "1.4m", "--tfloor", "5m", "--vtop", 1.8),
                         "not inside the run")
        self.assertFails(run_cli("sag", self.path / "sag.txt", "--tsag", "0.9m", "--tfloor", "3.4m", "--vtop", 1.8),
                         "ready is low")


if __name__ == "__main__":
    unittest.main(verbosity=2)

"""Tests of the loop-gain measurement."""

import cmath
import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import loopgain  # noqa: E402

CASE = ROOT / "tests/cases/loopgain/two_pole.sp"


def analytic_margin(gm, r1, c1, r2, c2, r3):
    """Phase margin of gm r1 / (1 + s r1 c1) times the divider r2 into r3 || c2, by bisection."""

    def ratio(frequency):
        s = 2j * math.pi * frequency
        load = r3 / (1 + s * r3 * c2)
        return gm * r1 / (1 + s * r1 * c1) * load / (r2 + load)

    low, high = 1.0, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(ratio(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(ratio(low)))


def simulate(folder, **values):
    names = dict(gm=1e-4, r1=1e5, c1=1e-9, r2=1e4, c2=1e-9, r3=2e4) | values
    text = CASE.read_text().replace(".param gm=1e-4 r1=1e5 c1=1e-9 r2=1e4 c2=1e-9 r3=2e4 ai=1",
                                    ".param " + " ".join(f"{name}={value}" for name, value in names.items()))
    (Path(folder) / "deck.sp").write_text(text)
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, check=True, capture_output=True,
                   env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    return names


class LoopGain(unittest.TestCase):
    def measure(self, **values):
        with tempfile.TemporaryDirectory() as folder:
            names = simulate(folder, **values)
            runs = loopgain.read_runs(f"{folder}/voltage.txt", f"{folder}/current.txt")
            return loopgain.phase_margin(loopgain.return_ratio(*runs)), names

    def test_known_margins(self):
        print("loopgain: two known loops, one with the second pole moved tenfold")
        for values in ({}, {"c2": 1e-10}, {"r3": 5e3, "gm": 3e-4}):
            (margin, unity, dc_gain), names = self.measure(**values)
            expected = analytic_margin(**{key: names[key] for key in ("gm", "r1", "c1", "r2", "c2", "r3")})
            self.assertAlmostEqual(margin, expected, delta=0.5, msg=str(values))
            self.assertAlmostEqual(dc_gain, 20 * math.log10(names["gm"] * names["r1"] * names["r3"] / (names["r2"] + names["r3"])), delta=0.05)

    def test_positive_feedback_fails(self):
        print("loopgain: positive feedback must fail")
        with self.assertRaises(loopgain.MeasureError):
            self.measure(gm=-1e-4)

    def test_no_crossing_fails(self):
        print("loopgain: a loop gain under 1 must fail")
        with self.assertRaises(loopgain.MeasureError):
            self.measure(gm=1e-6)

    def test_missing_and_garbled_input_fail(self):
        print("loopgain: missing and garbled files must fail")
        with tempfile.TemporaryDirectory() as folder:
            simulate(folder)
            with self.assertRaises(loopgain.MeasureError):
                loopgain.read_runs(f"{folder}/voltage.txt", f"{folder}/absent.txt")
            garbled = Path(folder) / "garbled.txt"
            garbled.write_text((Path(folder) / "current.txt").read_text().replace("e", "x", 3))
            with self.assertRaises(loopgain.MeasureError):
                loopgain.read_runs(f"{folder}/voltage.txt", str(garbled))
            short = Path(folder) / "short.txt"
            short.write_text("\n".join(line.rsplit(None, 1)[0] for line in (Path(folder) / "current.txt").read_text().split("\n") if line.strip()))
            with self.assertRaises(loopgain.MeasureError):
                loopgain.read_runs(f"{folder}/voltage.txt", str(short))
            self.assertEqual(loopgain.main([f"{folder}/voltage.txt", f"{folder}/absent.txt"]), 1)


if __name__ == "__main__":
    unittest.main()

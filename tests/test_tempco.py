"""Tests of the calibration read-out and the tempco command."""

import os
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402
import deckrun  # noqa: E402
import trimstep  # noqa: E402


def levels(bits, vdd=1.8, high=None):
    high = vdd if high is None else high
    return {f"trim{4 - index}": high if bit == "1" else 0.0 for index, bit in enumerate(bits)}


def assert_refused_outside_signoff(test, script):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / script)], capture_output=True, text=True,
                          env=environment, timeout=60)
    test.assertNotEqual(done.returncode, 0)
    test.assertIn("error:", done.stderr)
    test.assertIn("run this through signoff", done.stderr)
    test.assertEqual(done.stdout.strip(), "")


class CodeReadout(unittest.TestCase):
    def test_known_codes(self):
        print("measure: codes read MSB first from trim4")
        self.assertEqual(measure.code_from_levels(levels("10110"), 1.8), 22)
        self.assertEqual(measure.code_from_levels(levels("01101"), 1.8), 13)
        self.assertEqual(measure.code_from_levels(levels("00001"), 1.62), 1)
        self.assertEqual(measure.code_from_levels(levels("10000"), 1.98), 16)
        self.assertEqual(measure.code_from_levels(levels("11111", 1.98, 1.7), 1.98), 31)

    def test_undecided_level_fails(self):
        print("measure: a level near mid-supply must fail")
        middle = levels("10110") | {"trim2": 0.9}
        with self.assertRaises(measure.MeasurementError):
            measure.code_from_levels(middle, 1.8)
        with self.assertRaises(KeyError):
            measure.code_from_levels({"trim4": 1.8}, 1.8)

    def test_outside_signoff_fails(self):
        print("tempco: the command must fail without the sign-off environment")
        assert_refused_outside_signoff(self, "bench/tempco.py")


class StepDrift(unittest.TestCase):
    def test_known_answer(self):
        print("trimstep: drift against the step at 27 C")
        self.assertAlmostEqual(trimstep.largest_drift({0: 0.357e-3, 27: 0.350e-3, 70: 0.343e-3}), 0.02, places=9)

        # The larger change wins whichever side it is on
        self.assertAlmostEqual(trimstep.largest_drift({0: 0.364e-3, 27: 0.350e-3, 70: 0.343e-3}), 0.04, places=9)
        self.assertAlmostEqual(trimstep.largest_drift({0: 0.357e-3, 27: 0.350e-3, 70: 0.336e-3}), 0.04, places=9)

    def test_bad_steps_fail(self):
        print("trimstep: a missing or wrong-signed step must fail")
        for steps in ({0: 0.35e-3, 70: 0.35e-3}, {0: 0.35e-3, 27: -0.35e-3, 70: 0.35e-3},
                      {0: 0.35e-3, 27: 0.0, 70: 0.35e-3}, {10: 0.35e-3, 27: 0.35e-3, 70: 0.35e-3},
                      {0: 0.35e-3, 27: 0.35e-3}):
            with self.assertRaises(deckrun.RunError):
                trimstep.largest_drift(steps)

    def test_outside_signoff_fails(self):
        print("trimstep: the command must fail without the sign-off environment")
        assert_refused_outside_signoff(self, "bench/trimstep.py")


class HeldPoint(unittest.TestCase):
    SEEDS = {"vg": 0.83, "va": 0.64, "vb": 0.6401, "vref": 1.22, "nbias": 0.5, "itn": 0.88, "itp": 0.87,
             "aout": 0.83, "cs": 0.21}

    def test_seeded_deck(self):
        print("deckrun: a seeded point sets every seed node and measures 100 to 150 us")
        body = deckrun.deck_body(ROOT / "bench/tempco_point.sp", deckrun.seeded_start(self.SEEDS))
        nodeset = next(line for line in body.split("\n") if line.startswith(".nodeset"))
        for name, node in deckrun.SEEDS.items():
            self.assertIn(f"v({node})={self.SEEDS[name]:.6g}", nodeset)
        self.assertIn("v(xlt.vb)=0.6401 ", nodeset)
        self.assertIn(".tran 0.2u 150u 0 1u", body)
        self.assertNotIn("500u", body)
        self.assertEqual(body.count("from=100u to=150u"), body.count("meas tran"))

    def test_cold_deck_unchanged(self):
        print("deckrun: a cold point keeps its ramp and its window at 450 to 500 us")
        body = deckrun.deck_body(ROOT / "bench/tempco_point.sp", [])
        self.assertNotIn(".nodeset", body)
        self.assertEqual(body.count("from=450u to=500u"), body.count("meas tran"))

    def test_missing_seed_fails(self):
        print("deckrun: seeds without vg must fail")
        seeds = dict(self.SEEDS)
        del seeds["vg"]
        with self.assertRaises(KeyError):
            deckrun.seeded_start(seeds)


if __name__ == "__main__":
    unittest.main()

"""Tests of the model fit and the model command."""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tests"))
import model  # noqa: E402
from test_tempco import assert_refused_outside_signoff  # noqa: E402

# Circuit behind the synthetic points
VREF_BAL = 1.2250
TC1 = 8e-6
TC2 = -8e-7
LINE = 4e-4
LINE2 = -6e-3
GAIN = -10.5
SIGN = -1.0
OFFSET = 0.4e-3
OFFSET_TC = 2e-6
OFFSET_LINE = 1.5e-3
OFFSET_LINE2 = -2e-3
WEIGHTS = (0.36e-3, 0.71e-3, 1.43e-3, 2.86e-3, 5.80e-3)


def synthetic_points(corner_temp, corner_vdd):
    """Held points of a circuit that follows the model's equations exactly, with vb - va of the sign given."""
    def point(temperature, code, vdd):
        dac = sum(WEIGHTS[bit] for bit in range(5) if code >> bit & 1) - WEIGHTS[4]
        supply = vdd - corner_vdd
        error = OFFSET + OFFSET_TC * (temperature - model.T0) + OFFSET_LINE * supply + OFFSET_LINE2 * supply ** 2 + dac
        vref = (VREF_BAL + TC1 * (temperature - model.T0) + TC2 * (temperature - model.T0) ** 2
                + LINE * supply + LINE2 * supply ** 2 + GAIN * error)
        return {"vref": vref, "vin": SIGN * error, "excursion": 0.0}

    keys = {(temperature, model.MID_CODE, corner_vdd) for temperature in model.TEMPERATURES}
    keys |= {(corner_temp, code, corner_vdd) for code in model.HELD_CODES}
    keys |= {(corner_temp, model.MID_CODE, vdd) for vdd in model.SUPPLIES}
    return {key: point(*key) for key in keys}


class Quadratic(unittest.TestCase):
    def test_known_parabola(self):
        print("model: value, slope and curvature of a parabola about 27 C")
        points = [(x, 1.0 + 2e-3 * (x - 27) - 5e-6 * (x - 27) ** 2) for x in (70, 0, 27)]
        value, slope, curvature = model.quadratic(points, 27.0)
        self.assertAlmostEqual(value, 1.0, places=12)
        self.assertAlmostEqual(slope, 2e-3, places=12)
        self.assertAlmostEqual(curvature, -5e-6, places=12)

    def test_wrong_count_fails(self):
        print("model: a parabola from two points must fail")
        with self.assertRaises(model.ModelError):
            model.quadratic([(0, 1.0), (70, 1.1)], 27.0)


class Fit(unittest.TestCase):
    def test_recovers_parameters(self):
        print("model: the fit gives back the parameters of an exact circuit at each corner")
        for corner_temp, corner_vdd in ((27, 1.8), (0, 1.62), (70, 1.98)):
            parameters = model.fit(synthetic_points(corner_temp, corner_vdd), corner_temp, corner_vdd, 60e-6)
            self.assertAlmostEqual(parameters["VDD0"], corner_vdd)
            self.assertAlmostEqual(parameters["VREF_BAL"], VREF_BAL, places=9)
            self.assertAlmostEqual(parameters["TC1"], TC1, places=12)
            self.assertAlmostEqual(parameters["TC2"], TC2, places=12)
            self.assertAlmostEqual(parameters["LINE"], LINE, places=9)
            self.assertAlmostEqual(parameters["LINE2"], LINE2, places=9)
            self.assertAlmostEqual(parameters["OFFSET_LINE"], OFFSET_LINE, places=12)
            self.assertAlmostEqual(parameters["OFFSET_LINE2"], OFFSET_LINE2, places=12)
            self.assertEqual(parameters["VDD_ON"], model.FLOOR)
            self.assertAlmostEqual(parameters["GAIN"], GAIN, places=6)
            self.assertAlmostEqual(parameters["OFFSET"], OFFSET, places=12)
            self.assertAlmostEqual(parameters["OFFSET_TC"], OFFSET_TC, places=12)
            for bit, weight in enumerate(WEIGHTS):
                self.assertAlmostEqual(parameters[f"WEIGHT{bit}"], weight, places=12)
            self.assertEqual(parameters["T_START"], 60e-6)

    def test_start_from_floor(self):
        print("model: the start time moves to the ramp's pass through the floor")
        # 20 us to 1.8 V passes 1.62 V at 18 us and 1.4 V at 15.56 us
        self.assertAlmostEqual(model.start_from_floor(60e-6, 1.8), 60e-6 + 18e-6 - 20e-6 * 1.4 / 1.8, places=12)
        # At 1.62 V the reference is the ramp's end
        self.assertAlmostEqual(model.start_from_floor(60e-6, 1.62), 60e-6 + 20e-6 - 20e-6 * 1.4 / 1.62, places=12)
        with self.assertRaises(model.ModelError):
            model.start_from_floor(60e-6, 1.4)

    def test_reset_threshold(self):
        print("model: reset releases at 1.55 V, and below the floor for a power-up to the extended range")
        self.assertEqual(model.reset_threshold(1.8), 1.55)
        self.assertEqual(model.reset_threshold(1.62), 1.55)
        self.assertAlmostEqual(model.reset_threshold(1.5), model.FLOOR - 0.05, places=12)
        self.assertLess(model.reset_threshold(model.FLOOR), model.FLOOR)

    def test_reach(self):
        print("model: the trim reach is the smaller side")
        parameters = {f"WEIGHT{bit}": weight for bit, weight in enumerate(WEIGHTS)}
        self.assertAlmostEqual(model.trim_reach(parameters), sum(WEIGHTS[:4]), places=12)
        parameters["WEIGHT4"] = 2.9e-3
        self.assertAlmostEqual(model.trim_reach(parameters), 2.9e-3, places=12)

    def test_short_msb(self):
        print("model: a top bit of half its weight shows as half the reach below mid-scale")
        points = synthetic_points(27, 1.8)
        for key in [key for key in points if key[1] == 15]:
            points[key]["vin"] += SIGN * WEIGHTS[4] / 2
        parameters = model.fit(points, 27, 1.8, 60e-6)
        self.assertAlmostEqual(parameters["WEIGHT4"], WEIGHTS[4] / 2, places=12)
        self.assertAlmostEqual(model.trim_reach(parameters) * 1e3, 2.9, places=9)

    def test_dead_bit_fails(self):
        print("model: a bit 3 that moves nothing must fail")
        points = synthetic_points(27, 1.8)
        points[(27, 24, 1.8)] = dict(points[(27, model.MID_CODE, 1.8)])
        with self.assertRaises(model.ModelError):
            model.fit(points, 27, 1.8, 60e-6)

    def test_outside_signoff_fails(self):
        print("model: the command must fail without the sign-off environment")
        assert_refused_outside_signoff(self, "bench/model.py")


class Reach(unittest.TestCase):
    def test_weights_of_held_codes(self):
        print("reach: the bit weights of the held codes alone, in both signs of vb - va")
        for sign in (1.0, -1.0):
            points = synthetic_points(27, 1.8)
            held = {code: dict(points[(27, code, 1.8)], vin=sign * SIGN * points[(27, code, 1.8)]["vin"])
                    for code in model.HELD_CODES}
            found_sign, weights = model.bit_weights(held)
            self.assertEqual(found_sign, sign)
            for weight, expected in zip(weights, WEIGHTS):
                self.assertAlmostEqual(weight, expected, places=12)

    def test_dead_bit_fails(self):
        print("reach: held points in which bit 3 moves nothing must fail")
        points = synthetic_points(27, 1.8)
        held = {code: points[(27, code, 1.8)] for code in model.HELD_CODES}
        held[24] = dict(held[model.MID_CODE])
        with self.assertRaises(model.ModelError):
            model.bit_weights(held)

    def test_outside_signoff_fails(self):
        print("reach: the command must fail without the sign-off environment")
        assert_refused_outside_signoff(self, "bench/reach.py")


if __name__ == "__main__":
    unittest.main()

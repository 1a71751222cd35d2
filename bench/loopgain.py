#!/usr/bin/env python3
"""Loop gain from a two-run injection, and the phase margin."""

import argparse
import cmath
import math
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


def read_runs(voltage_path, current_path):
    """Rows of (frequency, v(x), i(vi)) from two wrdata files of the same sweep."""
    runs = []
    for path in (voltage_path, current_path):
        rows = []
        try:
            lines = Path(path).read_text().split("\n")
        except OSError as error:
            raise MeasureError(f"cannot read {path}: {error}")
        for number, line in enumerate(lines, 1):
            if not line.strip():
                continue
            words = line.split()
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}")
            if len(values) != 5 or not all(map(math.isfinite, values)):
                raise MeasureError(f"{path}:{number}: expected frequency and two complex values, got {len(values)} numbers")
            rows.append((values[0], complex(values[1], values[2]), complex(values[3], values[4])))
        if len(rows) < 3:
            raise MeasureError(f"{path}: {len(rows)} rows, too few for a sweep")
        runs.append(rows)
    if [row[0] for row in runs[0]] != [row[0] for row in runs[1]]:
        raise MeasureError("the two runs have different frequencies")
    return runs


def return_ratio(voltage_run, current_run):
    """T at each frequency.

    The driving side of the break is node x, with a series source vi from x to the loaded side and a
    shunt current into x. The driving side is taken as v(x) = H v(y) - Z_L i and the loaded side as
    i = v(y) / Z_R, with i the current from x across the break. The two runs give H and Z_L, and
    T = -H Z_R / (Z_L + Z_R). ngspice gives i(vi) as the current into the source's first node, which is the
    loaded side, so i = -i(vi).
    """
    result = []
    for (frequency, vx1, source1), (_, vx2, source2) in zip(voltage_run, current_run):
        i1, i2 = -source1, -source2
        a11, a12, a21, a22 = vx1 + 1, -i1, vx2, 1 - i2
        determinant = a11 * a22 - a12 * a21
        if i1 == 0 or determinant == 0:
            raise MeasureError(f"the injections are singular at {frequency:g} Hz")
        gain = (vx1 * a22 - a12 * vx2) / determinant
        z_left = (a11 * vx2 - vx1 * a21) / determinant
        z_right = (vx1 + 1) / i1
        result.append((frequency, -gain * z_right / (z_left + z_right)))
    return result


def unwrapped_phase(ratio):
    """Phase of each point in degrees, kept continuous from the first point."""
    phases, previous = [], None
    for _, value in ratio:
        angle = math.degrees(cmath.phase(value))
        if previous is not None:
            angle += 360 * round((previous - angle) / 360)
        phases.append(angle)
        previous = angle
    return phases


def phase_margin(ratio):
    """Phase margin in degrees, unity-gain frequency and DC gain in dB, at the first downward unity crossing."""
    frequency0, t0 = ratio[0]
    if abs(t0) <= 1:
        raise MeasureError(f"the loop gain at {frequency0:g} Hz is {abs(t0):.3g}, not above 1")
    if t0.real <= 0:
        raise MeasureError(f"the loop gain at {frequency0:g} Hz has phase {math.degrees(cmath.phase(t0)):.1f} deg, so the feedback is not negative")
    unwrapped = unwrapped_phase(ratio)
    for k in range(1, len(ratio)):
        high, low = abs(ratio[k - 1][1]), abs(ratio[k][1])
        if high >= 1 > low:
            share = math.log(high) / (math.log(high) - math.log(low))
            f_low, f_high = math.log(ratio[k - 1][0]), math.log(ratio[k][0])
            unity = math.exp(f_low + share * (f_high - f_low))
            angle = unwrapped[k - 1] + share * (unwrapped[k] - unwrapped[k - 1])
            return 180 + angle, unity, 20 * math.log10(abs(t0))
    raise MeasureError("the loop gain never falls through 1 in the sweep")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("voltage_run")
    parser.add_argument("current_run")
    options = parser.parse_args(argv)
    try:
        margin, unity, dc_gain = phase_margin(return_ratio(*read_runs(options.voltage_run, options.current_run)))
    except MeasureError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    print(f"pm_deg = {margin:.3f}")
    print(f"f_unity_hz = {unity:.6g}")
    print(f"t0_db = {dc_gain:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

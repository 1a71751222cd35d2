#!/usr/bin/env python3
"""Vref at the supply floor with the code held from a calibration at 1.8 V, resistor TC restored."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deckrun  # noqa: E402
import measure  # noqa: E402
import restore_tc  # noqa: E402

CALIBRATION_SUPPLY = 1.8


def floor_supply():
    text = os.environ.get("SIGNOFF_VFLOOR")
    if text is None:
        raise deckrun.RunError("the floor supply is not set: give the row at = {vfloor = ...}")
    value = float(text)
    if not 1.0 <= value < CALIBRATION_SUPPLY:
        raise deckrun.RunError(f"a floor of {value:g} V is not below the calibration supply of {CALIBRATION_SUPPLY:g} V")
    return value


def main():
    settings = deckrun.environment()
    floor = floor_supply()
    folder = Path(settings["dir"])
    netlist = Path(settings["netlist"]).read_text()
    temperature = float(settings["temp"])

    # Calibrate at 1.8 V, whatever the corner's supply
    code, worst = deckrun.calibrate(folder, settings | {"vdd": f"{CALIBRATION_SUPPLY:g}"}, netlist)
    print(f"floor: {settings['corner']} calibrated at {CALIBRATION_SUPPLY:g} V to code {code:05b}", flush=True)

    # Hold the code at 1.8 V and at the floor
    top = deckrun.hold(folder, settings, netlist, temperature, code, CALIBRATION_SUPPLY)
    low = deckrun.hold(folder, settings, netlist, temperature, code, floor)
    worst = max(worst, top["excursion"], low["excursion"])
    print(f"floor: vref {top['vref']:.6f} V at {CALIBRATION_SUPPLY:g} V, {low['vref']:.6f} V at {floor:g} V", flush=True)

    print(f"code = {code}")
    print(f"vref_top_v = {top['vref']:.6f}")
    print(f"vref_floor_v = {low['vref']:.6f}")
    print(f"floor_shift_mv = {abs(low['vref'] - top['vref']) * 1e3:.4f}")
    print(f"vin_shift_mv = {(low['vin'] - top['vin']) * 1e3:.4f}")
    print(f"output_ratio_top = {top['output']:.5f}")
    print(f"output_ratio_floor = {low['output']:.5f}")
    print(f"bias_ratio_top = {top['bias']:.4f}")
    print(f"bias_ratio_floor = {low['bias']:.4f}")
    print(f"rail_excursion_v = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (deckrun.RunError, measure.MeasurementError, restore_tc.RestoreError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Calibrated temperature coefficient, with the resistor TC restored at every temperature."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deckrun  # noqa: E402
import measure  # noqa: E402
import restore_tc  # noqa: E402

TEMPERATURES = [0, 10, 20, 30, 40, 50, 60, 70]


def main():
    settings = deckrun.environment()
    folder = Path(settings["dir"])
    netlist = Path(settings["netlist"]).read_text()

    # Calibrate at the corner
    code, worst = deckrun.calibrate(folder, settings, netlist)
    print(f"tempco: {settings['corner']} calibrated to code {code:05b}, rail excursion {worst:.3g} V", flush=True)

    # Hold the code over temperature
    values = []
    chain = deckrun.hold_chain(folder, settings, netlist, [(temperature, code, None) for temperature in TEMPERATURES])
    for temperature, point in zip(TEMPERATURES, chain):
        values.append(point["vref"])
        worst = max(worst, point["excursion"])
        print(f"tempco: {temperature} C vref {point['vref']:.6f} V", flush=True)

    print(f"code = {code}")
    print(f"rail_excursion_v = {worst:.4f}")
    print(f"vref_27_v = {measure.value_at(TEMPERATURES, values, 27):.6f}")
    print(f"tc_ppm = {measure.box_tc(TEMPERATURES, values):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (deckrun.RunError, measure.MeasurementError, restore_tc.RestoreError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

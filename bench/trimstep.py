#!/usr/bin/env python3
"""Trim step at the amplifier input over temperature, with the resistor TC restored."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import restore_tc  # noqa: E402
import deckrun  # noqa: E402

TEMPERATURES = [0, 27, 70]
CODES = (15, 17)


def largest_drift(steps):
    """Largest relative change of the step against the one at 27 C, as a fraction."""
    reference = steps.get(27)
    if reference is None or not reference > 0:
        raise deckrun.RunError(f"the step at 27 C is {reference!r}, not a positive number of volts")
    if len(steps) < 3 or min(steps) > 0 or max(steps) < 70:
        raise deckrun.RunError(f"the steps cover {sorted(steps)} C, not 0, 27 and 70 C")
    return max(abs(step / reference - 1) for step in steps.values())


def main():
    settings = deckrun.environment()
    folder = Path(settings["dir"])
    netlist = Path(settings["netlist"]).read_text()

    # Take the mid-scale step at each temperature
    # The loop forces vb - va to cancel the whole offset, so two codes apart it moves by two steps.
    steps = {}
    worst = 0.0
    chain = deckrun.hold_chain(folder, settings, netlist,
                               [(temperature, code, None) for temperature in TEMPERATURES for code in CODES])
    for temperature in TEMPERATURES:
        low, high = next(chain), next(chain)
        steps[temperature] = (high["vin"] - low["vin"]) / (CODES[1] - CODES[0])
        worst = max(worst, low["excursion"], high["excursion"])
        print(f"trimstep: {temperature} C step {steps[temperature] * 1e3:.4f} mV", flush=True)

    # Compare with the step at 27 C
    drift = largest_drift(steps)
    print(f"step_27_mv = {steps[27] * 1e3:.5f}")
    print(f"step_drift_pct = {drift * 100:.4f}")
    print(f"rail_excursion_v = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (deckrun.RunError, measure.MeasurementError, restore_tc.RestoreError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

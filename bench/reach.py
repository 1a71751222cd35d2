#!/usr/bin/env python3
"""Trim reach of the model's DAC from the held codes that its bit weights come from."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deckrun  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import restore_tc  # noqa: E402


def main():
    settings = deckrun.environment()
    folder = Path(settings["dir"])
    netlist = Path(settings["netlist"]).read_text()
    temperature = round(float(settings["temp"]))

    # Hold the codes about mid-scale
    # These are the runs from which the model bench takes its bit weights, at the corner's own
    # temperature and supply, so the reach below is the model's.
    held, worst = {}, 0.0
    chain = deckrun.hold_chain(folder, settings, netlist, [(temperature, code, None) for code in model.HELD_CODES])
    for code, point in zip(model.HELD_CODES, chain):
        held[code] = point
        worst = max(worst, point["excursion"])
        print(f"reach: code {code:2d}: vb - va {point['vin'] * 1e3:+.4f} mV", flush=True)

    # Weigh the bits as the model's fit does
    _, weights = model.bit_weights(held)
    for bit, weight in enumerate(weights):
        print(f"weight{bit}_mv = {weight * 1e3:.5f}")
    print(f"trim_reach_mv = {model.trim_reach({f'WEIGHT{bit}': weight for bit, weight in enumerate(weights)}) * 1e3:.5f}")
    print(f"rail_excursion_v = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, deckrun.RunError, measure.MeasurementError, restore_tc.RestoreError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Resistor TC effect on the supply current, start-up and loop."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopgain  # noqa: E402
import measure  # noqa: E402
import restore_tc  # noqa: E402
import deckrun  # noqa: E402

ROOT = deckrun.ROOT
TRAMP = 20e-6
VARIANTS = ("plain", "restored")


def netlists(settings):
    """The sign-off netlist as it stands and with every res_xhigh_po length scaled for the corner's temperature."""
    plain = Path(settings["netlist"]).read_text()
    restored, count = restore_tc.restore(plain, float(settings["temp"]), settings["sheet"])
    if count == 0:
        raise deckrun.RunError("the netlist holds no res_xhigh_po")
    return {"plain": plain, "restored": restored}


def run(folder, settings, bench, variant, netlist, outputs, params):
    """Run one bench deck on one netlist, with its output files renamed for the variant."""
    name = f"{bench}_{variant}"
    (folder / f"cells_{name}.spice").write_text(netlist)
    replace = [(f"wrdata {output}", f"wrdata {Path(output).stem}_{variant}.txt") for output in outputs]
    body = deckrun.deck_body(ROOT / f"bench/{bench}.sp", replace)
    print(f"tc_effect: {bench} with the netlist {variant}", flush=True)
    return deckrun.simulate(folder, name, [f'.include "{settings["header"]}"', f'.include "cells_{name}.spice"',
                                          deckrun.top_level(), body, *params, f".param vdd={settings['vdd']}"])


def check_guards(what, vref, ratio=None):
    """Refuse a run whose core sits in the zero or latched state."""
    low, high = deckrun.GUARD_RATIO
    if ratio is not None and not low <= ratio <= high:
        raise deckrun.RunError(f"{what}: the drop ratio is {ratio:.3g}, outside {low:g} to {high:g}")
    low, high = deckrun.GUARD_VREF
    if not low <= vref <= high:
        raise deckrun.RunError(f"{what}: vref is {vref:.4g} V, outside {low:g} to {high:g} V")


def loop(folder, settings, variant, netlist):
    log = run(folder, settings, "loop", variant, netlist, ["voltage.txt", "current.txt"], [])
    check_guards(f"loop, {variant}", deckrun.printed(log, "vref_op_v"), deckrun.printed(log, "icore_ratio"))
    runs = loopgain.read_runs(folder / f"voltage_{variant}.txt", folder / f"current_{variant}.txt")
    margin, unity, _ = loopgain.phase_margin(loopgain.return_ratio(*runs))
    return {"pm_deg": margin, "f_unity_hz": unity}


def startup(folder, settings, variant, netlist):
    # Start from C1 at half supply on the 20 us ramp, the hardest start in the nominal runs
    run(folder, settings, "startup", variant, netlist, ["startup.txt", "rails.txt"], [".param tramp=20u cstart=0.5"])
    data = measure.read_wrdata(folder / f"startup_{variant}.txt", measure.STARTUP_COLUMNS)
    figures = measure.measure_startup(data, TRAMP, float(settings["vdd"]), 1.0)
    check_guards(f"startup, {variant}", figures["vref_end_v"], figures["icore_ratio"])
    if "t_start_us" not in figures:
        raise deckrun.RunError(f"startup, {variant}: the core current never settled in its band")
    return {"t_start_us": figures["t_start_us"]}


def powerup(folder, settings, variant, netlist):
    run(folder, settings, "powerup", variant, netlist, ["powerup.txt", "rails.txt"], [".param tramp=20u cstart=0"])
    data = measure.read_wrdata(folder / f"powerup_{variant}.txt", measure.POWERUP_COLUMNS)
    figures = measure.measure_powerup(data, TRAMP, float(settings["vdd"]))
    if "t_ready_ms" not in figures:
        raise deckrun.RunError(f"powerup, {variant}: ready never rose")
    check_guards(f"powerup, {variant}", figures["vref_v"])
    return {"idd_na": figures["idd_ready_na"], "vref_v": figures["vref_v"], "code": figures["code"]}


def report(name, unit, plain, restored, relative):
    """Print both figures and their difference, in the figure's unit or in percent."""
    print(f"{name}_{unit} = {plain:.6g}")
    print(f"{name}_restored_{unit} = {restored:.6g}")
    if relative:
        print(f"{name}_change_pct = {(restored / plain - 1) * 100:.4f}")
    else:
        print(f"{name}_change_{unit} = {restored - plain:.6g}")


def main():
    settings = deckrun.environment()
    folder = Path(settings["dir"])
    sources = netlists(settings)
    factor = restore_tc.body_factor(float(settings["temp"]), settings["sheet"])
    print(f"tc_effect: {settings['corner']} at {float(settings['temp']):g} C, body factor {factor:.6f}", flush=True)

    # Run each bench on both netlists
    results = {variant: {} for variant in VARIANTS}
    for bench in (loop, startup, powerup):
        for variant in VARIANTS:
            results[variant].update(bench(folder, settings, variant, sources[variant]))
        print(f"tc_effect: {bench.__name__} done", flush=True)

    # Print both and the change
    plain, restored = results["plain"], results["restored"]
    print(f"body_factor = {factor:.6f}")
    report("idd", "na", plain["idd_na"], restored["idd_na"], True)
    report("t_start", "us", plain["t_start_us"], restored["t_start_us"], False)
    report("pm", "deg", plain["pm_deg"], restored["pm_deg"], False)
    report("f_unity", "hz", plain["f_unity_hz"], restored["f_unity_hz"], False)
    print(f"f_unity_change_pct = {(restored['f_unity_hz'] / plain['f_unity_hz'] - 1) * 100:.4f}")
    report("vref", "v", plain["vref_v"], restored["vref_v"], False)
    print(f"code = {plain['code']}")
    print(f"code_restored = {restored['code']}")


if __name__ == "__main__":
    try:
        main()
    except (deckrun.RunError, measure.MeasurementError, loopgain.MeasureError, restore_tc.RestoreError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

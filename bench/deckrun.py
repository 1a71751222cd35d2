#!/usr/bin/env python3
"""Runs of the sign-off netlist: a calibration with the logic, and settled points with the code held."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import restore_tc  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
GUARD_RATIO = (0.7, 1.4)
GUARD_VREF = (1.1, 1.35)
SEEDS = {"vg": "xlt.vg", "va": "xlt.va", "vb": "xlt.vb", "vref": "vref", "nbias": "xlt.nbias", "itn": "xlt.itn",
         "itp": "xlt.itp", "aout": "xlt.aout", "cs": "xlt.xamp.cs"}
PROBLEM = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|"
                     r"Unable to open|Undefined parameter", re.IGNORECASE | re.MULTILINE)


class RunError(Exception):
    pass


def environment():
    settings = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in ("dir", "header", "netlist", "vdd", "temp", "corner")}
    if None in settings.values():
        raise RunError("run this through signoff, which sets SIGNOFF_DIR, _HEADER, _NETLIST, _VDD, _TEMP and _CORNER")
    settings["sheet"] = restore_tc.sheet_resistance(settings["header"])
    return settings


def top_level():
    """The lowtide subcircuit alone, since the cells come from the sign-off netlist."""
    text = (ROOT / "ip/lowtide.spice").read_text()
    match = re.search(r"(?ms)^\.subckt lowtide\b.*?^\.ends\b[^\n]*", text)
    if not match:
        raise RunError("ip/lowtide.spice has no .subckt lowtide")
    return match[0]


def deck_body(path, replace):
    """A bench deck without its title and includes, with some lines swapped."""
    lines = Path(path).read_text().replace("$ROOT", str(ROOT)).split("\n")[1:]
    text = "\n".join(line for line in lines if not line.lower().startswith(".include") and line.strip().lower() != ".end")
    for old, new in replace:
        if old not in text:
            raise RunError(f"{path} no longer holds {old!r}")
        text = text.replace(old, new)
    return text


def simulate(folder, name, parts):
    deck = folder / f"{name}.sp"
    (folder / "rails.txt").unlink(missing_ok=True)
    deck.write_text(f"* Lowtide {name}\n" + "\n".join(parts) + "\n.end\n")
    print(f"{Path(sys.argv[0]).stem}: running {deck.name}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or PROBLEM.search(log):
        problem = PROBLEM.search(log)
        raise RunError(f"ngspice failed in {deck.name}: {problem[0] if problem else f'exit code {done.returncode}'}")
    return log


def excursion(folder):
    """Rail excursion of the watched nodes over the whole of the run that just ended."""
    time, vdd, nodes = measure.read_rails(folder / "rails.txt")
    return measure.rail_excursion(time, vdd, nodes, time[0])


def printed(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise RunError(f"the run printed {name} {len(found)} times, not once")
    return float(found[0])


def calibrate(folder, settings, netlist):
    """Run the power-up with the logic at the corner and return the code that it holds after ready."""
    scaled, count = restore_tc.restore(netlist, float(settings["temp"]), settings["sheet"])
    if count == 0:
        raise RunError("the netlist holds no res_xhigh_po")
    (folder / "cells_cal.spice").write_text(scaled)
    # Stop one clock period after ready, because the code is held from then on
    body = deck_body(ROOT / "bench/powerup.sp", [
        ("let tend = time[last] + 160u", "let tend = time[last] + 10u"),
        ("wrdata powerup.txt v(vdd) v(vref) v(ready) i(vsup) i(vstartgnd) v(cal) v(xlt.vb)-v(xlt.va) "
         "v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)",
         "wrdata code.txt v(ready) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)")])
    simulate(folder, "calibrate", [f'.include "{settings["header"]}"', '.include "cells_cal.spice"', top_level(), body,
                                   ".param tramp=20u cstart=0", f".param vdd={settings['vdd']}"])
    data = measure.read_wrdata(folder / "code.txt", ["ready", "trim4", "trim3", "trim2", "trim1", "trim0"])
    vdd = float(settings["vdd"])
    if data["ready"][-1] < vdd / 2:
        raise RunError("ready never rose in the calibration run")
    return measure.code_from_levels({name: values[-1] for name, values in data.items()}, vdd), excursion(folder)


def seeded_start(seeds):
    """Deck changes that start a held point from an operating point seeded with a settled point's nodes."""
    nodeset = " ".join(f"v({node})={seeds[name]:.6g}" for name, node in SEEDS.items())
    return [(".tran 0.2u 500u 0 1u", f".nodeset {nodeset}\n.tran 0.2u 150u 0 1u"),
            ("from=450u to=500u", "from=100u to=150u")]


def hold(folder, settings, netlist, temperature, code, vdd=None, seeds=None):
    """Power up with the code held and the resistor TC restored, and return the settled point.

    With seeds, the nodes of a settled point nearby, the run starts from an operating point instead.
    A seeded run that lands outside the working point is run again from a cold start.
    """
    scaled, _ = restore_tc.restore(netlist, temperature, settings["sheet"])
    name = f"point_{temperature}_{code}" + ("" if vdd is None else f"_{vdd:g}v")
    (folder / f"cells_{name}.spice").write_text(scaled)
    parts = [f'.include "{settings["header"]}"', f".temp {temperature}", f'.include "cells_{name}.spice"', top_level(),
             deck_body(ROOT / "bench/tempco_point.sp", [] if seeds is None else seeded_start(seeds)),
             f".param vdd={settings['vdd'] if vdd is None else vdd} code={code}"]
    if seeds is not None:
        parts.append(".param vstart={vdd}")
    try:
        log = simulate(folder, name, parts)
        ratio, vref = printed(log, "icore_ratio"), printed(log, "vref_op_v")
        if not GUARD_RATIO[0] <= ratio <= GUARD_RATIO[1] or not GUARD_VREF[0] <= vref <= GUARD_VREF[1]:
            raise RunError(f"at {temperature} C and code {code} the core is not at its working point "
                           f"(drop ratio {ratio:.3g}, vref {vref:.4g} V)")
    except RunError as error:
        if seeds is None:
            raise
        print(f"{Path(sys.argv[0]).stem}: the seeded start failed ({error}), so the point starts cold", flush=True)
        return hold(folder, settings, netlist, temperature, code, vdd)
    return {"vref": vref, "vin": printed(log, "vin_op_v"), "bias": printed(log, "ibias_ratio"),
            "output": printed(log, "output_ratio"), "excursion": excursion(folder),
            "seeds": {name: printed(log, f"seed_{name}") for name in SEEDS}}


def hold_chain(folder, settings, netlist, points):
    """Settled points for (temperature, code, vdd) in order, each after the first seeded by the one before it."""
    seeds = None
    for temperature, code, vdd in points:
        point = hold(folder, settings, netlist, temperature, code, vdd, seeds)
        seeds = point["seeds"]
        yield point

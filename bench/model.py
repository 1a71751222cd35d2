#!/usr/bin/env python3
"""Behavioural model fitted to block runs at one corner, and its settled Vref against the transistors."""

import json
import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import restore_tc  # noqa: E402
import deckrun  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
T0 = 27.0
TEMPERATURES = (0, 27, 70)
FLOOR = 1.4
SUPPLIES = (1.62, 1.8, 1.98)
CHECKS = ((35, 1.7), (50, 1.5))
MID_CODE = 16
LOW_BITS = (17, 18, 20, 24)
HELD_CODES = (15, MID_CODE) + LOW_BITS
TRAMP = 20e-6
HALF_STEP = 0.5
MODEL_SOURCES = ("model/lowtide.sv", "rtl/lt_cal.sv")
PRINTED = re.compile(r"(?m)^model_(\w+)\s*=\s*(\S+)$")


class ModelError(Exception):
    pass


def quadratic(points, centre):
    """Value, slope and curvature at centre of the parabola through three (x, y) points."""
    if len(points) != 3:
        raise ModelError(f"a parabola needs three points, not {len(points)}")
    (x0, y0), (x1, y1), (x2, y2) = sorted(points)
    slope01 = (y1 - y0) / (x1 - x0)
    slope12 = (y2 - y1) / (x2 - x1)
    curvature = (slope12 - slope01) / (x2 - x0)
    slope = slope01 + curvature * (2 * centre - x0 - x1)
    value = y0 + slope01 * (centre - x0) + curvature * (centre - x0) * (centre - x1)
    return value, slope, curvature


def bit_weights(held):
    """Sign of the input error against vb - va, and the five bit weights, from the held codes' points."""
    # Orient the error so that it rises with the code
    # The loop cancels the net input error, so vb - va in a held run is that error with its sign turned.
    rise = held[LOW_BITS[-1]]["vin"] - held[MID_CODE]["vin"]
    if rise == 0:
        raise ModelError("bit 3 moves vb - va by nothing")
    sign = 1.0 if rise > 0 else -1.0

    # Weigh each bit about mid-scale, where calibration ends
    # The top bit's weight makes the step from 01111 to 10000 the one that was run, so the
    # lower half takes the upper half's bit weights.
    weights = [sign * (held[code]["vin"] - held[MID_CODE]["vin"]) for code in LOW_BITS]
    weights.append(sign * (held[MID_CODE]["vin"] - held[15]["vin"]) + sum(weights))
    return sign, weights


def fit(points, corner_temp, corner_vdd, t_start):
    """Model parameters from held-code points keyed by (temperature, code, vdd)."""
    held = {code: points[(corner_temp, code, corner_vdd)] for code in HELD_CODES}
    sign, weights = bit_weights(held)

    # Take the gain from vref against the error over the held codes
    errors = [sign * point["vin"] for point in held.values()]
    vrefs = [point["vref"] for point in held.values()]
    mean_error, mean_vref = sum(errors) / len(errors), sum(vrefs) / len(vrefs)
    spread = sum((error - mean_error) ** 2 for error in errors)
    if spread == 0:
        raise ModelError("the bit runs give one error only, so no gain can be fitted")
    gain = sum((error - mean_error) * (vref - mean_vref) for error, vref in zip(errors, vrefs)) / spread

    # Remove the error from vref at mid-scale over temperature and supply
    def balanced(point):
        return point["vref"] - gain * sign * point["vin"]

    over_temperature = [(temperature, balanced(points[(temperature, MID_CODE, corner_vdd)])) for temperature in TEMPERATURES]
    vref_bal, tc1, tc2 = quadratic(over_temperature, T0)
    over_supply = [(vdd, balanced(points[(corner_temp, MID_CODE, vdd)])) for vdd in SUPPLIES]
    _, line, line2 = quadratic(over_supply, corner_vdd)
    offsets = [(temperature, sign * points[(temperature, MID_CODE, corner_vdd)]["vin"]) for temperature in TEMPERATURES]
    offset, offset_tc, _ = quadratic(offsets, T0)
    offsets = [(vdd, sign * points[(corner_temp, MID_CODE, vdd)]["vin"]) for vdd in SUPPLIES]
    _, offset_line, offset_line2 = quadratic(offsets, corner_vdd)

    return {
        "T0": T0, "VDD0": corner_vdd,
        "VREF_BAL": vref_bal, "TC1": tc1, "TC2": tc2,
        "LINE": line, "LINE2": line2,
        "GAIN": gain,
        **{f"WEIGHT{bit}": weight for bit, weight in enumerate(weights)},
        "OFFSET": offset, "OFFSET_TC": offset_tc, "OFFSET_LINE": offset_line, "OFFSET_LINE2": offset_line2,
        "HALF_STEP": HALF_STEP,
        "VDD_ON": FLOOR, "T_START": t_start,
    }


def trim_reach(parameters):
    """Smaller of the DAC's reach below and above code 10000, in volts at the amplifier input."""
    weights = [parameters[f"WEIGHT{bit}"] for bit in range(5)]
    return min(weights[4], sum(weights[:4]))


def reset_threshold(vdd):
    """Power-on reset threshold of a power-up to vdd: 1.55 V, or below the floor for the extended range."""
    return 1.55 if vdd > 1.55 else FLOOR - 0.05


def restored_run(folder, settings, netlist, bench, temperature=None, vdd=None):
    """Run a bench deck on the 20 us ramp with C1 empty and the resistor TC restored, at the corner by default."""
    temperature = float(settings["temp"]) if temperature is None else temperature
    vdd = float(settings["vdd"]) if vdd is None else vdd
    scaled, count = restore_tc.restore(netlist, temperature, settings["sheet"])
    if count == 0:
        raise ModelError("the netlist holds no res_xhigh_po")
    name = f"{bench}_{temperature:g}c_{vdd:g}v"
    (folder / f"cells_{name}.spice").write_text(scaled)
    deckrun.simulate(folder, name, [f'.include "{settings["header"]}"', f".temp {temperature:g}",
                                    f'.include "cells_{name}.spice"', deckrun.top_level(),
                                    deckrun.deck_body(ROOT / f"bench/{bench}.sp", []),
                                    f".param tramp={TRAMP:g} cstart=0", f".param vdd={vdd:g} vpor={reset_threshold(vdd):g}"])


def transistor_run(folder, settings, netlist, temperature=None, vdd=None):
    """Power up with the logic and the resistor TC restored, and return the power-up figures."""
    vdd = float(settings["vdd"]) if vdd is None else vdd
    restored_run(folder, settings, netlist, "powerup", temperature, vdd)
    data = measure.read_wrdata(folder / "powerup.txt", measure.POWERUP_COLUMNS)
    figures = measure.measure_powerup(data, TRAMP, vdd)
    if "t_ready_ms" not in figures:
        raise ModelError("ready never rose in the transistor power-up")
    return figures


def startup_run(folder, settings, netlist):
    """Core start-up time after the supply crosses 1.62 V, logic held in reset, resistor TC restored."""
    restored_run(folder, settings, netlist, "startup")
    data = measure.read_wrdata(folder / "startup.txt", measure.STARTUP_COLUMNS)
    vdd = float(settings["vdd"])
    figures = measure.measure_startup(data, TRAMP, vdd, 1.0)
    if "t_start_us" not in figures:
        raise ModelError("the core did not start in the start-up run")
    return start_from_floor(figures["t_start_us"] * 1e-6, vdd)


def start_from_floor(t_start, vdd):
    """A start time counted from the 1.62 V reference, counted instead from the 20 us ramp's pass through the floor."""
    if not vdd > FLOOR:
        raise ModelError(f"a ramp to {vdd:g} V never passes the floor of {FLOOR:g} V")
    return t_start + measure.t_ref(TRAMP, vdd) - TRAMP * FLOOR / vdd


def model_top(parameters, vdd, temperature):
    """Testbench that powers the model up at the corner and prints its settled figures."""
    overrides = ",\n".join(f"      .{name}({value!r})" for name, value in parameters.items())
    release = TRAMP * min(1.0, reset_threshold(vdd) / vdd) + 50e-6
    return f"""// Lowtide model at one corner
// Written by bench/model.py with the parameters fitted in this run folder.

`timescale 1ns / 1ps

module model_run;
  real vdd = 0.0;
  real vref;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic ready, cal;
  logic [4:0] trim;
  real ready_time = -1.0;
  real sum = 0.0;
  integer count = 0;

  lowtide #(
{overrides}
  ) dut (
      .vdd, .temperature({float(temperature)!r}), .clk, .rst_n, .vref, .ready, .cal, .trim
  );

  // Ramp the supply
  initial begin
    for (int step = 1; step <= 200; step++) begin
      #({TRAMP * 1e9 / 200:.6f});
      vdd = {vdd!r} * step / 200.0;
    end
  end

  // Run the clock and release reset
  always #5000 clk = !clk;

  initial begin
    #({release * 1e9:.3f});
    rst_n = 1'b1;
  end

  // Note when ready rises
  always @(posedge ready) ready_time = $realtime;

  // Average vref over the last 50 us
  initial begin
    #2250000;
    repeat (50) begin
      #1000;
      sum = sum + vref;
      count = count + 1;
    end
    if (ready_time < 0.0) $display("model_ready = 0");
    else $display("model_ready = 1");
    $display("model_t_ready_ms = %.6f", (ready_time - {TRAMP * min(1.0, 1.62 / vdd) * 1e9:.3f}) * 1.0e-6);
    $display("model_code = %0d", trim);
    $display("model_vref_v = %.7f", sum / count);
    $finish;
  end
endmodule
"""


def model_run(folder, parameters, vdd, temperature):
    """Compile and run the model in Icarus, and return what it printed."""
    (folder / "model_run.sv").write_text(model_top(parameters, vdd, temperature))
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    print("model: compiling the model in Icarus", flush=True)
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", "model_run.vvp", "model_run.sv", *sources],
                           cwd=folder, capture_output=True, text=True)
    (folder / "model_compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise ModelError(f"iverilog failed: {(build.stdout + build.stderr).strip()[-400:]}")
    print("model: running the model", flush=True)
    done = subprocess.run(["vvp", "-n", "model_run.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "model_run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"vvp failed with exit code {done.returncode}")
    found = dict(PRINTED.findall(done.stdout))
    missing = {"ready", "t_ready_ms", "code", "vref_v"} - set(found)
    if missing:
        raise ModelError(f"the model run did not print {', '.join(sorted(missing))}")
    if found["ready"] != "1":
        raise ModelError("ready never rose in the model run")
    return {name: float(value) for name, value in found.items()}


def main():
    settings = deckrun.environment()
    folder = Path(settings["dir"])
    netlist = Path(settings["netlist"]).read_text()
    corner_temp = round(float(settings["temp"]))
    corner_vdd = float(settings["vdd"])
    if corner_temp not in TEMPERATURES:
        raise ModelError(f"the corner's {corner_temp} C is not one of the fitted temperatures {TEMPERATURES}")

    # Hold codes over temperature, bits and supply
    wanted = {(temperature, MID_CODE, corner_vdd) for temperature in TEMPERATURES}
    wanted |= {(corner_temp, code, corner_vdd) for code in HELD_CODES}
    wanted |= {(corner_temp, MID_CODE, vdd) for vdd in SUPPLIES}
    points, worst = {}, 0.0
    order = sorted(wanted)
    chain = deckrun.hold_chain(folder, settings, netlist,
                               [(temperature, code, None if vdd == corner_vdd else vdd) for temperature, code, vdd in order])
    for (temperature, code, vdd), point in zip(order, chain):
        points[(temperature, code, vdd)] = point
        worst = max(worst, point["excursion"])
        print(f"model: {temperature} C, code {code:2d}, {vdd:g} V: vref {point['vref']:.6f} V, "
              f"vb - va {point['vin'] * 1e3:+.4f} mV", flush=True)

    # Time the start-up and fit
    t_start = startup_run(folder, settings, netlist)
    parameters = fit(points, corner_temp, corner_vdd, t_start)
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")
    (folder / "model_parameters.svh").write_text(
        f"// Model parameters at {settings['corner']}, written by bench/model.py\n"
        + "".join(f".{name}({value!r}),\n" for name, value in parameters.items()))
    for name, value in parameters.items():
        print(f"model: {name} = {value:.6g}", flush=True)

    # Power up the transistors and the model
    transistors = transistor_run(folder, settings, netlist)
    worst = max(worst, deckrun.excursion(folder))
    print(f"model: transistors settle at {transistors['vref_v']:.6f} V with code {transistors['code']:.0f}", flush=True)
    model = model_run(folder, parameters, corner_vdd, corner_temp)
    print(f"model: model settles at {model['vref_v']:.6f} V with code {model['code']:.0f}", flush=True)

    # Compare again where the fit took no point
    # Each check calibrates at a temperature and supply that the fit did not use, so the model's terms
    # are judged away from their own points. The 1.5 V check lies below the fitted supplies, in the
    # extended range, where the supply terms extrapolate.
    errors = []
    for temperature, vdd in CHECKS:
        checked = transistor_run(folder, settings, netlist, float(temperature), vdd)
        worst = max(worst, deckrun.excursion(folder))
        modelled = model_run(folder, parameters, vdd, temperature)
        errors.append(abs(modelled["vref_v"] - checked["vref_v"]) * 1e3)
        print(f"model: at {temperature} C and {vdd:g} V the transistors settle at {checked['vref_v']:.6f} V "
              f"(code {checked['code']:.0f}) and the model at {modelled['vref_v']:.6f} V (code {modelled['code']:.0f})",
              flush=True)

    # Compare
    for name, value in {"model_vref_v": model["vref_v"], "transistor_vref_v": transistors["vref_v"],
                        "fit_vref_error_mv": abs(model["vref_v"] - transistors["vref_v"]) * 1e3,
                        "vref_error_mv": max(errors),
                        "model_code": model["code"], "transistor_code": transistors["code"],
                        "model_t_ready_ms": model["t_ready_ms"], "transistor_t_ready_ms": transistors["t_ready_ms"],
                        "step_mv": parameters["WEIGHT0"] * 1e3,
                        "rail_excursion_v": worst}.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, deckrun.RunError, measure.MeasurementError, restore_tc.RestoreError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

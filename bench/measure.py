#!/usr/bin/env python3
# Bench measurements

import argparse
import math
import re
import sys

SUPPLY_MIN = 1.62
READY_MARGIN = 150e-6
VREF_WINDOW = 50e-6
CURRENT_WINDOW = 100e-6
SETTLED_WINDOW = 50e-6
BAND = 0.10
WORKING_RATIO = (0.7, 1.4)
TEMPCO_LOW = 0.0
TEMPCO_HIGH = 70.0

TRIM_BITS = ("trim4", "trim3", "trim2", "trim1", "trim0")
POWERUP_COLUMNS = ("vdd", "vref", "ready", "idd", "istart", "cal", "vin") + TRIM_BITS
STARTUP_COLUMNS = ("icore", "vref")
SAG_COLUMNS = ("vdd", "vref", "ready") + TRIM_BITS
BEFORE_SAG_WINDOW = 100e-6
FLOOR_WINDOW = 200e-6

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
QUANTITY = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


class MeasurementError(Exception):
    pass


def parse_quantity(text):
    match = QUANTITY.fullmatch(text.strip())
    if not match:
        raise MeasurementError(f"cannot read the number {text!r}")
    value = float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise MeasurementError(f"the number {text!r} is not finite")
    return value


# Data files

def read_rows(path):
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None

    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if not all(map(math.isfinite, row)):
            raise MeasurementError(f"{path}:{number}: holds a value that is not finite")
        if rows and len(row) != len(rows[0]):
            raise MeasurementError(f"{path}:{number}: has {len(row)} columns, the first row {len(rows[0])}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds {len(rows)} rows of data, fewer than 2")
    return rows


def read_wrdata(path, names):
    """Read an ngspice wrdata file into {"time": [...], name: [...]}.

    The default layout repeats the scale before every value column, and
    wr_singlescale writes it once. Both are accepted, and a header row
    (wr_vecnames) is refused.
    """
    names = list(names)
    if not names:
        raise MeasurementError("no column names given")
    rows = read_rows(path)

    # Pick the layout from the column count
    width = len(rows[0])
    if width == 2 * len(names):
        scales, values = range(0, width, 2), range(1, width, 2)
    elif width == len(names) + 1:
        scales, values = [0], range(1, width)
    else:
        raise MeasurementError(f"{path} has {width} columns, but {len(names)} signals ({', '.join(names)}) "
                               f"need {2 * len(names)} or {len(names) + 1}")

    # Check the scale
    for number, row in enumerate(rows, 1):
        if any(row[column] != row[0] for column in scales):
            raise MeasurementError(f"{path}: the scale columns differ in data row {number}")
        if number > 1 and row[0] < rows[number - 2][0]:
            raise MeasurementError(f"{path}: the scale goes backwards in data row {number}")
    time = [row[0] for row in rows]
    if time[-1] <= time[0]:
        raise MeasurementError(f"{path}: the scale does not advance")

    data = {"time": time}
    for name, column in zip(names, values):
        data[name] = [row[column] for row in rows]
    return data


def read_rails(path):
    """Read a wr_singlescale file of time, v(vdd) and one or more watched nodes."""
    rows = read_rows(path)
    if len(rows[0]) < 3:
        raise MeasurementError(f"{path} has {len(rows[0])} columns, fewer than time, vdd and one watched node")
    for number in range(1, len(rows)):
        if rows[number][0] < rows[number - 1][0]:
            raise MeasurementError(f"{path}: the scale goes backwards in data row {number + 1}")
    time = [row[0] for row in rows]
    vdd = [row[1] for row in rows]
    nodes = [[row[column] for row in rows] for column in range(2, len(rows[0]))]
    return time, vdd, nodes


def read_tempco(path):
    rows = read_rows(path)
    if len(rows[0]) != 2:
        raise MeasurementError(f"{path} has {len(rows[0])} columns, not 2 (temperature, vref)")
    return [row[0] for row in rows], [row[1] for row in rows]


# Waveform arithmetic

def t_ref(tramp, vdd):
    return tramp * min(1.0, SUPPLY_MIN / vdd)


def value_at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasurementError(f"time {instant:.6g} s is outside the run ({time[0]:.6g} to {time[-1]:.6g} s)")
    for index in range(1, len(time)):
        if time[index] >= instant:
            span = time[index] - time[index - 1]
            if span == 0:
                return values[index]
            fraction = (instant - time[index - 1]) / span
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def window_mean(time, values, width, end=None):
    """Time-weighted mean over the `width` seconds before end, by default the end of the run.

    The simulator's time step is uneven, so samples are integrated by the
    trapezoid rule rather than averaged.
    """
    end = time[-1] if end is None else end
    start = end - width
    if start < time[0]:
        raise MeasurementError(f"the {width:.6g} s window before {end:.6g} s starts before the run")
    area = 0.0
    previous_time, previous_value = start, value_at(time, values, start)
    for instant, value in zip(time, values):
        if instant <= start:
            continue
        if instant >= end:
            last = value_at(time, values, end)
            area += 0.5 * (last + previous_value) * (end - previous_time)
            break
        area += 0.5 * (value + previous_value) * (instant - previous_time)
        previous_time, previous_value = instant, value
    return area / width


def first_rise(time, values, threshold):
    if values[0] >= threshold:
        raise MeasurementError(f"the signal starts at {values[0]:.6g}, already above {threshold:.6g}")
    for index in range(1, len(time)):
        if values[index - 1] < threshold <= values[index]:
            fraction = (threshold - values[index - 1]) / (values[index] - values[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    raise MeasurementError(f"the signal never rises through {threshold:.6g}")


def last_entry(time, values, low, high):
    """Time at which the signal last enters [low, high] and stays there."""
    inside = [low <= value <= high for value in values]
    if not any(inside):
        raise MeasurementError(f"the signal never enters the band {low:.6g} to {high:.6g}")
    if not inside[-1]:
        raise MeasurementError(f"the signal is still outside the band {low:.6g} to {high:.6g} at the end of the run")
    outside = [index for index, flag in enumerate(inside) if not flag]
    if not outside:
        return time[0]

    # Interpolate on the edge that was crossed
    index = outside[-1]
    edge = high if values[index] > high else low
    fraction = (edge - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def code_from_levels(levels, vdd):
    """The trim code from the final levels of trim4 down to trim0. A level far from both rails is no bit."""
    code = 0
    for name in TRIM_BITS:
        level = levels[name]
        if not (level < 0.2 * vdd or level > 0.8 * vdd):
            raise MeasurementError(f"{name} ends at {level:.3g} V, between the logic levels of a {vdd:g} V supply")
        code = 2 * code + (level > 0.5 * vdd)
    return code


def rail_excursion(time, vdd, nodes, after):
    """Largest distance by which a watched node leaves the rails (vss at 0 V and vdd) from `after` on.

    A node inside the rails counts as zero, so the figure is never negative.
    """
    if not time[0] <= after < time[-1]:
        raise MeasurementError(f"the watch starts at {after:.6g} s, outside the run ({time[0]:.6g} to {time[-1]:.6g} s)")
    worst = 0.0
    for index, instant in enumerate(time):
        if instant < after:
            continue
        for node in nodes:
            worst = max(worst, node[index] - vdd[index], -node[index])
    return worst


def box_tc(temps, values):
    temps, values = list(temps), list(values)
    if len(temps) != len(values):
        raise MeasurementError(f"{len(temps)} temperatures but {len(values)} values")
    if not all(map(math.isfinite, temps + values)):
        raise MeasurementError("a temperature or value is not finite")
    if len(set(temps)) < 3:
        raise MeasurementError(f"{len(set(temps))} distinct temperatures, fewer than 3")
    if min(temps) > TEMPCO_LOW or max(temps) < TEMPCO_HIGH:
        raise MeasurementError(f"the temperatures span {min(temps):g} to {max(temps):g} C, "
                               f"not {TEMPCO_LOW:g} to {TEMPCO_HIGH:g} C")
    mean = sum(values) / len(values)
    if mean <= 0:
        raise MeasurementError(f"the mean value {mean:.6g} is not positive")
    return (max(values) - min(values)) / (mean * (max(temps) - min(temps))) * 1e6


# Measurements

def measure_powerup(data, tramp, vdd, raw=False, restart=None, low=0.0):
    """Figures of a power-up run. A run whose ready never rises still gives its settled figures.

    With restart, the supply rose again from low at that time, and ready is the first rise after it.
    """
    _check_positive(tramp=tramp, vdd=vdd)
    time = data["time"]
    if restart is None:
        if low:
            raise MeasurementError("a supply level before the restart needs the restart time")
        start, reference = 0.0, t_ref(tramp, vdd)
    else:
        if not 0 <= low < vdd:
            raise MeasurementError(f"a restart from {low:g} V does not rise to vdd = {vdd:g} V")
        if not time[0] <= restart < time[-1]:
            raise MeasurementError(f"the restart at {restart:.6g} s is outside the run")
        start, reference = restart, restart + tramp * min(1.0, (SUPPLY_MIN - low) / (vdd - low))

    # Take the settled figures
    vref = window_mean(time, data["vref"], VREF_WINDOW)
    if vref <= 0:
        raise MeasurementError(f"vref settles at {vref:.6g} V, which is not positive")
    figures = {
        "t_ref_ms": reference * 1e3,
        "vref_v": vref,
        "idd_ready_na": abs(window_mean(time, data["idd"], CURRENT_WINDOW)) * 1e9,
        "istart_na": abs(window_mean(time, data["istart"], CURRENT_WINDOW)) * 1e9,
        "residual_mv": abs(window_mean(time, data["vin"], VREF_WINDOW)) * 1e3,
        "code": code_from_levels({name: data[name][-1] for name in TRIM_BITS}, vdd),
    }

    # Take vref before calibration
    if raw:
        calibrating = first_rise(time, data["cal"], vdd / 2)
        figures["vref_raw_v"] = window_mean(time, data["vref"], VREF_WINDOW, calibrating)

    # Find ready and check the windows sit after it
    later = [index for index, instant in enumerate(time) if instant >= start]
    try:
        ready = first_rise([time[index] for index in later], [data["ready"][index] for index in later], vdd / 2)
    except MeasurementError as error:
        print(f"note: ready: {error}, so t_ready_ms and vref_error_pct are not printed", file=sys.stderr)
        return figures
    if time[-1] - ready < READY_MARGIN:
        raise MeasurementError(f"the run ends {(time[-1] - ready) * 1e6:.1f} us after ready, "
                               f"less than {READY_MARGIN * 1e6:.0f} us")
    figures["t_ready_ms"] = (ready - reference) * 1e3
    figures["vref_error_pct"] = abs(value_at(time, data["vref"], ready) - vref) / vref * 100
    return figures


def measure_startup(data, tramp, vdd, i0):
    """Start-up time and guards. A core that never settles gives its guards and no start-up time."""
    _check_positive(tramp=tramp, vdd=vdd, i0=i0)
    time = data["time"]
    reference = t_ref(tramp, vdd)
    settled = window_mean(time, data["icore"], SETTLED_WINDOW)
    figures = {
        "t_ref_us": reference * 1e6,
        "icore_ratio": abs(settled) / i0,
        "vref_end_v": window_mean(time, data["vref"], SETTLED_WINDOW),
    }

    # Center the band on the settled current, whatever its sign
    # A core that settles away from its working point has not started, however steady it is.
    half_width = BAND * abs(settled)
    try:
        if not WORKING_RATIO[0] <= figures["icore_ratio"] <= WORKING_RATIO[1]:
            raise MeasurementError(f"the settled current is {figures['icore_ratio']:.3g} of the expected one, "
                                   f"outside {WORKING_RATIO[0]:g} to {WORKING_RATIO[1]:g}")
        entry = last_entry(time, data["icore"], settled - half_width, settled + half_width)
    except MeasurementError as error:
        print(f"note: core current: {error}, so t_start_us is not printed", file=sys.stderr)
        return figures
    figures["t_start_us"] = max(0.0, entry - reference) * 1e6
    return figures


def measure_sag(data, tsag, tfloor, vtop):
    """Figures of a supply sag after calibration: vref against its value before the sag, ready and the code.

    The sag starts at tsag and the supply leaves the floor at tfloor. Ready and the trim bits are read at the
    logic's own levels, 0 and vtop.
    """
    _check_positive(tsag=tsag, tfloor=tfloor, vtop=vtop)
    time = data["time"]
    if not time[0] < tsag < tfloor < time[-1]:
        raise MeasurementError(f"the sag from {tsag:.6g} s to {tfloor:.6g} s is not inside the run "
                               f"({time[0]:.6g} to {time[-1]:.6g} s)")

    # Take vref before the sag and its largest departure after it
    before = window_mean(time, data["vref"], BEFORE_SAG_WINDOW, tsag)
    after = [index for index, instant in enumerate(time) if instant >= tsag]
    shift = max(abs(data["vref"][index] - before) for index in after)
    floor = window_mean(time, data["vref"], FLOOR_WINDOW, tfloor)

    # Read ready and the code through the sag
    if value_at(time, data["ready"], tsag) < vtop / 2:
        raise MeasurementError(f"ready is low at the start of the sag, {tsag:.6g} s")
    code_before = code_from_levels({name: value_at(time, data[name], tsag) for name in TRIM_BITS}, vtop)
    code_after = code_from_levels({name: data[name][-1] for name in TRIM_BITS}, vtop)
    return {
        "vref_before_v": before,
        "vref_shift_mv": shift * 1e3,
        "floor_shift_mv": abs(floor - before) * 1e3,
        "ready_min_frac": min(data["ready"][index] for index in after) / vtop,
        "code_before": code_before,
        "code_change": abs(code_after - code_before),
    }


def _check_positive(**values):
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} must be a positive number, not {value!r}")


# Command line

def _arguments(argv):
    parser = argparse.ArgumentParser(prog="measure.py", description="Measure a bench's figures from its wrdata output.")
    commands = parser.add_subparsers(dest="command", required=True)

    powerup = commands.add_parser("powerup", help="ready time, vref, supply and start-up current",
                                  description="Reads wrdata columns of v(vdd), v(vref), v(ready), the supply current, "
                                  "the start-up supply current, v(cal), the amplifier's input difference v(vb) - v(va) "
                                  "and v(trim4) down to v(trim0), in that order.")
    powerup.add_argument("file")
    powerup.add_argument("--tramp", required=True, help="programmed supply ramp, s")
    powerup.add_argument("--vdd", required=True, help="final supply, V")
    powerup.add_argument("--raw", action="store_true", help="also print vref before calibration")
    powerup.add_argument("--restart", help="time at which the supply rises again, s")
    powerup.add_argument("--low", default="0", help="supply level before the restart, V")
    powerup.add_argument("--rails", help="wr_singlescale file of v(vdd) and the watched nodes, for rail_excursion_v")

    startup = commands.add_parser("startup", help="core start-up time",
                                  description="Reads wrdata columns of the core current (either sign) and v(vref).")
    startup.add_argument("file")
    startup.add_argument("--tramp", required=True, help="programmed supply ramp, s")
    startup.add_argument("--vdd", required=True, help="final supply, V")
    startup.add_argument("--i0", required=True, help="expected core current, A")
    startup.add_argument("--rails", help="wr_singlescale file of v(vdd) and the watched nodes, for rail_excursion_v")

    sag = commands.add_parser("sag", help="vref, ready and the code through a supply sag",
                              description="Reads wrdata columns of v(vdd), v(vref), v(ready) and trim4 down to trim0 "
                              "at the logic's levels, in that order.")
    sag.add_argument("file")
    sag.add_argument("--tsag", required=True, help="start of the sag, s")
    sag.add_argument("--tfloor", required=True, help="end of the time at the floor, s")
    sag.add_argument("--vtop", required=True, help="supply before the sag and logic high level, V")

    tempco = commands.add_parser("tempco", help="box-method temperature coefficient",
                                 description="Reads a table of temperature (C) and vref, one row a temperature.")
    tempco.add_argument("file")
    return parser.parse_args(argv)


def run(argv):
    arguments = _arguments(argv)
    if arguments.command == "tempco":
        return {"tc_ppm": box_tc(*read_tempco(arguments.file))}

    if arguments.command == "sag":
        return measure_sag(read_wrdata(arguments.file, SAG_COLUMNS), parse_quantity(arguments.tsag),
                           parse_quantity(arguments.tfloor), parse_quantity(arguments.vtop))

    tramp = parse_quantity(arguments.tramp)
    watch_from = 0.0
    if arguments.command == "powerup":
        data = read_wrdata(arguments.file, POWERUP_COLUMNS)
        restart = None if arguments.restart is None else parse_quantity(arguments.restart)
        figures = measure_powerup(data, tramp, parse_quantity(arguments.vdd),
                                  arguments.raw, restart, parse_quantity(arguments.low))
        if restart is not None:
            watch_from = restart + tramp
    else:
        data = read_wrdata(arguments.file, STARTUP_COLUMNS)
        figures = measure_startup(data, tramp, parse_quantity(arguments.vdd), parse_quantity(arguments.i0))

    # Watch the nodes from the start, or after the second ramp of a restart
    # A falling supply leaves charged nodes above it for a while, which is no fault.
    if arguments.rails:
        time, vdd, nodes = read_rails(arguments.rails)
        if time[-1] < data["time"][-1]:
            raise MeasurementError(f"{arguments.rails} ends at {time[-1]:.6g} s, before the run ends at "
                                   f"{data['time'][-1]:.6g} s")
        figures["rail_excursion_v"] = rail_excursion(time, vdd, nodes, watch_from)
    return figures


def main(argv=None):
    try:
        figures = run(sys.argv[1:] if argv is None else argv)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Print nothing unless every figure is a number
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

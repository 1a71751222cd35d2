#!/usr/bin/env python3
# Resistor TC restore

import argparse
import re
import sys
from pathlib import Path

# Body TC of the kit's combined models: tc1 moves with the corner's sheet resistance
TC1_BASE = -1.47e-3
TC1_SHEET = -5e-7
TC2 = 2.7e-6
TNOM = 25.0
SHEET_TYPICAL = 2000.0
LENGTH_OFFSET = 0.0592

# The kit's fixed-width cells pass l straight to the base model, so they are scaled too.
MODEL = re.compile(r"(?<!\S)sky130_fd_pr__res_xhigh_po(?:_\d+p\d+)?(?!\S)", re.IGNORECASE)
LENGTH = re.compile(r"(?<![\w.])l\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}'=]+)", re.IGNORECASE)
NUMBER = re.compile(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?\s*", re.IGNORECASE)
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
COMMENT = re.compile(r"\s*(;|\$\s|\$$|//).*")
CORNER_FACTOR = re.compile(r"(?im)^\s*\.param\s+corner_factor\s*=\s*([-+\d.e]+)\s*$")
RES_PARAMETERS = re.compile(r"(?im)^\s*\.include\s+\"?(\S*parameters_res_\w+\.spice)\"?\s*$")
SHEET = re.compile(r"sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{\s*([-+\d.e]+)\s*\+\s*corner_factor\s*\*\s*([-+\d.e]+)\s*\}",
                   re.IGNORECASE)


class RestoreError(Exception):
    pass


def tc1(sheet):
    return TC1_BASE + TC1_SHEET * sheet


def body_factor(temp, sheet=SHEET_TYPICAL):
    delta = temp - TNOM
    return 1 + tc1(sheet) * delta + TC2 * delta * delta


def sheet_resistance(header_path):
    """Sheet resistance of res_xhigh_po at the corner of a sign-off header, in ohms a square."""
    header_path = Path(header_path)
    header = header_path.read_text()
    factor = CORNER_FACTOR.findall(header)
    includes = RES_PARAMETERS.findall(header)
    if len(factor) != 1 or len(includes) != 1:
        raise RestoreError(f"{header_path} sets corner_factor {len(factor)} times and includes "
                           f"{len(includes)} resistor parameter files, not one of each")
    parameters = header_path.parent / includes[0]
    found = SHEET.findall(parameters.read_text())
    if len(found) != 1:
        raise RestoreError(f"{parameters} gives the res_xhigh_po sheet resistance {len(found)} times, not once")
    base, step = (float(value) for value in found[0])
    return base + float(factor[0]) * step


def scale_length(text, factor):
    """Return the l value text scaled for a body factor, in its own unit and form."""
    inner, wrap = text, ("", "")
    if text[:1] in "{'":
        inner, wrap = text[1:-1], (text[0], text[-1])
    match = NUMBER.fullmatch(inner)
    if not match:
        raise RestoreError(f"l={text} is not a number")
    suffix = (match[2] or "").lower()
    value = float(match[1]) * SCALES.get(suffix, 1.0)

    # Read values under 1e-3 as metres, the way signoff reads them
    in_metres = value < 1e-3
    length = value * 1e6 if in_metres else value
    if length <= LENGTH_OFFSET:
        raise RestoreError(f"l={text} is not longer than the {LENGTH_OFFSET} um end allowance")
    scaled = (length - LENGTH_OFFSET) * factor + LENGTH_OFFSET

    if suffix == "u":
        number = f"{scaled:.9g}u"
    elif in_metres:
        number = f"{scaled * 1e-6:.9g}"
    else:
        number = f"{scaled:.9g}"
    return wrap[0] + number + wrap[1]


def _statements(lines):
    """Yield the line numbers of each statement, continuation lines included."""
    group = []
    for index, line in enumerate(lines):
        stripped = line.lstrip()
        if stripped.startswith("+") and group:
            group.append(index)
        elif not stripped or stripped.startswith("*"):
            continue
        else:
            if group:
                yield group
            group = [index]
    if group:
        yield group


def restore(text, temp, sheet=SHEET_TYPICAL):
    """Return (netlist, instances scaled) for the temperature `temp` in C and a sheet resistance."""
    factor = body_factor(temp, sheet)
    lines = text.splitlines(keepends=True)
    count = 0
    in_control = False
    for group in _statements(lines):
        head = lines[group[0]].strip().lower()

        # Skip control blocks and dot statements
        if head.startswith(".control"):
            in_control = True
        if in_control:
            in_control = not head.startswith(".endc")
            continue
        if head.startswith("."):
            continue

        # Find the model name and the one l
        code = [COMMENT.sub("", lines[index].rstrip("\n")) for index in group]
        if not any(MODEL.search(part) for part in code):
            continue
        name = code[0].split()[0]
        found = [(index, match) for index, part in zip(group, code) for match in LENGTH.finditer(part)]
        if len(found) != 1:
            raise RestoreError(f"line {group[0] + 1}: instance {name} has {len(found)} readable l values, not 1")
        index, match = found[0]
        try:
            value = scale_length(match[1], factor)
        except RestoreError as error:
            raise RestoreError(f"line {group[0] + 1}: instance {name}: {error}") from None

        line = lines[index]
        lines[index] = line[:match.start(1)] + value + line[match.end(1):]
        count += 1
    return "".join(lines), count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="restore_tc.py",
                                     description="Scale every res_xhigh_po length so that ngspice sees the "
                                     "kit's body TC (tc1 = -1.47e-3 - 5e-7 Rs, tc2 = 2.7e-6 about 25 C).")
    parser.add_argument("input", help="netlist to read")
    parser.add_argument("output", help="netlist to write")
    parser.add_argument("temp", type=float, help="temperature, C")
    parser.add_argument("--sheet", type=float, default=SHEET_TYPICAL, help="sheet resistance Rs, ohms a square")
    parser.add_argument("--allow-none", action="store_true", help="pass a netlist without res_xhigh_po")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)

    try:
        with open(arguments.input) as stream:
            text = stream.read()
        netlist, count = restore(text, arguments.temp, arguments.sheet)
        if count == 0 and not arguments.allow_none:
            raise RestoreError(f"{arguments.input} has no res_xhigh_po instance")
        with open(arguments.output, "w") as stream:
            stream.write(netlist)
    except OSError as error:
        print(f"error: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    except RestoreError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"restore_tc: scaled {count} res_xhigh_po instances for {arguments.temp:g} C "
          f"(body factor {body_factor(arguments.temp, arguments.sheet):.6f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())

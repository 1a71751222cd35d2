#!/usr/bin/env python3
# Datasheet plots

import argparse
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import loopgain  # noqa: E402
import measure  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
POWERUP_RUN = "typical_cstart_0.0_tramp_0.001"
SIZE = (6.4, 4.0)
DPI = 100
LINE_SETTLED = 0.4e-3
TEMPCO_LINE = re.compile(r"^tempco: (\S+) C vref (\S+) V$", re.MULTILINE)


class PlotError(Exception):
    pass


def need(path):
    if not path.is_file():
        raise PlotError(f"missing {path}")
    print(f"plots: reading {path}", flush=True)
    return path


def figures_in(path, names):
    """Values that a log prints as 'name = value', with or without a meas 'at=' after them, each once."""
    text = need(path).read_text()
    values = []
    for name in names:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
        if len(found) != 1:
            raise PlotError(f"{path} prints {name} {len(found)} times, not once")
        values.append(measure.parse_quantity(found[0]))
    return values


def save(figure, folder, name):
    path = folder / name
    figure.savefig(path, dpi=DPI)
    print(f"plots: writing {path}", flush=True)


# Vref over temperature

def tempco_points(runs, corner):
    text = need(runs / "spec/tempco" / corner / "command.log").read_text()
    points = [(float(temperature), float(vref)) for temperature, vref in TEMPCO_LINE.findall(text)]
    if len(points) < 3:
        raise PlotError(f"the tempco log at {corner} holds {len(points)} temperatures, fewer than 3")
    return points


def plot_tempco(plt, runs, folder):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        temperatures, vrefs = zip(*tempco_points(runs, corner))
        axes.plot(temperatures, vrefs, marker="o", label=corner)
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("Vref (V)")
    axes.set_title("Vref over temperature")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    save(figure, folder, "vref_temperature.png")


# Vref over supply

def plot_line(plt, runs, folder):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = measure.read_wrdata(need(runs / "spec/line" / corner / "line.txt"), ["vdd", "vref"])
        kept = [(vdd, vref) for time, vdd, vref in zip(data["time"], data["vdd"], data["vref"]) if time >= LINE_SETTLED]
        if not kept:
            raise PlotError(f"the line sweep at {corner} ends before {LINE_SETTLED * 1e3:g} ms")
        supplies, vrefs = zip(*kept)
        axes.plot(supplies, [(vref - vrefs[-1]) * 1e3 for vref in vrefs], label=f"{corner} ({vrefs[-1]:.4f} V at 1.62 V)")
    axes.set_xlabel("Supply (V)")
    axes.set_ylabel("Vref change from 1.62 V (mV)")
    axes.set_title("Vref over supply")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    save(figure, folder, "vref_supply.png")


# Power-up at typical

def plot_powerup(plt, runs, folder):
    data = measure.read_wrdata(need(runs / "spec/powerup" / POWERUP_RUN / "powerup.txt"), measure.POWERUP_COLUMNS)
    time = [instant * 1e3 for instant in data["time"]]
    figure, axes = plt.subplots(figsize=SIZE)
    for name in ("vdd", "vref", "ready"):
        axes.plot(time, data[name], label=name)
    axes.set_xlabel("Time (ms)")
    axes.set_ylabel("Voltage (V)")
    axes.set_title("Power-up")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right")
    figure.tight_layout()
    save(figure, folder, "powerup.png")


# Vref over mismatch samples

def trim_samples(runs):
    folders = sorted((runs / "spec/trim").glob("typical*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise PlotError(f"missing {runs / 'spec/trim'}/typical*_sample_* (the trim bench's mismatch samples)")
    return [figures_in(path / "post.log", ("vref_raw_v", "vref_v")) for path in folders]


def plot_trim(plt, runs, folder):
    raw, calibrated = zip(*trim_samples(runs))
    figure, axes = plt.subplots(figsize=SIZE)
    for row, (label, values) in enumerate((("before calibration", raw), ("after calibration", calibrated))):
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) if len(values) > 1 else 0.0
        print(f"plots: {label}: {len(values)} samples, mean {mean:.5f} V, sigma over mean {sigma / mean * 100:.3f} %",
              flush=True)
        axes.plot(values, [row] * len(values), "o", alpha=0.7)
    axes.set_yticks([0, 1], ["before calibration", "after calibration"])
    axes.set_ylim(-0.6, 1.6)
    axes.set_xlabel("Vref (V)")
    axes.set_title("Vref over mismatch samples")
    axes.grid(True, axis="x", alpha=0.3)
    figure.tight_layout()
    save(figure, folder, "vref_mismatch.png")


# Loop gain and phase

def loop_ratio(runs, corner):
    base = runs / "spec/loop" / corner
    return loopgain.return_ratio(*loopgain.read_runs(need(base / "voltage.txt"), need(base / "current.txt")))


def plot_loop(plt, runs, folder):
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner in CORNERS:
        ratio = loop_ratio(runs, corner)
        frequency = [point[0] for point in ratio]
        gain_axes.semilogx(frequency, [20 * math.log10(abs(point[1])) for point in ratio], label=corner)
        phase_axes.semilogx(frequency, loopgain.unwrapped_phase(ratio), label=corner)
    gain_axes.axhline(0, color="gray", linewidth=0.8)
    gain_axes.set_ylabel("Gain (dB)")
    gain_axes.set_title("Loop gain")
    gain_axes.legend(fontsize="small")
    phase_axes.axhline(-180, color="gray", linewidth=0.8)
    phase_axes.set_ylabel("Phase (deg)")
    phase_axes.set_xlabel("Frequency (Hz)")
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    save(figure, folder, "loop_gain.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a sign-off run folder.")
    parser.add_argument("runs", type=Path, help="run folder, such as build/signoff/lowtide")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    arguments = parser.parse_args(argv)

    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("plots: error: matplotlib is not installed (make plots installs it)", file=sys.stderr)
        return 1

    try:
        # Name the run when it left a report
        if not (arguments.runs / "spec").is_dir():
            raise PlotError(f"missing {arguments.runs / 'spec'}")
        report = arguments.runs / "report.json"
        if report.is_file():
            print(f"plots: {report}: {json.loads(need(report).read_text()).get('verdict')}", flush=True)
        arguments.out.mkdir(parents=True, exist_ok=True)

        # Draw each plot
        plt.rcParams.update({"font.size": 10})
        for plot in (plot_tempco, plot_line, plot_powerup, plot_trim, plot_loop):
            plot(plt, arguments.runs, arguments.out)
            plt.close("all")
    except (PlotError, measure.MeasurementError, loopgain.MeasureError, ValueError, OSError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

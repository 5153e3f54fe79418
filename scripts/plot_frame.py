"""Plot the frame output and its INL against the photocurrent at each corner of a frame run."""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from scripts import frame_bench
from scripts.plot_common import save

CORNERS = ("typical", "slow_cold", "fast_hot")
MARKERS = ("o", "s", "^")
FRAME_LINE = re.compile(r"^frame: (\S+) nA: out (\S+) V, ramp (\S+) V, det_far - det (\S+) uV\s*$", re.MULTILINE)
# The bench prints its INL to four decimals from the outputs that its log gives to 10 uV.
INL_AGREEMENT_PCT = 2e-3


class PlotError(Exception):
    pass


def read_frames(path):
    """Read the photocurrents, outputs and printed INL from a frame bench's command.log.

    Returns the currents in A, the outputs in V and the bench's inl_pct.
    """
    path = Path(path)
    if not path.exists():
        raise PlotError(f"missing input {path}")
    text = path.read_text()
    rows = FRAME_LINE.findall(text)
    try:
        values = [[float(field) for field in row] for row in rows]
    except ValueError as error:
        raise PlotError(f"{path}: a frame line holds a value that is not a number: {error}") from error
    currents = [row[0] * 1e-9 for row in values]
    expected = frame_bench.CURRENTS_A
    if len(currents) != len(expected) or any(abs(found - wanted) > 1e-12 for found, wanted in zip(currents, expected)):
        listed = ", ".join(f"{current * 1e9:g}" for current in currents) or "none"
        raise PlotError(f"{path}: expected frames at 0, 5, 10, 15 and 20 nA, found {listed}")
    outputs = [row[1] for row in values]
    if not all(math.isfinite(value) for value in outputs):
        raise PlotError(f"{path}: an output is not finite")
    try:
        inl = frame_bench.read_figures(text, ["inl_pct"])["inl_pct"]
    except frame_bench.FrameError as error:
        raise PlotError(f"{path}: {error}") from error
    return currents, outputs, inl


def fit_line(currents, outputs):
    """Least-squares line through the frames, as slope in V/A and intercept in V."""
    currents = np.asarray(currents, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if currents.size < 3 or currents.size != outputs.size:
        raise PlotError("need at least three frames, one output each")
    mean_current = currents.mean()
    mean_output = outputs.mean()
    slope = np.sum((currents - mean_current) * (outputs - mean_output)) / np.sum((currents - mean_current) ** 2)
    return float(slope), float(mean_output - slope * mean_current)


def deviation_percent(currents, outputs):
    """Each output's deviation from the least-squares line, in percent of the span from first to last."""
    slope, intercept = fit_line(currents, outputs)
    outputs = np.asarray(outputs, dtype=float)
    full_scale = abs(outputs[-1] - outputs[0])
    if full_scale == 0:
        raise PlotError("the output does not move with the current")
    return 100 * (outputs - (intercept + slope * np.asarray(currents, dtype=float))) / full_scale


def read_corner(folder, corner):
    """Read one corner's frames and check the INL against the bench's own."""
    currents, outputs, printed_inl = read_frames(Path(folder) / corner / "command.log")
    deviation = deviation_percent(currents, outputs)
    inl = float(np.max(np.abs(deviation)))
    if abs(inl - printed_inl) > INL_AGREEMENT_PCT:
        raise PlotError(f"{corner}: the INL from the frames, {inl:.4f} %, differs from the bench's {printed_inl:.4f} %")
    return currents, outputs, deviation, inl


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="a frame bench folder holding a folder with command.log for each corner")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corner folders, with commas between them")
    parser.add_argument("--run", help="the run and netlist that the title names (default: the run folder)")
    parser.add_argument("--out", default="doc/frame.png")
    arguments = parser.parse_args(argv)
    corners = [corner for corner in arguments.corners.split(",") if corner]
    run = arguments.run or arguments.run_folder

    # Read each corner
    results = {}
    try:
        for corner in corners:
            results[corner] = read_corner(arguments.run_folder, corner)
            slope = fit_line(results[corner][0], results[corner][1])[0]
            print(f"plot: {corner}: {slope * 1e-9 * 1e3:.3f} mV/nA, INL {results[corner][3]:.4f} % of full scale",
                  flush=True)
    except PlotError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1

    # Draw the outputs and their lines
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True, height_ratios=(3, 2))
    span = np.linspace(0, max(frame_bench.CURRENTS_A), 2)
    for index, (corner, (currents, outputs, deviation, inl)) in enumerate(results.items()):
        color = f"C{index}"
        marker = MARKERS[index % len(MARKERS)]
        slope, intercept = fit_line(currents, outputs)
        current_na = np.asarray(currents) * 1e9
        top.plot(current_na, outputs, marker, color=color, markersize=5,
                 label=f"{corner}: {slope * 1e-9 * 1e3:.2f} mV/nA")
        top.plot(span * 1e9, intercept + slope * span, color=color, linewidth=0.7)
        bottom.plot(current_na, deviation, marker, color=color, markersize=5, linestyle="-", linewidth=0.6,
                    label=f"{corner}: INL {inl:.3f} %")
    top.set_ylabel("out, V")
    top.set_title(f"Frame output against photocurrent, least-squares lines\n{run}", fontsize=9)
    top.legend(loc="upper left", fontsize=8)
    bottom.axhline(0, color="black", linewidth=0.5)
    bottom.set_ylabel("deviation, % FS")
    bottom.set_xlabel("photocurrent, nA")
    bottom.legend(loc="lower center", fontsize=7, ncol=len(results))
    limit = max(max(abs(value) for value in result[2]) for result in results.values())
    bottom.set_ylim(-1.6 * limit, 1.3 * limit)
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    save(figure, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

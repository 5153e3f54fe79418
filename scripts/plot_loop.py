"""Plot the buffer's loop gain in each chopper state from a buffer_loop run."""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from scripts import noise_figure
from scripts.plot_common import save

STATES = {1: "ph1 high, straight", 2: "ph2 high, crossed"}
STYLES = {1: "-", 2: "--"}
# The deck's measures interpolate linearly in frequency and these in log frequency, so the two
# differ by a little at 40 points a decade.
UGF_AGREEMENT = 0.01
MARGIN_AGREEMENT_DEG = 0.5


class PlotError(Exception):
    pass


def read_loop(path):
    """Read one state's loop gain, as frequency, gain in dB and phase in degrees."""
    try:
        frequency, (gain_db, phase) = noise_figure.read_columns(path, 2)
        noise_figure.check_frequencies(frequency)
    except noise_figure.NoiseInputError as error:
        raise PlotError(str(error)) from error
    return frequency, gain_db, phase


def unity_gain(frequency, gain_db, phase):
    """The last falling 0 dB crossing, interpolated in log frequency, and the phase margin there."""
    gain_db = np.asarray(gain_db, dtype=float)
    above = gain_db > 0
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        raise PlotError("the loop gain never falls through 0 dB")
    index = falls[-1]
    ratio = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    log_frequency = math.log(frequency[index]) + ratio * math.log(frequency[index + 1] / frequency[index])
    phase_at = phase[index] + ratio * (phase[index + 1] - phase[index])
    return math.exp(log_frequency), 180.0 + float(phase_at)


def read_printed(path, state):
    """The deck's own phase margin and unity-gain frequency of one state, or None where it printed none."""
    path = Path(path)
    if not path.exists():
        return None
    text = path.read_text()
    figures = []
    for name in (f"pm_ph{state}_deg", f"ugf_ph{state}_mhz"):
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            return None
        figures.append(float(found[0]))
    return figures[0], figures[1] * 1e6


def read_state(folder, state):
    """Read one state's curve and check its crossing against the deck's measures."""
    frequency, gain_db, phase = read_loop(Path(folder) / f"loop_gain_ph{state}.txt")
    ugf, margin = unity_gain(frequency, gain_db, phase)
    printed = read_printed(Path(folder) / "run.log", state)
    if printed is not None:
        printed_margin, printed_ugf = printed
        if abs(ugf / printed_ugf - 1) > UGF_AGREEMENT or abs(margin - printed_margin) > MARGIN_AGREEMENT_DEG:
            raise PlotError(f"state {state}: the curve crosses at {ugf / 1e6:.4g} MHz with {margin:.2f} deg, "
                            f"the deck measured {printed_ugf / 1e6:.4g} MHz with {printed_margin:.2f} deg")
    return frequency, gain_db, phase, ugf, margin


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="a buffer_loop run folder holding loop_gain_ph1.txt and loop_gain_ph2.txt")
    parser.add_argument("--run", help="the run, corner and netlist that the title names (default: the run folder)")
    parser.add_argument("--out", default="doc/buffer_loop.png")
    arguments = parser.parse_args(argv)
    run = arguments.run or arguments.run_folder

    # Read both chopper states
    results = {}
    try:
        for state in STATES:
            results[state] = read_state(arguments.run_folder, state)
            ugf, margin = results[state][3:]
            print(f"plot: {STATES[state]}: unity gain at {ugf / 1e6:.3f} MHz, phase margin {margin:.2f} deg, "
                  f"DC gain {results[state][1][0]:.1f} dB", flush=True)
    except PlotError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1

    # Draw magnitude and phase
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    for index, (state, (frequency, gain_db, phase, ugf, margin)) in enumerate(results.items()):
        color = f"C{index}"
        label = f"{STATES[state]}: {ugf / 1e6:.2f} MHz, margin {margin:.1f} deg"
        top.semilogx(frequency, gain_db, color=color, linestyle=STYLES[state], linewidth=0.9, label=label)
        bottom.semilogx(frequency, phase, color=color, linestyle=STYLES[state], linewidth=0.9)
        # Mark the crossing and the margin
        top.plot(ugf, 0, "o", color=color, markersize=4, fillstyle="none")
        bottom.plot(ugf, margin - 180, "o", color=color, markersize=4, fillstyle="none")
        bottom.vlines(ugf, -180, margin - 180, color=color, linewidth=1.2)
    state, (_, _, _, ugf, margin) = min(results.items(), key=lambda item: item[1][4])
    bottom.annotate(f"phase margin {margin:.1f} deg\nat {ugf / 1e6:.2f} MHz", xy=(ugf, margin / 2 - 180),
                    xytext=(ugf / 1e4, -420), fontsize=8, arrowprops={"arrowstyle": "->", "linewidth": 0.6})
    top.axhline(0, color="black", linewidth=0.5)
    bottom.axhline(-180, color="black", linewidth=0.5)
    top.set_ylabel("loop gain, dB")
    top.legend(loc="lower left", fontsize=7)
    top.set_title(f"Buffer loop gain in each chopper state, Tian's method\n{run}", fontsize=9)
    bottom.set_ylabel("phase, deg")
    lowest = min(float(np.min(result[2])) for result in results.values())
    bottom.set_yticks(range(180 * math.floor(lowest / 180), 1, 180))
    bottom.set_ylim(top=45)
    bottom.set_xlabel("frequency, Hz")
    bottom.set_xlim(results[1][0][0], results[1][0][-1])
    for axis in (top, bottom):
        axis.grid(True, which="major", linewidth=0.3)
    save(figure, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

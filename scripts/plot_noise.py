"""Plot the input-referred noise density of a noise run against the frame's weight."""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from scripts import noise_figure
from scripts.frame_bench import FrameError, read_figures
from scripts.plot_common import save

# Name the buffer's chopped devices as the bench names them
BUFFER_PREFIX = "buffer."
PARTS = {
    "buffer_flicker": "chopped buffer, flicker",
    "buffer_white": "chopped buffer, thermal and other sources",
    "rest": "every other device",
}
FIGURE_NAMES = ("circuit_pa", "ktc_pa", "input_pa")
# The noise run prints its figures to four significant digits.
AGREEMENT = 2e-3


class PlotError(Exception):
    pass


def read_estimate(path):
    """Read the figures that the noise estimate printed after the run."""
    path = Path(path)
    if not path.exists():
        raise PlotError(f"missing input {path}")
    try:
        figures = read_figures(path.read_text(), FIGURE_NAMES)
    except FrameError as error:
        raise PlotError(f"{path}: {error}") from error
    return {name: value * 1e-12 for name, value in figures.items()}


def split_power(frequency, devices, chopped_paths, buffer_paths, chop_hz=noise_figure.CHOP_HZ):
    """Output noise power of the chopped buffer's flicker, of its other sources and of every other device.

    Chopped flicker is held at its density at the chopping frequency, as in the frame estimate.
    """
    if not set(buffer_paths) <= set(chopped_paths):
        raise PlotError("a buffer device is not among the chopped ones")
    weight = noise_figure.chopped_flicker_weight(frequency, chop_hz)
    zero = np.zeros_like(np.asarray(frequency, dtype=float))
    parts = {name: zero for name in PARTS}
    for path, sources in devices.items():
        if path not in buffer_paths:
            power = noise_figure.device_power(frequency, sources, path in chopped_paths, chop_hz)
            parts["rest"] = parts["rest"] + power
            continue
        for source, values in sources.items():
            if source in noise_figure.FLICKER_SOURCES:
                parts["buffer_flicker"] = parts["buffer_flicker"] + values * weight
            else:
                parts["buffer_white"] = parts["buffer_white"] + values
    return parts


def read_run(folder):
    """Read a noise run as the frame estimate does, and split its power.

    Returns the frequency, the channel's transfer in V/A and the output power of each part.
    """
    folder = Path(folder)
    contributions_path = folder / "channel_contributions.txt"
    print(f"plot: reading {contributions_path}", flush=True)
    frequency, columns = noise_figure.read_contributions(contributions_path)
    _, devices = noise_figure.group_devices(columns, contributions_path.name)
    print("plot: finding the chopped devices by the nets at their terminals", flush=True)
    chopped = noise_figure.read_chopped(folder / "chopped_devices.txt")
    terminals = noise_figure.read_terminals(folder / "expanded_deck.txt")
    matches = noise_figure.match_selection(noise_figure.select_chopped(chopped, terminals), devices)
    chopped_paths = {path for paths in matches.values() for path in paths}
    buffer_paths = {path for name, paths in matches.items() if name.startswith(BUFFER_PREFIX) for path in paths}
    if not buffer_paths:
        raise PlotError(f"no chopped device is named {BUFFER_PREFIX}*")
    transfer_frequency, (transfer,) = noise_figure.read_columns(folder / "channel_transfer.txt", 1)
    if len(transfer_frequency) != len(frequency) or np.any(np.abs(transfer_frequency / frequency - 1) > 1e-6):
        raise PlotError("noise and transfer frequencies differ")
    if np.any(transfer <= 0):
        raise PlotError("transfer must be positive at every frequency")
    return frequency, transfer, split_power(frequency, devices, chopped_paths, buffer_paths)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="a noise run folder, as the noise bench and its estimate left it")
    parser.add_argument("--run", help="the run, corner and netlist that the title names (default: the run folder)")
    parser.add_argument("--out", default="doc/noise.png")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.run_folder)
    run = arguments.run or arguments.run_folder

    # Read the run and the estimate's figures
    try:
        estimate = read_estimate(folder / "post.log")
        frequency, transfer, parts = read_run(folder)
        frame = {name: noise_figure.frame_current_noise(frequency, np.sqrt(power), transfer)
                 for name, power in parts.items()}
        total_power = sum(parts.values())
        circuit = noise_figure.frame_current_noise(frequency, np.sqrt(total_power), transfer)
        # Check the split against the estimate
        if abs(circuit / estimate["circuit_pa"] - 1) > AGREEMENT:
            raise PlotError(f"the parts add up to {circuit * 1e12:.4g} pA, the estimate printed "
                            f"{estimate['circuit_pa'] * 1e12:.4g} pA")
    except (PlotError, noise_figure.NoiseInputError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    for name, current in frame.items():
        print(f"plot: {PARTS[name]}: {current * 1e12:.3f} pA rms over one frame", flush=True)
    print(f"plot: circuit {circuit * 1e12:.3f} pA, the estimate printed {estimate['circuit_pa'] * 1e12:.4g} pA, "
          f"input with kT/C {estimate['input_pa'] * 1e12:.4g} pA", flush=True)

    # Draw the densities
    figure, axis = plt.subplots(figsize=(7, 4.5))
    to_fa = 1e15
    axis.loglog(frequency, np.sqrt(total_power) / transfer * to_fa, color="black", linewidth=1.4,
                label=f"all circuit noise: {circuit * 1e12:.2f} pA")
    for index, (name, power) in enumerate(parts.items()):
        axis.loglog(frequency, np.sqrt(power) / transfer * to_fa, color=f"C{index}", linewidth=0.9,
                    label=f"{PARTS[name]}: {frame[name] * 1e12:.2f} pA")
    axis.axvline(noise_figure.CHOP_HZ, color="grey", linewidth=0.6, linestyle=":")
    axis.text(noise_figure.CHOP_HZ * 1.15, 0.97, "chopper clock", transform=axis.get_xaxis_transform(),
              fontsize=7, color="grey", va="top")
    axis.set_xlabel("frequency, Hz")
    axis.set_ylabel("input-referred noise, fA/\u221aHz")
    axis.set_xlim(frequency[0], frequency[-1])
    # Leave room under the curves for the legend
    top = float(np.max(np.sqrt(total_power) / transfer)) * to_fa
    axis.set_ylim(top * 1e-4, top * 2)
    axis.grid(True, which="major", linewidth=0.3)

    # Draw the frame's weight on its own axis
    weight_axis = axis.twinx()
    grid = np.logspace(math.log10(frequency[0]), math.log10(frequency[-1]), 2000)
    weight_axis.semilogx(grid, noise_figure.frame_weight(grid), color="C3", linewidth=0.8, linestyle="--",
                         label=f"frame weight sinc\u00b2(\u03c0fT), T = {noise_figure.FRAME_S * 1e6:.0f} us")
    weight_axis.set_ylim(0, 1.05)
    weight_axis.set_ylabel("frame weight", color="C3")
    weight_axis.tick_params(axis="y", colors="C3")

    # Put the legend on the weight's axis, which is drawn on top
    lines = axis.get_legend_handles_labels()
    weights = weight_axis.get_legend_handles_labels()
    title = (f"rms over one frame; {estimate['input_pa'] * 1e12:.2f} pA with the sampled kT/C "
             f"of {estimate['ktc_pa'] * 1e12:.2f} pA")
    weight_axis.legend(lines[0] + weights[0], lines[1] + weights[1], loc="lower left", fontsize=7, framealpha=0.75,
                       title=title, title_fontsize=7)
    axis.set_title(f"Input-referred noise density, estimate from .noise\n{run}", fontsize=9)
    save(figure, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

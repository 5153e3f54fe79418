"""Plot the power-up calibration from a startup run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="a startup run folder holding startup_waveforms.txt")
    parser.add_argument("--out", default="doc/startup.png")
    parser.add_argument("--title", default="Power-up calibration, schematic, typical")
    arguments = parser.parse_args()
    path = Path(arguments.run_folder) / "startup_waveforms.txt"
    if not path.exists():
        sys.exit(f"missing {path}")
    data = np.loadtxt(path)
    time_us = data[:, 0] * 1e6
    bias_uv = data[:, 1] * 1e6
    integrator = data[:, 3]
    cal_done = data[:, 7]
    print(f"plot: {len(time_us)} points from {path}", flush=True)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    top.plot(time_us, integrator, linewidth=0.8, label="CTIA output")
    top.plot(time_us, cal_done, linewidth=0.8, label="cal_done")
    top.set_ylabel("V")
    top.legend(loc="upper left", fontsize=8)
    top.set_title(arguments.title, fontsize=10)
    bottom.plot(time_us, bias_uv, linewidth=0.6)
    bottom.set_ylim(-1500, 1500)
    bottom.set_ylabel("V(det_far) - V(det), uV")
    bottom.set_xlabel("time, us")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=90)
    print(f"plot: wrote {arguments.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

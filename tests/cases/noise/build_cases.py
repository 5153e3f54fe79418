"""Synthetic noise cases.

Writes the run-folder files of benches/noise.sp for sources with known frame noise, in the
formats that ngspice writes them, and the faulty variants that the script must refuse.
Run from the project's root: python3 tests/cases/noise/build_cases.py
"""

import math
import shutil
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
BOLTZMANN = 1.380649e-23
R_DET = 16.7e3
CINT = 14e-12
CHOPPED_AT_40K = 4.5e-9
FREQUENCY = np.logspace(-1, 7, 161)
AMPLIFIER = "onoise_n.xs.xamp.xm1.nsg13_hv_pmos"
DETECTOR = "onoise_n.xs.xdet.nr1"


def integrator(frequency):
    return 1.0 / (2 * math.pi * frequency * CINT)


def write_pairs(path, frequency, *columns):
    rows = []
    for values in zip(frequency, *columns):
        row = []
        for value in values[1:]:
            row += [values[0], value]
        rows.append(row)
    np.savetxt(path, np.array(rows), fmt="%.10e")


def write_contributions(path, devices):
    """Write as wrdata does with wr_vecnames and wr_singlescale."""
    columns = [column for device_columns in devices for column in device_columns]
    names = ["frequency", "frequency", "inoise_spectrum"] + [name for name, _ in columns]
    # Each device's first column is its total
    total = np.sqrt(sum(device_columns[0][1] ** 2 for device_columns in devices))
    names.append("onoise_spectrum")
    data = [FREQUENCY, FREQUENCY, total / integrator(FREQUENCY)] + [values for _, values in columns] + [total]
    lines = [" ".join(f"{name:<17}" for name in names)]
    for row in np.array(data).T:
        lines.append(" ".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def device(name, sources):
    """A device's total followed by its sources."""
    total = np.sqrt(sum(values ** 2 for _, values in sources))
    return [(name, total)] + [(f"{name}_{source}", values) for source, values in sources]


def amplifier(flicker_v):
    """A PSP MOSFET lists flicker twice under one name, here the second one non-zero."""
    zero = np.zeros_like(FREQUENCY)
    return device(AMPLIFIER, [("flicker", zero), ("flicker", flicker_v), ("idid", zero)])


def common_files(folder):
    folder.mkdir(parents=True, exist_ok=True)
    write_pairs(folder / "channel_transfer.txt", FREQUENCY, integrator(FREQUENCY))
    write_pairs(folder / "buffer_noise.txt", FREQUENCY, 12e-9 * np.sqrt(1 + 1000 / FREQUENCY))
    write_pairs(folder / "operating_point.txt", [1, 2], [0.2e-3, 0.2e-3], [0, 0])
    (folder / "chopped_devices.txt").write_text("xs.xamp.xm1\n")


def chopped_flicker(folder):
    """A 1/f source of 4.5 nV/rtHz at 40 kHz across the detector resistance."""
    common_files(folder)
    source_v = CHOPPED_AT_40K * np.sqrt(40e3 / FREQUENCY)
    write_contributions(folder / "channel_contributions.txt",
                        [amplifier(source_v / R_DET * integrator(FREQUENCY))])


def detector_thermal(folder):
    """The detector resistance's own thermal noise at 300 K, beside a silent amplifier."""
    common_files(folder)
    thermal_a = math.sqrt(4 * BOLTZMANN * 300.0 / R_DET) * np.ones_like(FREQUENCY)
    zero = np.zeros_like(FREQUENCY)
    detector = device(DETECTOR, [("body 1/f noise", zero),
                                 ("body thermal noise", thermal_a * integrator(FREQUENCY))])
    write_contributions(folder / "channel_contributions.txt", [amplifier(zero), detector])


def variants(source, folder):
    """Faulty copies of the chopped case's files."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = (source / "channel_contributions.txt").read_text().splitlines()
    header = lines[0].split()
    # Drop the non-zero flicker column
    drop = max(index for index, name in enumerate(header) if name.endswith("_flicker"))
    missing = [" ".join(field for index, field in enumerate(line.split()) if index != drop) for line in lines]
    (folder / "missing_column.txt").write_text("\n".join(missing) + "\n")
    # Garble one value
    garbled = list(lines)
    fields = garbled[40].split()
    fields[4] = fields[4].replace("e", "x")
    garbled[40] = " ".join(fields)
    (folder / "garbled_value.txt").write_text("\n".join(garbled) + "\n")
    # Cut one row short
    short = list(lines)
    short[60] = " ".join(short[60].split()[:-1])
    (folder / "short_row.txt").write_text("\n".join(short) + "\n")
    # Put a value that is not finite
    infinite = list(lines)
    fields = infinite[80].split()
    fields[4] = "nan"
    infinite[80] = " ".join(fields)
    (folder / "not_finite.txt").write_text("\n".join(infinite) + "\n")
    # Swap two rows
    swapped = list(lines)
    swapped[20], swapped[21] = swapped[21], swapped[20]
    (folder / "falling_frequency.txt").write_text("\n".join(swapped) + "\n")
    # List a chopped device that the file lacks
    (folder / "absent_chopped.txt").write_text("xs.xamp.xm1 xs.xamp.xm2\n")


def main():
    for name in ("chopped_flicker", "detector_thermal", "variants"):
        shutil.rmtree(HERE / name, ignore_errors=True)
    print("cases: chopped_flicker", flush=True)
    chopped_flicker(HERE / "chopped_flicker")
    print("cases: detector_thermal", flush=True)
    detector_thermal(HERE / "detector_thermal")
    print("cases: variants", flush=True)
    variants(HERE / "chopped_flicker", HERE / "variants")


if __name__ == "__main__":
    main()

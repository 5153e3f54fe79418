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
# Name the input pair by its nets, as the bench does
PAIR_RULE = "xs.xamp.xm1 pmos g=xs.xamp.ga s=xs.xamp.tail\n"
PAIR = ("xs.xamp.da", "xs.xamp.ga", "xs.xamp.tail", "xs.xamp.tail")
OTHER_HALF = ("xs.xamp.db", "xs.xamp.gb", "xs.xamp.tail", "xs.xamp.tail")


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


def amplifier(flicker_v, name=AMPLIFIER):
    """A PSP MOSFET lists flicker twice under one name, here the second one non-zero."""
    zero = np.zeros_like(FREQUENCY)
    return device(name, [("flicker", zero), ("flicker", flicker_v), ("idid", zero)])


def mosfet_line(instance, nets, kind="pmos", width=10e-6):
    """A kit MOSFET as ngspice's listing r writes it, inside the kit's subcircuit."""
    parent = instance.rpartition(".")[0]
    return (f"n.{instance} {' '.join(nets)} {parent}:sg13g2_hv_{kind}_psp w=    {width:.15e}"
            f"     l=    1.000000000000000e-06     nf=    1.000000000000000e+00     mult=    1.0e+00")


def write_deck(path, lines):
    """Write an expanded deck as ngspice's listing r does."""
    model = ".model xs.xamp.xm1:sg13g2_hv_pmos_psp psp103va type=-1 level=103.60 tr=27.0"
    body = ["* expanded deck of * noise case", "* * noise case", "vsupply vdd 0 3.3", model,
            *lines, "rdet det_far det 16.7k noisy=0", ".option seed=1", ".end"]
    path.write_text("\n".join(body) + "\n")


def pair_deck(path):
    """The amplifier's input pair, of which the contributions hold only xm1."""
    write_deck(path, [mosfet_line("xs.xamp.xm1.nsg13_hv_pmos", PAIR),
                      mosfet_line("xs.xamp.xm2.nsg13_hv_pmos", OTHER_HALF)])


def common_files(folder):
    folder.mkdir(parents=True, exist_ok=True)
    write_pairs(folder / "channel_transfer.txt", FREQUENCY, integrator(FREQUENCY))
    write_pairs(folder / "buffer_noise.txt", FREQUENCY, 12e-9 * np.sqrt(1 + 1000 / FREQUENCY))
    write_pairs(folder / "operating_point.txt", [1, 2], [0.2e-3, 0.2e-3], [0, 0])
    (folder / "chopped_devices.txt").write_text(PAIR_RULE)
    pair_deck(folder / "expanded_deck.txt")


def flicker_output(share=1.0):
    """Output density of the chopped 1/f source, or of a share of its power."""
    source_v = CHOPPED_AT_40K * np.sqrt(40e3 / FREQUENCY)
    return np.sqrt(share) * source_v / R_DET * integrator(FREQUENCY)


def chopped_flicker(folder):
    """A 1/f source of 4.5 nV/rtHz at 40 kHz across the detector resistance."""
    common_files(folder)
    write_contributions(folder / "channel_contributions.txt", [amplifier(flicker_output())])


def split_fingers(folder):
    """The chopped case's device drawn as fingers of one and three units, renumbered as an
    extraction names them, the second with its drain and source swapped."""
    common_files(folder)
    first, second = "xs.xamp.x7.nsg13_hv_pmos", "xs.xamp.x12.nsg13_hv_pmos"
    write_deck(folder / "expanded_deck.txt",
               [mosfet_line(first, PAIR, width=2.5e-6),
                mosfet_line(second, (PAIR[2], PAIR[1], PAIR[0], PAIR[3]), width=7.5e-6)])
    write_contributions(folder / "channel_contributions.txt",
                        [amplifier(flicker_output(0.25), "onoise_n." + first),
                         amplifier(flicker_output(0.75), "onoise_n." + second)])


def near_misses(folder):
    """The chopped case's source in two devices that share some of the pair's nets but are not
    chopped: a PMOS on its gate with its channel elsewhere, and an NMOS on both of its nets.
    The pair's own device is silent."""
    common_files(folder)
    gate_only, wrong_kind = "xs.xamp.xm3.nsg13_hv_pmos", "xs.xamp.xm4.nsg13_hv_nmos"
    write_deck(folder / "expanded_deck.txt",
               [mosfet_line("xs.xamp.xm1.nsg13_hv_pmos", PAIR),
                mosfet_line(gate_only, ("xs.xamp.out", "xs.xamp.ga", "vdd", "vdd")),
                mosfet_line(wrong_kind, ("xs.xamp.da", "xs.xamp.ga", "xs.xamp.tail", "0"), "nmos")])
    write_contributions(folder / "channel_contributions.txt",
                        [amplifier(np.zeros_like(FREQUENCY)),
                         amplifier(flicker_output(0.5), "onoise_n." + gate_only),
                         amplifier(flicker_output(0.5), "onoise_n." + wrong_kind)])


def detector_thermal(folder):
    """The detector resistance's own thermal noise at 300 K, beside a silent amplifier."""
    common_files(folder)
    thermal_a = math.sqrt(4 * BOLTZMANN * 300.0 / R_DET) * np.ones_like(FREQUENCY)
    zero = np.zeros_like(FREQUENCY)
    detector = device(DETECTOR, [("body 1/f noise", zero),
                                 ("body thermal noise", thermal_a * integrator(FREQUENCY))])
    write_contributions(folder / "channel_contributions.txt", [amplifier(zero), detector])
    write_deck(folder / "expanded_deck.txt",
               [mosfet_line("xs.xamp.xm1.nsg13_hv_pmos", PAIR),
                "n.xs.xdet.nr1 det det_far 0 xs.xdet.dt xs.xdet:res_rppd l=    5.7e-05     w=    1.0e-06"])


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
    (folder / "absent_chopped.txt").write_text(PAIR_RULE + "xs.xamp.xm2 pmos g=xs.xamp.gb s=xs.xamp.tail\n")
    # Name a device by nets that no MOSFET has
    (folder / "unmatched_chopped.txt").write_text(PAIR_RULE + "xs.xamp.xm5 pmos g=xs.xamp.gc s=xs.xamp.tail\n")
    # Match one finger by two names
    (folder / "overlapping_chopped.txt").write_text(PAIR_RULE + "xs.xamp.again pmos d=xs.xamp.da g=xs.xamp.ga\n")
    # Garble the chopped list
    (folder / "unknown_terminal.txt").write_text("xs.xamp.xm1 pmos g=xs.xamp.ga q=xs.xamp.tail\n")
    (folder / "unknown_kind.txt").write_text("xs.xamp.xm1 npn g=xs.xamp.ga s=xs.xamp.tail\n")
    (folder / "gate_only.txt").write_text("xs.xamp.xm1 pmos g=xs.xamp.ga\n")
    (folder / "instance_only.txt").write_text("xs.xamp.xm1\n")
    # Garble the expanded deck
    deck = (source / "expanded_deck.txt").read_text().splitlines()
    (folder / "deck_cut_short.txt").write_text("\n".join(deck[:-1]) + "\n")
    (folder / "deck_untitled.txt").write_text("\n".join(deck[1:]) + "\n")
    lost = [line.replace(" xs.xamp.tail xs.xamp.tail", " xs.xamp.tail") if line.startswith("n.xs.xamp.xm1") else line
            for line in deck]
    (folder / "deck_lost_net.txt").write_text("\n".join(lost) + "\n")
    twice = [line for line in deck for _ in range(2 if line.startswith("n.xs.xamp.xm1") else 1)]
    (folder / "deck_device_twice.txt").write_text("\n".join(twice) + "\n")
    (folder / "deck_no_mosfet.txt").write_text("\n".join(line for line in deck if not line.startswith("n.")) + "\n")


def main():
    for name in ("chopped_flicker", "split_fingers", "near_misses", "detector_thermal", "variants"):
        shutil.rmtree(HERE / name, ignore_errors=True)
    print("cases: chopped_flicker", flush=True)
    chopped_flicker(HERE / "chopped_flicker")
    print("cases: split_fingers", flush=True)
    split_fingers(HERE / "split_fingers")
    print("cases: near_misses", flush=True)
    near_misses(HERE / "near_misses")
    print("cases: detector_thermal", flush=True)
    detector_thermal(HERE / "detector_thermal")
    print("cases: variants", flush=True)
    variants(HERE / "chopped_flicker", HERE / "variants")


if __name__ == "__main__":
    main()

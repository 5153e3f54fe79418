"""Frame noise estimate from a .noise run.

ngspice has no periodic noise analysis, so the bench runs .noise with the choppers standing still
and writes each device's output noise split into its sources. A device between an input chopper
and its output chopper has its flicker source held at its density at the chopping frequency: below
40 kHz its flicker power contribution is multiplied by f/40 kHz. Its transfer to the output is kept,
and so are its other sources and every other device. The sum is referred to the input current
through the channel's transfer, weighted by the frame's sinc^2, and the sampled kT/C of the
low-pass and the CDS is added by formula.

The bench names each chopped device by the nets at its terminals, not by its instance, since an
extracted netlist splits a device into fingers with names of its own. The script finds the
matching MOSFETs in the expanded deck that ngspice ran and sums their fingers.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
FRAME_S = 800e-6
CHOP_HZ = 40e3
DET_LIMIT_V = 5e-3
SCALE_NAME = "frequency"
TOTAL_NAME = "onoise_spectrum"
INPUT_NAME = "inoise_spectrum"
DEVICE_PREFIX = "onoise_"
# Name the flicker sources of a PSP MOSFET, a resistor and an rppd
FLICKER_SOURCES = ("flicker", "1overf", "body 1/f noise")
# A device's total is the root sum of squares of its sources, to the 10 digits ngspice writes.
SUM_TOLERANCE = 1e-6
TOP_COUNT = 6
# Name the first line of ngspice's listing r, and a MOSFET's terminals and kinds
EXPANDED_TITLE = "* expanded deck of"
MOS_TERMINALS = ("d", "g", "s", "b")
MOS_KINDS = ("nmos", "pmos")


class NoiseInputError(Exception):
    pass


def read_columns(path, columns, min_rows=2):
    """Read an ngspice wrdata file as (x, y) pairs and return the wanted y columns."""
    path = Path(path)
    if not path.exists():
        raise NoiseInputError(f"missing input {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise NoiseInputError(f"unreadable input {path}: {error}") from error
    if data.shape[0] < min_rows or data.shape[1] != 2 * columns:
        raise NoiseInputError(f"{path} holds {data.shape[1]} columns and {data.shape[0]} rows, "
                              f"expected {2 * columns} columns")
    if not np.all(np.isfinite(data)):
        raise NoiseInputError(f"{path} holds values that are not finite")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def check_frequencies(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseInputError("frequencies must rise and be positive")


def split_header(line):
    """Split a wrdata header of vector names, some of which hold spaces, at each name's start."""
    return re.split(r"\s+(?=(?:frequency|inoise_|onoise_))", line.strip())


def read_contributions(path, min_rows=2):
    """Read the noise1 plot written by wrdata with wr_vecnames and wr_singlescale.

    Returns the frequency and a list of (name, density) columns in file order.
    """
    path = Path(path)
    if not path.exists():
        raise NoiseInputError(f"missing input {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise NoiseInputError(f"{path} is empty")
    names = split_header(lines[0])
    if names[0] != SCALE_NAME:
        raise NoiseInputError(f"{path}: the header does not start with {SCALE_NAME}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise NoiseInputError(f"{path} line {number}: {len(fields)} values under {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise NoiseInputError(f"{path} line {number}: {error}") from error
    if len(rows) < min_rows:
        raise NoiseInputError(f"{path} holds {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise NoiseInputError(f"{path} holds values that are not finite")
    if np.any(data < 0):
        raise NoiseInputError(f"{path} holds a negative density")
    frequency = data[:, 0]
    check_frequencies(frequency)
    columns = []
    for index, name in enumerate(names[1:], start=1):
        if name == SCALE_NAME:
            # ngspice repeats the scale as a vector
            if np.any(np.abs(data[:, index] / frequency - 1) > 1e-6):
                raise NoiseInputError(f"{path}: the frequency column differs from the scale")
            continue
        columns.append((name, data[:, index]))
    return frequency, columns


def strip_type(name):
    """Instance path of an expanded device: drop ngspice's leading type letter."""
    head, dot, rest = name.partition(".")
    if dot and len(head) == 1:
        return rest
    return name


def device_path(name):
    """Instance path of a device total: drop onoise_ and ngspice's leading type letter."""
    return strip_type(name[len(DEVICE_PREFIX):])


def group_devices(columns, path="contributions"):
    """Group the source columns under their device and check every sum.

    Returns the total output density and a dict of instance path to {source: output power},
    with the powers of sources of one name added (a PSP MOSFET lists flicker twice).
    """
    total = None
    contributions = {}
    for name, values in columns:
        if name == TOTAL_NAME:
            if total is not None:
                raise NoiseInputError(f"{path}: {TOTAL_NAME} appears twice")
            total = values
        elif name == INPUT_NAME:
            continue
        elif name.startswith(DEVICE_PREFIX):
            contributions.setdefault(name, []).append(values)
        else:
            raise NoiseInputError(f"{path}: unknown column {name!r}")
    if total is None:
        raise NoiseInputError(f"{path}: no {TOTAL_NAME} column")
    # Find the device totals
    # A total is a name that its sources extend with an underscore and the source's name.
    names = sorted(contributions)
    totals = {name for name in names if any(other.startswith(name + "_") for other in names)}
    if not totals:
        raise NoiseInputError(f"{path}: no device contributions")
    devices = {}
    for name in names:
        if name in totals:
            if len(contributions[name]) != 1:
                raise NoiseInputError(f"{path}: device total {name!r} appears twice")
            continue
        owners = [device for device in totals if name.startswith(device + "_")]
        if not owners:
            raise NoiseInputError(f"{path}: column {name!r} belongs to no device")
        owner = max(owners, key=len)
        source = name[len(owner) + 1:]
        power = sum(values ** 2 for values in contributions[name])
        devices.setdefault(owner, {})[source] = power
    # Check each device's sources against its total
    grouped = {}
    for owner in sorted(totals):
        sources = devices.get(owner, {})
        owner_power = contributions[owner][0] ** 2
        source_power = sum(sources.values()) if sources else np.zeros_like(owner_power)
        if np.any(np.abs(source_power - owner_power) > SUM_TOLERANCE * owner_power + 1e-60):
            raise NoiseInputError(f"{path}: the sources of {owner!r} do not add up to its total")
        path_name = device_path(owner)
        if path_name in grouped:
            raise NoiseInputError(f"{path}: device {path_name!r} appears twice")
        grouped[path_name] = sources
    # Check the devices against the output total
    device_power = sum(sum(sources.values()) for sources in grouped.values())
    total_power = total ** 2
    if np.any(np.abs(device_power - total_power) > SUM_TOLERANCE * total_power + 1e-60):
        raise NoiseInputError(f"{path}: the devices do not add up to {TOTAL_NAME}")
    return total, grouped


def read_terminals(path):
    """Read the terminal nets of every MOSFET from the expanded deck that ngspice writes with listing r.

    Returns a dict of instance path to (kind, {terminal: net}), with the kind nmos or pmos.
    """
    path = Path(path)
    if not path.exists():
        raise NoiseInputError(f"missing input {path}")
    lines = [(number, line.lower().split()) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip()]
    if not lines or not " ".join(lines[0][1]).startswith(EXPANDED_TITLE):
        raise NoiseInputError(f"{path} is not an expanded deck")
    if lines[-1][1] != [".end"]:
        raise NoiseInputError(f"{path} is cut short: its last line is not .end")
    terminals = {}
    for number, fields in lines:
        if fields[0][0] not in "nm":
            continue
        # Take the model as the last word before the first parameter
        words = [index for index, field in enumerate(fields) if "=" in field]
        end = words[0] if words else len(fields)
        if end < 2:
            raise NoiseInputError(f"{path} line {number}: device {fields[0]} has no model")
        model = fields[end - 1].rpartition(":")[2]
        kinds = [kind for kind in MOS_KINDS if kind in model]
        if not kinds:
            continue
        nets = fields[1:end - 1]
        if len(kinds) != 1 or len(nets) != len(MOS_TERMINALS):
            raise NoiseInputError(f"{path} line {number}: MOSFET {fields[0]} has {len(nets)} nets "
                                  f"and model {model}")
        # Take a piece of a net as the net: a resistance extraction names the pieces NET__N.
        nets = [re.sub(r"__\w+$", "", net) for net in nets]
        instance = strip_type(fields[0])
        if instance in terminals:
            raise NoiseInputError(f"{path}: device {instance} appears twice")
        terminals[instance] = (kinds[0], dict(zip(MOS_TERMINALS, nets)))
    if not terminals:
        raise NoiseInputError(f"{path} lists no MOSFET")
    return terminals


def read_chopped(path):
    """Read the bench's chopped devices, each named by its kind and the nets at its terminals.

    Each line holds a name for the device, nmos or pmos, and terminal=net for some of d, g, s and b.
    Returns a dict of name to (kind, {terminal: net}).
    """
    path = Path(path)
    if not path.exists():
        raise NoiseInputError(f"missing input {path}")
    chopped = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.lower().split()
        if not fields:
            continue
        if len(fields) < 3 or fields[1] not in MOS_KINDS:
            raise NoiseInputError(f"{path} line {number}: expected a name, nmos or pmos, and terminal=net")
        name, kind = fields[:2]
        nets = {}
        for field in fields[2:]:
            terminal, equals, net = field.partition("=")
            if not equals or terminal not in MOS_TERMINALS or not net or terminal in nets:
                raise NoiseInputError(f"{path} line {number}: {field!r} is not one terminal=net")
            nets[terminal] = net
        if "g" not in nets or not ({"d", "s"} & set(nets)):
            raise NoiseInputError(f"{path} line {number}: {name} needs its gate and a drain or source net")
        if name in chopped:
            raise NoiseInputError(f"{path} lists {name} twice")
        chopped[name] = (kind, nets)
    if not chopped:
        raise NoiseInputError(f"{path} lists no chopped device")
    return chopped


def terminals_match(wanted, found):
    """Whether a device's nets hold the wanted ones. Drain and source may be swapped, as LVS allows."""
    for terminal in ("g", "b"):
        if terminal in wanted and wanted[terminal] != found[terminal]:
            return False
    channel = [found["d"], found["s"]]
    for terminal in ("d", "s"):
        if terminal in wanted:
            if wanted[terminal] not in channel:
                return False
            channel.remove(wanted[terminal])
    return True


def select_chopped(chopped, terminals):
    """Map each chopped device to the MOSFETs of its kind whose nets match, its fingers."""
    selection = {}
    owner = {}
    for name, (kind, nets) in chopped.items():
        fingers = sorted(instance for instance, (found_kind, found_nets) in terminals.items()
                         if found_kind == kind and terminals_match(nets, found_nets))
        if not fingers:
            wanted = " ".join(f"{terminal}={net}" for terminal, net in nets.items())
            raise NoiseInputError(f"chopped device {name} ({kind} {wanted}) matches no MOSFET of the deck")
        for finger in fingers:
            if finger in owner:
                raise NoiseInputError(f"{finger} matches both {owner[finger]} and {name}")
            owner[finger] = name
        selection[name] = fingers
    return selection


def match_chopped(chopped, devices):
    """Map each listed chopped instance to its device in the contributions."""
    matches = {}
    for instance in chopped:
        found = [path for path in devices if path == instance or path.startswith(instance + ".")]
        if not found:
            raise NoiseInputError(f"chopped device {instance} has no contribution in the file")
        for path in found:
            if not any(source in FLICKER_SOURCES for source in devices[path]):
                raise NoiseInputError(f"chopped device {instance} has no flicker source")
        matches[instance] = found
    return matches


def match_selection(selection, devices):
    """Map each chopped device to the contributions of its fingers."""
    matches = {}
    for name, fingers in selection.items():
        absent = [finger for finger in fingers
                  if not any(path == finger or path.startswith(finger + ".") for path in devices)]
        if absent:
            raise NoiseInputError(f"chopped device {name} has no contribution in the file for "
                                  f"{', '.join(absent)}")
        found = match_chopped(fingers, devices)
        matches[name] = [path for finger in fingers for path in found[finger]]
    return matches


def chopped_flicker_weight(frequency, chop_hz=CHOP_HZ):
    """Power factor that holds a chopped flicker source at its density at the chopping frequency."""
    return np.minimum(np.asarray(frequency, dtype=float) / chop_hz, 1.0)


def device_power(frequency, sources, chopped, chop_hz=CHOP_HZ):
    """Output noise power of one device, with its flicker moved if it is chopped."""
    weight = chopped_flicker_weight(frequency, chop_hz)
    power = np.zeros_like(np.asarray(frequency, dtype=float))
    for source, values in sources.items():
        if chopped and source in FLICKER_SOURCES:
            power = power + values * weight
        else:
            power = power + values
    return power


def frame_weight(frequency, frame_s=FRAME_S):
    """The CDS of an integrator as a current average: sinc^2(pi f T), its envelope mean above 10/T."""
    argument = np.pi * frequency * frame_s
    exact = (np.sin(argument) / argument) ** 2
    envelope = 1.0 / (2.0 * argument ** 2)
    return np.where(frequency < 10.0 / frame_s, exact, envelope)


def frame_current_noise(frequency, density_v, transfer_v_per_a, frame_s=FRAME_S):
    """Input-referred rms current over one frame from an output density and the input transfer."""
    frequency = np.asarray(frequency, dtype=float)
    check_frequencies(frequency)
    if np.any(np.asarray(transfer_v_per_a) <= 0):
        raise NoiseInputError("transfer must be positive at every frequency")
    input_psd = (np.asarray(density_v) / np.asarray(transfer_v_per_a)) ** 2
    return weighted_rms(frequency, np.maximum(input_psd, 1e-60), lambda grid: frame_weight(grid, frame_s))


def weighted_rms(frequency, psd, weight, points=20000):
    """sqrt of the integral of psd times weight, with psd interpolated log-log onto a fine grid."""
    grid = np.logspace(math.log10(frequency[0]), math.log10(frequency[-1]), points)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(psd)))
    return math.sqrt(np.trapezoid(power * weight(grid), grid))


def frame_estimate(frequency, devices, transfer, chopped_paths, frame_s=FRAME_S, chop_hz=CHOP_HZ, names=None):
    """Frame noise of each device and of the chopped, unchopped and whole sums, in A rms.

    names maps a device's path to the name that its figure is given under, so that the fingers of
    one device add up to one figure; a path that it lacks keeps its own name.
    """
    names = names or {}
    powers = {path: device_power(frequency, sources, path in chopped_paths, chop_hz)
              for path, sources in devices.items()}
    zero = np.zeros_like(np.asarray(frequency, dtype=float))
    chopped_power = sum((power for path, power in powers.items() if path in chopped_paths), zero)
    unchopped_power = sum((power for path, power in powers.items() if path not in chopped_paths), zero)
    # Sum the fingers of each named device
    clash = (set(powers) - set(names)) & {name for path, name in names.items() if name != path}
    if clash:
        raise NoiseInputError(f"the name {', '.join(sorted(clash))} is also a device of its own")
    named = {}
    for path, power in powers.items():
        name = names.get(path, path)
        named[name] = named.get(name, zero) + power

    def frame(power):
        return frame_current_noise(frequency, np.sqrt(power), transfer, frame_s)

    return {
        "devices": {name: frame(power) for name, power in named.items()},
        "chopped": frame(chopped_power),
        "unchopped": frame(unchopped_power),
        "circuit": frame(chopped_power + unchopped_power),
    }


def largest(figures, count=TOP_COUNT):
    """The largest figures, largest first."""
    return sorted(figures.items(), key=lambda item: item[1], reverse=True)[:count]


def sampled_ktc_current(temp_c, cint_f, cds_total_f, cds_gain, lpf_total_f, frame_s=FRAME_S):
    """kT/C of the CDS clamp and of the low-pass's two samples, referred to the input current."""
    kt = BOLTZMANN * (temp_c + 273.15)
    clamp = math.sqrt(kt / cds_total_f) / cds_gain
    low_pass = math.sqrt(2 * kt / lpf_total_f)
    return math.hypot(clamp, low_pass) * cint_f / frame_s


def density_at(frequency, density, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise NoiseInputError(f"{target} Hz lies outside the buffer noise's band")
    return float(np.exp(np.interp(math.log(target), np.log(frequency), np.log(density))))


def check_operating_point(path, limit=DET_LIMIT_V):
    _, (det_error, railed) = read_columns(path, 2, min_rows=1)
    if abs(det_error[-1]) > limit:
        raise NoiseInputError(f"operating point: det is {det_error[-1] * 1e3:.2f} mV from vref")
    if railed[-1] != 0:
        raise NoiseInputError("operating point: the integrator output is railed")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "27")))
    parser.add_argument("--cint", type=float, default=14e-12)
    parser.add_argument("--cds-total", type=float, default=17e-12, help="C2 + C1 + load")
    parser.add_argument("--cds-gain", type=float, default=0.82)
    parser.add_argument("--lpf-total", type=float, default=11e-12, help="sampling plus hold")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    try:
        print("noise: estimate from .noise with the choppers standing still", flush=True)
        print("noise: checking the operating point", flush=True)
        check_operating_point(folder / "operating_point.txt")
        print("noise: reading the contributions of each source", flush=True)
        contributions_path = folder / "channel_contributions.txt"
        frequency, columns = read_contributions(contributions_path)
        _, devices = group_devices(columns, contributions_path.name)
        print("noise: finding the chopped devices by the nets at their terminals", flush=True)
        chopped = read_chopped(folder / "chopped_devices.txt")
        terminals = read_terminals(folder / "expanded_deck.txt")
        matches = match_selection(select_chopped(chopped, terminals), devices)
        for name, paths in matches.items():
            print(f"noise: chopped {name} as {', '.join(paths)}", flush=True)
        chopped_paths = {path for paths in matches.values() for path in paths}
        names = {path: name for name, paths in matches.items() for path in paths}
        transfer_frequency, (transfer,) = read_columns(folder / "channel_transfer.txt", 1)
        if len(transfer_frequency) != len(frequency) or np.any(np.abs(transfer_frequency / frequency - 1) > 1e-6):
            raise NoiseInputError("noise and transfer frequencies differ")
        print(f"noise: integrating the frame noise of each device, the flicker of the chopped ones "
              f"held at its {CHOP_HZ / 1e3:g} kHz density", flush=True)
        estimate = frame_estimate(frequency, devices, transfer, chopped_paths, names=names)
        ktc = sampled_ktc_current(arguments.temp, arguments.cint, arguments.cds_total,
                                  arguments.cds_gain, arguments.lpf_total)
        buffer_frequency, (buffer_density,) = read_columns(folder / "buffer_noise.txt", 1)
        check_frequencies(buffer_frequency)
        buffer_1hz = density_at(buffer_frequency, buffer_density, 1.0)
        buffer_1khz = density_at(buffer_frequency, buffer_density, 1e3)
    except NoiseInputError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("noise: largest contributors, pA rms over one frame")
    for name, current in largest(estimate["devices"]):
        state = "chopped" if name in matches else "unchopped"
        print(f"noise:   {name:<40} {state:<9} {current * 1e12:8.3f}")
    print(f"chopped_pa = {estimate['chopped'] * 1e12:.4g}")
    print(f"unchopped_pa = {estimate['unchopped'] * 1e12:.4g}")
    print(f"circuit_pa = {estimate['circuit'] * 1e12:.4g}")
    print(f"ktc_pa = {ktc * 1e12:.4g}")
    print(f"input_pa = {math.hypot(estimate['circuit'], ktc) * 1e12:.4g}")
    print(f"buffer_1hz_nv = {buffer_1hz * 1e9:.4g}")
    print(f"buffer_1khz_nv = {buffer_1khz * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

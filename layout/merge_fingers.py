"""Merged extracted CTIA netlist

Reads the flat netlist that Magic extracts from the drawn CTIA (`signoff extract`) and writes
the netlist that the channel benches simulate. Each transistor finger of the layout is one
device in Magic's netlist, so the core has about two and a half times the devices of the
schematic, and every one is a PSP evaluation at every step. This script gives each set of
parallel fingers one device line with m, the sum of their junction areas and perimeters, and
drops the dummies whose four terminals are one net. Every wiring capacitor stays as extracted.

The kit's model scales the mismatch of a device by its m, so a merged set draws one offset with
the spread of the whole set, as the schematic's device with ng fingers does.
"""
import argparse
from pathlib import Path

JUNCTION = ("ad", "as", "pd", "ps")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")


def value(text):
    """Read a SPICE number with its scale suffix."""
    lowered = text.lower()
    for suffix in sorted(UNITS, key=len, reverse=True):
        if lowered.endswith(suffix):
            try:
                return float(lowered[: -len(suffix)]) * UNITS[suffix]
            except ValueError:
                break
    try:
        return float(lowered)
    except ValueError:
        raise SystemExit(f"merge: unreadable number {text!r}")


def parameters(words):
    """Split name=value words into a dict, keeping their order."""
    result = {}
    for word in words:
        if "=" not in word:
            raise SystemExit(f"merge: expected name=value, got {word!r}")
        name, text = word.split("=", 1)
        result[name.lower()] = text
    return result


def read_netlist(path):
    """Return the subcircuit line, its device lines, its capacitors and its end line."""
    if not Path(path).is_file():
        raise SystemExit(f"merge: no netlist at {path}")
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    header, devices, capacitors, end = None, [], [], None
    for line in lines:
        if not line or line.startswith("*"):
            continue
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            if header:
                raise SystemExit("merge: more than one subcircuit")
            header = line
        elif lowered.startswith(".ends"):
            end = line
        elif lowered[0] == "x":
            devices.append(line.split())
        elif lowered[0] == "c":
            capacitors.append(line.split())
        else:
            raise SystemExit(f"merge: unexpected line {line!r}")
    if header is None or end is None:
        raise SystemExit(f"merge: {path} holds no whole subcircuit")
    if not any(words[5].lower() in MOS_MODELS for words in devices if len(words) > 5):
        raise SystemExit(f"merge: {path} holds no transistor")
    return header, devices, capacitors, end


def merge(devices):
    """Group parallel fingers and return one device line for each group."""
    groups = {}
    others = []
    for words in devices:
        if len(words) < 6 or words[5].lower() not in MOS_MODELS:
            others.append(" ".join(words))
            continue
        drain, gate, source, bulk = words[1:5]
        model = words[5]
        values = parameters(words[6:])
        if "m" in values:
            raise SystemExit(f"merge: finger {words[0]} already has m")
        # Drop a dummy with all four terminals on one net
        if drain == gate == source == bulk:
            continue
        # Face every finger of a group the same way
        if source < drain:
            drain, source = source, drain
            for first, second in (("ad", "as"), ("pd", "ps")):
                values[first], values[second] = values.get(second, "0"), values.get(first, "0")
        shape = tuple((name, text) for name, text in values.items() if name not in JUNCTION)
        key = (model, drain, gate, source, bulk, shape)
        group = groups.setdefault(key, {"names": [], "sums": dict.fromkeys(JUNCTION, 0.0)})
        group["names"].append(words[0])
        for name in JUNCTION:
            group["sums"][name] += value(values.get(name, "0"))
    lines = []
    for (model, drain, gate, source, bulk, shape), group in groups.items():
        count = len(group["names"])
        junction = " ".join(f"{name}={group['sums'][name] / count:.6g}" for name in JUNCTION)
        rest = " ".join(f"{name}={text}" for name, text in shape)
        lines.append(f"{group['names'][0]} {drain} {gate} {source} {bulk} {model} {rest} {junction} m={count}")
    return lines + others


def total_capacitance(capacitors):
    return sum(value(words[3]) for words in capacitors)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("magic", help="the netlist that signoff extract writes")
    parser.add_argument("output", help="the merged netlist")
    arguments = parser.parse_args()
    print(f"merge: reading {arguments.magic}")
    header, devices, capacitors, end = read_netlist(arguments.magic)
    lines = merge(devices)
    print(f"merge: {len(devices)} device lines become {len(lines)}")
    print(f"merge: {len(capacitors)} wiring capacitors kept, {total_capacitance(capacitors) * 1e15:.1f} fF")
    text = [f"* Generated by layout/merge_fingers.py from {arguments.magic}", header]
    text += lines + [" ".join(words) for words in capacitors] + [end]
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text("\n".join(text) + "\n")
    print(f"merge: wrote {arguments.output}")


if __name__ == "__main__":
    main()

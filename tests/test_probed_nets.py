"""Tests of the list of probed internal nets.

An extracted cell keeps a net's schematic name only where its layout labels it, so the benches
may read only the internal nets that spice/probed_nets.toml lists, and the layout labels those.
"""

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIST = ROOT / "spice" / "probed_nets.toml"
# The drawn core, whose extraction renumbers its devices
DRAWN = ("ctia",)


def logical_lines(text):
    """Lines of a SPICE file with continuations joined and comment lines dropped, in lower case."""
    lines = []
    for line in text.lower().splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def schematic(cell):
    """The ports and the nets of a cell's schematic."""
    lines = logical_lines((ROOT / "spice" / f"{cell}.spice").read_text())
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell])
    ports = set(lines[start].split()[2:])
    nets = set()
    for line in lines[start + 1:]:
        if line.startswith(".ends"):
            break
        fields = [field for field in line.split() if "=" not in field]
        if fields[0].startswith("x"):
            nets.update(fields[1:-1])
        elif fields[0][0] in "rclvie":
            nets.update(fields[1:3])
    return ports, nets


def bench_files():
    return sorted(path for pattern in ("*.sp", "*.inc") for path in (ROOT / "benches").rglob(pattern))


def instances(cells):
    """The instance names of each cell across the benches and the schematics."""
    found = {}
    for path in bench_files() + sorted((ROOT / "spice").glob("*.spice")):
        for line in logical_lines(path.read_text()):
            fields = [field for field in line.split() if "=" not in field]
            if fields[0].startswith("x") and len(fields) > 2 and fields[-1] in cells:
                found.setdefault(fields[0], set()).add(fields[-1])
    return found


def internal_reads(text, names):
    """Every (instance, net) read through one of the named instances, outside device probes."""
    body = "\n".join(logical_lines(text))
    # Drop device probes such as @n.xbuf.xm1a.nsg13_hv_pmos[gm]
    body = re.sub(r"@[^\s\[\]]+\[[^\]]*\]", " ", body)
    pattern = rf"(?<![\w])({'|'.join(map(re.escape, sorted(names)))})\.([a-z_]\w*)(?![\w\[])"
    return set(re.findall(pattern, body))


def device_probes(text, names):
    """Every device probe inside one of the named instances."""
    body = "\n".join(logical_lines(text))
    pattern = rf"@[^\s\[\]]*(?<![\w])(?:{'|'.join(map(re.escape, sorted(names)))})\.[^\s\[\]]+\["
    return re.findall(pattern, body)


@pytest.fixture(scope="module")
def listed():
    with LIST.open("rb") as handle:
        table = tomllib.load(handle)
    nets = {cell: entry["nets"] for cell, entry in table.items()}
    for cell, names in nets.items():
        print(f"probed nets: {cell} lists {len(names)}")
    return nets


def test_listed_nets_are_internal_nets_of_the_schematic(listed):
    for cell, nets in listed.items():
        print(f"probed nets: checking {cell} against spice/{cell}.spice")
        ports, found = schematic(cell)
        assert len(set(nets)) == len(nets), f"{cell} lists a net twice"
        assert not set(nets) - found, f"{cell} has no net {sorted(set(nets) - found)}"
        assert not set(nets) & ports, f"{cell} lists its ports {sorted(set(nets) & ports)}"


def test_each_instance_name_belongs_to_one_cell(listed):
    found = instances(set(listed))
    assert {"xctia", "xctia_control", "xbuf"} <= set(found)
    for name, cells in found.items():
        assert len(cells) == 1, f"{name} is an instance of {sorted(cells)}"


def test_benches_read_only_listed_nets(listed):
    found = instances(set(listed))
    read = set()
    for path in bench_files():
        print(f"probed nets: scanning {path.relative_to(ROOT)}")
        for instance, net in internal_reads(path.read_text(), found):
            cell = next(iter(found[instance]))
            assert net in listed[cell], f"{path.relative_to(ROOT)} reads {instance}.{net}, which is not listed"
            read.add((cell, net))
    # Keep the list to what the benches read
    for cell, nets in listed.items():
        unread = sorted(set(nets) - {net for owner, net in read if owner == cell})
        assert not unread, f"no bench reads {cell} nets {unread}"


def test_no_bench_probes_a_drawn_device_by_name(listed):
    found = instances(set(listed))
    names = {name for name, cells in found.items() if cells & set(DRAWN)}
    for path in bench_files():
        assert not device_probes(path.read_text(), names), f"{path.relative_to(ROOT)} probes a drawn device"


def test_scan_finds_a_read_of_an_unlisted_net():
    text = "* v(xs.xctia.cp) in a comment\nlet a = v(xs.xctia.fa) - v(xctia.cp)\n.nodeset v(xs.xbuf.o1)=1\n"
    assert internal_reads(text, {"xctia", "xbuf"}) == {("xctia", "fa"), ("xctia", "cp"), ("xbuf", "o1")}
    probes = "let gm = @n.xs.xctia.xm1a.nsg13_hv_pmos[gm] + @n.xbuf.xm1a.nsg13_hv_pmos[gm]\n"
    assert internal_reads(probes, {"xctia", "xbuf"}) == set()
    assert device_probes(probes, {"xctia"}) == ["@n.xs.xctia.xm1a.nsg13_hv_pmos["]

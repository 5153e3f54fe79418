"""Chopper CTIA core layout

Draws the cell ctia of spice/ctia.spice: each transistor finger and tap from the kit's PCells
through KLayout's Python module, placed and wired here with gdstk at explicit coordinates.

The devices stand in rows of single-finger units, all bottoms on one line. Below a row run
its gate tracks on Metal2, across the fingers run its source and drain tracks on Metal2, and
each net that leaves its row drops to its own Metal3 column in the channel on the left. Cint
stands left of the channel. Run it with `make layout`.
"""
import argparse
import atexit
import os
import re
import shutil
import sys
import tempfile
import tomllib
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]
# Give the kit's PCells a temporary folder of their own
# The library writes its preprocessed modules to fixed names in the temporary folder, so two
# runs at once, such as two fault builds, delete each other's files.
PCELL_FOLDER = tempfile.mkdtemp(prefix="ctia_pcells_")
atexit.register(shutil.rmtree, PCELL_FOLDER, ignore_errors=True)
tempfile.tempdir = PCELL_FOLDER
import klayout.db as kdb  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

# GDS layers of SG13G2
ACTIV, GATPOLY, CONT, METAL1 = (1, 0), (5, 0), (6, 0), (8, 0)
METAL2, METAL3, METAL4, METAL5, TOPMETAL1 = (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
NWELL, PSD, THICKGATEOX = (31, 0), (14, 0), (44, 0)
TEXT_TYPE, PIN_TYPE = 25, 2

# Track geometry
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.7
COLUMN_PITCH = 0.8
UNIT_GAP = 0.6
GRID = 0.005
# Between rows of another kind or bulk: NWell 1.8 um and nBuLay 3.2 um apart
WELL_GAP = 4.0

# Column order, left to right
# det and cp stand next to Cint, so their taps to the capacitor cross no other column.
COLUMNS = ["det", "cp", "out", "vref", "ga", "gb", "da", "db", "fa", "fb", "xa", "ya", "yb",
           "ta", "tb", "tail", "nbias", "ncasc", "pcasc", "ib", "ph1", "ph1_b", "ph2", "ph2_b",
           "rst", "rst_b", "vss", "vdd"]

# Label the internal nets that the benches read
PROBED = tomllib.loads((ROOT / "spice/probed_nets.toml").read_text())["ctia"]["nets"]


def snap(value):
    return round(value / GRID) * GRID


def unit(gate, left, right, w, l):
    """One finger: gate net, left and right diffusion nets, width and length in um."""
    return dict(gate=gate, left=left, right=right, w=w, l=l)


def dummy(net, w, l):
    """A finger with gate, source and drain on one net."""
    return dict(gate=net, left=net, right=net, w=w, l=l, dummy=True)


def pattern(order, devices, w, l):
    """Fingers in the order of a string of device letters; '-' is a dummy."""
    return [dummy(devices["-"], w, l) if letter == "-" else unit(*devices[letter], w, l)
            for letter in order]


# Rows, bottom to top
# Each row lists (kind, bulk, fingers). Device letters map to (gate, left, right).
# NMOS sinks and their bias copies: A/B the sinks (108u/3u in six fingers each),
# n the sink-gate diode xmb3, p the pcasc sink xmb7.
ROW_SINKS = ("nmos", "vss", pattern(
    "-npABBAABBAABBApn-",
    {"A": ("nbias", "vss", "da"), "B": ("nbias", "vss", "db"), "n": ("nbias", "vss", "nbias"),
     "p": ("nbias", "vss", "pcasc"), "-": "vss"}, 18, 3))
# NMOS cascodes: A/B xmn2a/xmn2b (60u/2u in six fingers), c the ncasc diode xmb5
ROW_CASCODES_N = ("nmos", "vss", pattern(
    "-cccABBAABBAABBAccc-",
    {"A": ("ncasc", "fa", "xa"), "B": ("ncasc", "fb", "out"), "c": ("ncasc", "nx", "ncasc"),
     "-": "vss"}, 10, 2) + [unit("ncasc", "vss", "nx", 3.8, 2)])
# NMOS switches: folding chopper, input chopper and reset switch
ROW_SWITCHES_N = ("nmos", "vss", [
    unit("rst", "det", "out", 0.6, 0.45),
    unit("ph1", "det", "gb", 1, 0.45), unit("ph1", "vref", "ga", 1, 0.45),
    unit("ph2", "det", "ga", 1, 0.45), unit("ph2", "vref", "gb", 1, 0.45),
    unit("ph2_b", "da", "fa", 4, 0.45), unit("ph2_b", "db", "fb", 4, 0.45),
    unit("ph1_b", "da", "fb", 4, 0.45), unit("ph1_b", "db", "fa", 4, 0.45)])
# PMOS switches: reset switch, input chopper and cascode-source chopper
ROW_SWITCHES_P = ("pmos", "vdd", [
    unit("rst_b", "det", "out", 0.6, 0.45),
    unit("ph1_b", "det", "gb", 2, 0.45), unit("ph1_b", "vref", "ga", 2, 0.45),
    unit("ph2_b", "det", "ga", 2, 0.45), unit("ph2_b", "vref", "gb", 2, 0.45),
    unit("ph2", "ta", "ya", 8, 0.45), unit("ph2", "tb", "yb", 8, 0.45),
    unit("ph1", "ta", "yb", 8, 0.45), unit("ph1", "tb", "ya", 8, 0.45)])
# Input pair in its own well on tail: A/B xm1a/xm1b (40u/1u in four fingers)
ROW_PAIR = ("pmos", "tail", pattern(
    "-ABBAABBA-",
    {"A": ("ga", "tail", "da"), "B": ("gb", "tail", "db"), "-": "tail"}, 10, 1))
# Mirrors of ib: T the tail xmt (eight fingers), i the ib diode xmb1, n xmb2, c xmb4
ROW_MIRRORS = ("pmos", "vdd", pattern(
    "-incTTTTTTTTcni-",
    {"T": ("ib", "vdd", "tail"), "i": ("ib", "vdd", "ib"), "n": ("ib", "vdd", "nbias"),
     "c": ("ib", "vdd", "ncasc"), "-": "vdd"}, 12, 2))
# PMOS current sources: A/B xmp1a/xmp1b (60u/2u in four fingers)
ROW_SOURCES_P = ("pmos", "vdd", pattern(
    "-ABBAABBA-",
    {"A": ("xa", "vdd", "ta"), "B": ("xa", "vdd", "tb"), "-": "vdd"}, 15, 2))
# PMOS cascodes: A/B xmp2a/xmp2b (40u/1u in four fingers), c the pcasc diode xmb9
ROW_CASCODES_P = ("pmos", "vdd", pattern(
    "-ccABBAABBAcc-",
    {"A": ("pcasc", "ya", "xa"), "B": ("pcasc", "yb", "out"), "c": ("pcasc", "px", "pcasc"),
     "-": "vdd"}, 10, 1) + [unit("pcasc", "vdd", "px", 6, 2)])

ROWS = [ROW_SINKS, ROW_CASCODES_N, ROW_SWITCHES_N, ROW_SWITCHES_P, ROW_PAIR, ROW_MIRRORS,
        ROW_SOURCES_P, ROW_CASCODES_P]


def cint_units(schematic):
    """Count the parallel cap_cmim units of Cint in the schematic and read their size."""
    units = re.findall(r"^xcint\d+\s+det\s+cp\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u",
                       schematic.read_text(), flags=re.MULTILINE)
    if not units or len(set(units)) != 1:
        raise SystemExit(f"layout: no uniform Cint units in {schematic}")
    w, l = (float(value) for value in units[0])
    return len(units), w, l


def ports(schematic):
    """The ports of the cell ctia in the schematic."""
    found = re.search(r"^\.subckt\s+ctia\s+(.+)$", schematic.read_text(), flags=re.MULTILINE)
    if not found:
        raise SystemExit(f"layout: no subcircuit ctia in {schematic}")
    return found.group(1).split()


class Kit:
    """The kit's PCells, each variant made once in one KLayout layout."""

    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cells = {}

    def cell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            text = {k: (v if isinstance(v, int) else str(v)) for k, v in params.items()}
            made = self.layout.create_cell(name, "SG13_dev", text)
            if made is None:
                raise SystemExit(f"layout: the kit has no PCell {name}")
            # Keep a static copy under a name of its own
            variant = f"{name}_{len(self.cells)}"
            static = self.layout.cell(self.layout.convert_cell_to_static(made.cell_index()))
            static.name = variant
            self.cells[key] = variant
        return self.cells[key]

    def write(self, path):
        self.layout.write(str(path))


class Drawing:
    """The top cell: PCell references, wires, vias and labels."""

    def __init__(self, kit):
        self.kit = kit
        self.top = gdstk.Cell("ctia")
        self.references = []

    def place(self, variant, x, y, rotation=0.0):
        self.references.append((variant, snap(x), snap(y), rotation))

    def box(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                     (snap(max(x0, x1)), snap(max(y0, y1))),
                                     layer=layer[0], datatype=layer[1]))

    def via(self, bottom, top, x, y, cuts=1):
        self.place(self.kit.cell("via_stack", b_layer=bottom, t_layer=top, vn_columns=cuts,
                                 vn_rows=cuts), x, y)

    def label(self, layer, net, x, y, port):
        self.top.add(gdstk.Label(net, (snap(x), snap(y)), layer=layer[0], texttype=TEXT_TYPE))
        if port:
            self.box((layer[0], PIN_TYPE), x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def write(self, path):
        with tempfile.TemporaryDirectory() as folder:
            cells_gds = Path(folder) / "pcells.gds"
            self.kit.write(cells_gds)
            cells = gdstk.read_gds(str(cells_gds))
        by_name = {cell.name: cell for cell in cells.cells}
        for variant, x, y, rotation in self.references:
            self.top.add(gdstk.Reference(by_name[variant], (x, y), rotation=rotation))
        # Keep only the top cell and the cells it uses
        library = gdstk.Library("ctia")
        library.add(self.top, *self.top.dependencies(True))
        library.write_gds(str(path))


class Channel:
    """Metal3 columns left of the rows, one a net, with the y of every track on it."""

    def __init__(self, x_right):
        self.x = {net: x_right - COLUMN_PITCH * (len(COLUMNS) - i) for i, net in
                  enumerate(COLUMNS)}
        self.taps = {net: [] for net in COLUMNS}

    def left_edge(self):
        return min(self.x.values()) - 0.5


def draw_track(drawing, channel, net, y, xs):
    """A Metal2 track at y over the x of its vias, run out to the net's column if it has one."""
    x0, x1 = min(xs), max(xs)
    if net in channel.x:
        x0 = min(x0, channel.x[net])
        channel.taps[net].append(y)
        drawing.via("Metal2", "Metal3", channel.x[net], y)
    drawing.box(METAL2, x0 - 0.145, y - TRACK_WIDTH / 2, x1 + 0.145, y + TRACK_WIDTH / 2)
    for x in xs:
        drawing.via("Metal1", "Metal2", x, y)
    if net in PROBED:
        drawing.label(METAL2, net, x0 + 0.3, y, port=False)


def draw_tap(drawing, channel, kind, net, x0, x1, y):
    """A tap strip along a row at y, tied to its net's Metal2 track on top of it."""
    length = snap(x1 - x0)
    if kind == "nmos":
        width = 0.78
        variant = drawing.kit.cell("ptap1", w="0.78u", l=f"{length}u")
    else:
        width = 1.0
        variant = drawing.kit.cell("ntap1", w="1u", l=f"{length}u")
    # Turn the vertical PCell strip to run along the row
    drawing.place(variant, x1, y - width / 2, rotation=1.5707963267948966)
    xs = [x0 + 0.5 + 2.0 * i for i in range(int((length - 1.0) / 2.0) + 1)]
    draw_track(drawing, channel, net, y, xs)


def row_end(row, x0):
    """The right edge of a row's last finger."""
    return x0 + sum(f["l"] + 0.68 + UNIT_GAP for f in row[2]) - UNIT_GAP


def draw_row(drawing, channel, row, y0, x0, x_well, bottom_tap):
    """Draw one row from its bottom y0 and return its top.

    Wells and taps of every row run to x_well: wells of one net but of other widths would
    leave notches in the buried layer that the kit derives from NWell (NBL.b).
    """
    kind, bulk, fingers = row
    gates = sorted({f["gate"] for f in fingers if not f.get("dummy")},
                   key=lambda n: COLUMNS.index(n) if n in COLUMNS else -1)
    nets = []
    for f in fingers:
        for net in (f["left"], f["right"]):
            if net not in nets:
                nets.append(net)
    tap_gap = 1.6 if kind == "nmos" else 2.2
    # Place the bottom tap, then the gate tracks
    y_tap_bottom = y0 + 0.8
    y_gate = {net: y_tap_bottom + tap_gap + TRACK_PITCH * i for i, net in enumerate(gates)}
    y_active = (max(y_gate.values()) if y_gate else y_tap_bottom) + 1.0
    y_track = {net: y_active + 0.5 + TRACK_PITCH * i for i, net in enumerate(nets)}
    w_max = max(f["w"] for f in fingers)
    y_top_devices = max(y_active + w_max, max(y_track.values()) + 0.4)
    y_tap_top = y_top_devices + tap_gap

    via_x = {net: [] for net in nets}
    gate_x = {net: [] for net in gates}
    x = x0
    for f in fingers:
        w, l = f["w"], f["l"]
        name = "nmosHV" if kind == "nmos" else "pmosHV"
        drawing.place(drawing.kit.cell(name, w=f"{w}u", l=f"{l}u", ng="1"), x, y_active)
        x_left, x_right = x + 0.15, x + l + 0.53
        x_gate = x + 0.34 + l / 2
        # Extend the poly below the finger and contact it
        drawing.box(GATPOLY, x + 0.34, y_active - 0.70, x + 0.34 + l, y_active - 0.18)
        drawing.box(CONT, x_gate - 0.08, y_active - 0.52, x_gate + 0.08,
                    y_active - 0.36)
        if f.get("dummy"):
            # Tie gate, source and drain together
            drawing.box(METAL1, x + 0.07, y_active - 0.60, x + l + 0.61, y_active - 0.28)
            for x_stripe in (x_left, x_right):
                drawing.box(METAL1, x_stripe - 0.08, y_active - 0.60, x_stripe + 0.08,
                            y_active + 0.1)
        else:
            y_gate_track = y_gate[f["gate"]]
            drawing.box(METAL1, x_gate - 0.15, y_gate_track - 0.15, x_gate + 0.15,
                        y_active - 0.28)
            gate_x[f["gate"]].append(x_gate)
        for net, x_stripe in ((f["left"], x_left), (f["right"], x_right)):
            y_via = y_track[net]
            if y_via + 0.15 > y_active + w:
                drawing.box(METAL1, x_stripe - 0.08, y_active + w - 0.1, x_stripe + 0.08,
                            y_via + 0.105)
            via_x[net].append(x_stripe)
        x += l + 0.68 + UNIT_GAP
    x_end = x - UNIT_GAP

    # Cover the row with one well, implant and thick-oxide region
    drawing.box(THICKGATEOX, x0 - 0.62, y_active - 0.9, x_end + 0.62, y_top_devices + 0.62)
    if kind == "pmos":
        drawing.box(NWELL, x0 - 0.62, y_active - 0.9, x_well + 0.62, y_top_devices + 0.62)
        drawing.box(PSD, x0 - 0.18, y_active - 0.40, x_end + 0.18, y_active + w_max + 0.40)

    # Wire the tracks
    for net in gates:
        draw_track(drawing, channel, net, y_gate[net], gate_x[net])
    for net in nets:
        draw_track(drawing, channel, net, y_track[net], via_x[net])

    # Tap the substrate or the well at both sides of the row
    # A row on the same bulk as the row below shares that row's top tap, whose buried layer
    # would otherwise stand closer than NBL.b to its own.
    if kind == "pmos":
        drawing.box(NWELL, x0 - 0.62, y_tap_bottom - 0.8, x_well + 0.62, y_tap_top + 0.8)
    if bottom_tap:
        draw_tap(drawing, channel, kind, bulk, x0, x_well, y_tap_bottom)
    draw_tap(drawing, channel, kind, bulk, x0, x_well, y_tap_top)
    return y_tap_top + 0.8


def draw_cint(drawing, channel, units, w, l, x_right):
    """Stack the Cint units left of the channel and tie their plates to det and cp."""
    x0 = x_right - w
    y = 0.0
    for _ in range(units):
        drawing.place(drawing.kit.cell("cmim", w=f"{w}u", l=f"{l}u"), x0, y)
        # Tap the top plate (det) on TopMetal1 at the det column
        y_det = y + l * 0.75
        drawing.box(TOPMETAL1, x_right - 2.0, y_det - 0.82, channel.x["det"] + 0.82,
                    y_det + 0.82)
        drawing.via("Metal3", "TopMetal1", channel.x["det"], y_det, cuts=2)
        channel.taps["det"].append(y_det)
        # Tap the bottom plate (cp) on Metal5 at the cp column
        y_cp = y + l * 0.25
        drawing.box(METAL5, x_right, y_cp - 0.35, channel.x["cp"] + 0.35, y_cp + 0.35)
        drawing.via("Metal3", "Metal5", channel.x["cp"], y_cp, cuts=2)
        channel.taps["cp"].append(y_cp)
        y += l + 3.0


def draw_columns(drawing, channel, y_top, port_nets):
    """Draw each column over its taps and label the ports at the top."""
    for net, x in channel.x.items():
        ys = channel.taps[net]
        if not ys:
            raise SystemExit(f"layout: column {net} has no tap")
        y_high = y_top if net in port_nets else max(ys)
        drawing.box(METAL3, x - 0.15, min(ys) - 0.1, x + 0.15, y_high + 0.1)
        if net in port_nets:
            drawing.label(METAL3, net, x, y_high - 0.2, port=True)
        elif net in PROBED:
            drawing.label(METAL3, net, x, max(ys), port=False)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "build/gds/ctia.gds"))
    parser.add_argument("--schematic", default=str(ROOT / "spice/ctia.spice"))
    args = parser.parse_args()

    units, w_cint, l_cint = cint_units(Path(args.schematic))
    print(f"layout: Cint of {units} cap_cmim units of {w_cint} x {l_cint} um")
    drawing = Drawing(Kit())
    x_rows = 2.0
    channel = Channel(x_rows - 1.0)
    y = 0.0
    x_end = max(row_end(row, x_rows) for row in ROWS)
    previous = None
    for row in ROWS:
        # Part wells and substrate of different nets
        shared = (row[0], row[1]) == previous
        if previous is not None and not shared:
            y += WELL_GAP
        previous = (row[0], row[1])
        print(f"layout: row of {len(row[2])} {row[0]} fingers at y = {y:.2f} um")
        y = draw_row(drawing, channel, row, y, x_rows, x_end, bottom_tap=not shared)
    draw_cint(drawing, channel, units, w_cint, l_cint, channel.left_edge() - 2.5)
    draw_columns(drawing, channel, y, ports(Path(args.schematic)))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.write(out)
    print(f"layout: wrote {out}, {x_end - channel.left_edge() + w_cint + 2.5:.1f} x {y:.1f} um")


if __name__ == "__main__":
    main()

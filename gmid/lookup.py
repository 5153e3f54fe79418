"""Size a device from the gm/ID tables."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np


def load(device, corner="typical", folder=Path(__file__).parent / "tables"):
    path = Path(folder) / f"{device}_{corner}.csv"
    if not path.exists():
        raise FileNotFoundError(f"no gm/ID table {path}: run make gmid")
    with open(path) as handle:
        rows = [row for row in csv.reader(handle) if row and not row[0].startswith("#")]
    header, body = rows[0], np.array(rows[1:], dtype=float)
    return {name: body[:, index] for index, name in enumerate(header)}


def at(table, length_um, gm_id):
    """Interpolate every column at one length and gm/ID, in moderate or strong inversion."""
    lengths = np.unique(table["l_um"])
    if not lengths.min() <= length_um <= lengths.max():
        raise ValueError(f"L = {length_um} um is outside the table ({lengths.min()} to {lengths.max()})")
    result = {}
    for name in table:
        values = []
        for length in lengths:
            select = table["l_um"] == length
            order = np.argsort(table["gm_id"][select])
            values.append(np.interp(gm_id, table["gm_id"][select][order], table[name][select][order]))
        result[name] = float(np.interp(np.log(length_um), np.log(lengths), values))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("device", choices=["sg13_hv_nmos", "sg13_hv_pmos"])
    parser.add_argument("--l", type=float, required=True, help="length in um")
    parser.add_argument("--gmid", type=float, required=True, help="gm/ID in 1/V")
    parser.add_argument("--id", type=float, help="drain current in A, to give the width")
    parser.add_argument("--corner", default="typical")
    arguments = parser.parse_args()
    point = at(load(arguments.device, arguments.corner), arguments.l, arguments.gmid)
    for name, value in point.items():
        print(f"{name:10s} {value:.4g}")
    if arguments.id:
        print(f"{'w_um':10s} {arguments.id / point['id_per_w']:.4g}")


if __name__ == "__main__":
    sys.exit(main())

"""Frame noise from a .noise run."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
FRAME_S = 800e-6
DET_LIMIT_V = 5e-3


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
    if data.shape[0] < min_rows or data.shape[1] < 2 * columns:
        raise NoiseInputError(f"{path} holds {data.shape[1]} columns and {data.shape[0]} rows, "
                              f"expected {2 * columns} columns")
    if not np.all(np.isfinite(data)):
        raise NoiseInputError(f"{path} holds values that are not finite")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def frame_weight(frequency, frame_s=FRAME_S):
    """The CDS of an integrator as a current average: sinc^2(pi f T), its envelope mean above 10/T."""
    argument = np.pi * frequency * frame_s
    exact = (np.sin(argument) / argument) ** 2
    envelope = 1.0 / (2.0 * argument ** 2)
    return np.where(frequency < 10.0 / frame_s, exact, envelope)


def frame_current_noise(frequency, density_v, transfer_v_per_a, frame_s=FRAME_S):
    """Input-referred rms current over one frame from an output density and the input transfer."""
    frequency = np.asarray(frequency, dtype=float)
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseInputError("frequencies must rise and be positive")
    if np.any(np.asarray(transfer_v_per_a) <= 0):
        raise NoiseInputError("transfer must be positive at every frequency")
    input_psd = (np.asarray(density_v) / np.asarray(transfer_v_per_a)) ** 2
    grid = np.logspace(math.log10(frequency[0]), math.log10(frequency[-1]), 20000)
    psd = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(input_psd, 1e-60))))
    return math.sqrt(np.trapezoid(psd * frame_weight(grid, frame_s), grid))


def sampled_ktc_current(temp_c, cint_f, cds_total_f, cds_gain, lpf_total_f, frame_s=FRAME_S):
    """kT/C of the CDS clamp and of the low-pass's two samples, referred to the input current."""
    kt = BOLTZMANN * (temp_c + 273.15)
    clamp = math.sqrt(kt / cds_total_f) / cds_gain
    low_pass = math.sqrt(2 * kt / lpf_total_f)
    return math.hypot(clamp, low_pass) * cint_f / frame_s


def density_at(frequency, density, target):
    return float(np.exp(np.interp(math.log(target), np.log(frequency), np.log(density))))


def check_operating_point(path, limit=DET_LIMIT_V):
    _, (det_error, railed) = read_columns(path, 2, min_rows=1)
    if abs(det_error[-1]) > limit:
        raise NoiseInputError(f"operating point: det is {det_error[-1] * 1e3:.2f} mV from vref")
    if railed[-1] != 0:
        raise NoiseInputError("operating point: the integrator output is railed")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "27")))
    parser.add_argument("--cint", type=float, default=14e-12)
    parser.add_argument("--cds-total", type=float, default=17e-12, help="C2 + C1 + load")
    parser.add_argument("--cds-gain", type=float, default=0.82)
    parser.add_argument("--lpf-total", type=float, default=11e-12, help="sampling plus hold")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    try:
        print("noise: checking the operating point", flush=True)
        check_operating_point(folder / "operating_point.txt")
        print("noise: integrating the frame noise", flush=True)
        frequency, (density,) = read_columns(folder / "channel_noise.txt", 1)
        transfer_frequency, (transfer,) = read_columns(folder / "channel_transfer.txt", 1)
        if len(transfer_frequency) != len(frequency) or np.any(np.abs(transfer_frequency / frequency - 1) > 1e-6):
            raise NoiseInputError("noise and transfer frequencies differ")
        circuit = frame_current_noise(frequency, density, transfer)
        ktc = sampled_ktc_current(arguments.temp, arguments.cint, arguments.cds_total,
                                  arguments.cds_gain, arguments.lpf_total)
        buffer_frequency, (buffer_density,) = read_columns(folder / "buffer_noise.txt", 1)
    except NoiseInputError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"circuit_pa = {circuit * 1e12:.4g}")
    print(f"ktc_pa = {ktc * 1e12:.4g}")
    print(f"input_pa = {math.hypot(circuit, ktc) * 1e12:.4g}")
    print(f"buffer_1hz_nv = {density_at(buffer_frequency, buffer_density, 1.0) * 1e9:.4g}")
    print(f"buffer_100hz_nv = {density_at(buffer_frequency, buffer_density, 100.0) * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

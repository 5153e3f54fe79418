"""Count the supply-ramp runs that stop with a step too small."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ["ramp_stops", "ramp_stops_held"]
CORNERS = ["slow_cold", "typical"]
RAMP_END_US = 8.0


class RampError(Exception):
    pass


def reached_us(log_text):
    """The time a run reached, from its 'reached_us = value' line."""
    found = re.findall(r"^reached_us = (\S+)\s*$", log_text, re.MULTILINE)
    if len(found) != 1:
        raise RampError(f"expected one 'reached_us' line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError as error:
        raise RampError(f"reached_us is not a number: {found[0]}") from error


def stopped(log_text):
    """Whether a run stopped before the end of the ramp window."""
    time_us = reached_us(log_text)
    if time_us < RAMP_END_US * (1 - 1e-6):
        if "Timestep too small" not in log_text:
            raise RampError(f"run ended at {time_us} us without a step-too-small stop")
        return True
    return False


def count_stops(folder, samples):
    """Stops among the sample folders of one signoff sim run."""
    stops = []
    for sample in range(1, samples + 1):
        matches = sorted(Path(folder).glob(f"spec/*/*_sample_{sample}/run.log"))
        if len(matches) != 1:
            raise RampError(f"expected one run log of sample {sample} under {folder}, found {len(matches)}")
        text = matches[0].read_text(errors="replace")
        if stopped(text):
            stops.append((sample, reached_us(text)))
    return stops


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=8)
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--out", default=str(ROOT / "build" / "ramp_stops"))
    args = parser.parse_args()
    total = 0
    runs = 0
    for bench in BENCHES:
        for corner in CORNERS:
            folder = Path(args.out) / f"{bench}_{corner}"
            print(f"ramp-stops: {bench} at {corner}, {args.samples} seeds", flush=True)
            subprocess.run(["signoff", "sim", "benches/blocks.toml", bench, "--corner", corner,
                            "--samples", str(args.samples), "-j", str(args.jobs), "--out", str(folder)],
                           cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
            stops = count_stops(folder, args.samples)
            total += len(stops)
            runs += args.samples
            where = ", ".join(f"seed {seed} at {time_us:.2f} us" for seed, time_us in stops)
            print(f"ramp-stops: {bench} at {corner}: {len(stops)} of {args.samples} stop"
                  + (f" ({where})" if where else ""), flush=True)
    print(f"ramp-stops: {total} of {runs} runs stop")


if __name__ == "__main__":
    try:
        main()
    except RampError as error:
        print(f"ramp-stops: {error}", file=sys.stderr)
        sys.exit(1)

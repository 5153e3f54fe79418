"""Frame bench: five frames in parallel at the middle trim code, linearity and gain."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CURRENTS_A = [0.0, 5e-9, 10e-9, 15e-9, 20e-9]
WINDOW_S = 775e-6
GAIN_CURRENT_A = 10e-9
# The unlocked review run: a ripple 625 Hz above 1 MHz slips half a cycle each
# frame, and every frame starts at another ripple phase (delay from 12.5 us).
UNLOCKED_PERIOD_S = 1 / 1.000625e6
UNLOCKED_RUNS = [(0.0, 0.0), (5e-9, 0.2e-6), (10e-9, 0.4e-6), (15e-9, 0.6e-6), (20e-9, 0.8e-6), (20e-9, 0.3e-6)]
RIPPLE_DELAY_S = 12.5e-6
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class FrameError(Exception):
    pass


def inl_percent(currents, outputs):
    """Worst deviation from the least-squares line, in percent of the span from first to last."""
    if len(currents) != len(outputs) or len(currents) < 3:
        raise FrameError("need at least three frames, one output each")
    count = len(currents)
    mean_x = sum(currents) / count
    mean_y = sum(outputs) / count
    spread = sum((x - mean_x) ** 2 for x in currents)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(currents, outputs)) / spread
    full_scale = abs(outputs[-1] - outputs[0])
    if full_scale == 0:
        raise FrameError("the output does not move with the current")
    worst = max(abs(y - (mean_y + slope * (x - mean_x))) for x, y in zip(currents, outputs))
    return 100 * worst / full_scale


def gain_error_percent(ramp_signal, ramp_dark, current, window, cint):
    """The signal ramp less the dark ramp against I * T / Cint."""
    ideal = current * window / cint
    return 100 * abs((ramp_signal - ramp_dark) - ideal) / ideal


def spread_percent(first, second, full_scale):
    """The difference of two outputs in percent of the full scale."""
    if full_scale == 0 or not all(math.isfinite(value) for value in (first, second, full_scale)):
        raise FrameError("need two finite outputs and a full scale that is not zero")
    return 100 * abs(first - second) / abs(full_scale)


def read_figures(text, names):
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FrameError(f"expected one line '{name} = value', found {len(found)}")
        try:
            value = float(found[0])
        except ValueError as error:
            raise FrameError(f"{name} is not a number: {found[0]}") from error
        if not math.isfinite(value):
            raise FrameError(f"{name} is not finite")
        figures[name] = value
    return figures


LEAF_CELLS = ["bias_gen", "clkgen", "level_up", "ctia", "ctia_control", "lpf", "cds", "comparator", "buffer",
              "trim_dac", "cal_switch"]


def cell_includes(netlist):
    """The judged netlist for the bench's cell, and the schematic of every other leaf block."""
    judged = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.MULTILINE | re.IGNORECASE))
    if not judged:
        raise FrameError(f"{netlist} holds no subcircuit")
    includes = [f".include {netlist}"]
    includes += [f".include {ROOT / 'spice' / (cell + '.spice')}" for cell in LEAF_CELLS if cell not in judged]
    return includes


def deck(title, body_path, parameters):
    header = os.environ["SIGNOFF_HEADER"]
    lines = [title, f".include {header}", *cell_includes(os.environ["SIGNOFF_NETLIST"]),
             (ROOT / "benches" / "frame" / "circuit.sp").read_text(),
             (ROOT / "benches" / "frame" / "output.sp").read_text(),
             (ROOT / "benches" / "frame" / "bench_phases.sp").read_text(), body_path.read_text()]
    # The last definition of a parameter holds, so these follow the body's defaults.
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    lines += [".end", ""]
    return "\n".join(lines)


STARTED = []


def start(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    (folder / ".spiceinit").write_text("".join(f"osdi {osdi / name}\n" for name in OSDI))
    (folder / "run.sp").write_text(text)
    log = open(folder / "run.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    STARTED.append(process)
    return process


def stop_runs():
    """End the runs still going, so a failed bench leaves nothing behind."""
    for process in STARTED:
        if process.poll() is None:
            process.kill()


def finish(process, folder, names):
    if process.wait() != 0:
        raise FrameError(f"ngspice failed in {folder}")
    text = (folder / "run.log").read_text()
    if re.search(r"^Error", text, re.MULTILINE):
        raise FrameError(f"ngspice reported an error in {folder}")
    return read_figures(text, names)


def run_all(folder, settings, names, jobs):
    """Run one frame for each set of parameters, at most jobs at a time."""
    waiting = list(enumerate(settings))
    running = []
    results = [None] * len(settings)
    while waiting or running:
        while waiting and len(running) < jobs:
            index, parameters = waiting.pop(0)
            run_folder = folder / parameters.pop("folder")
            text = deck("Frame run", ROOT / "benches" / "frame" / "run.sp", parameters)
            running.append((index, start(run_folder, text), run_folder))
        index, process, run_folder = running.pop(0)
        results[index] = finish(process, run_folder, names)
    return results


def locked(folder, names, jobs):
    print(f"frame: running five frames at code 100000, {jobs} at a time", flush=True)
    settings = [{"folder": f"frame_{current * 1e9:02.0f}na", "iphoto": current} for current in CURRENTS_A]
    results = run_all(folder, settings, names, jobs)
    for current, result in zip(CURRENTS_A, results):
        print(f"frame: {current * 1e9:.0f} nA: out {result['frame_out']:.5f} V, ramp {result['frame_ramp']:.5f} V, "
              f"det_far - det {result['frame_far_offset'] * 1e6:.2f} uV", flush=True)
    outputs = [result["frame_out"] for result in results]
    ramps = [result["frame_ramp"] for result in results]
    cint = results[CURRENTS_A.index(GAIN_CURRENT_A)]["frame_cint"]
    print(f"cint_pf = {cint * 1e12:.4f}")
    print(f"far_offset_20na_uv = {results[-1]['frame_far_offset'] * 1e6:.3f}")
    print(f"ramp_inl_pct = {inl_percent(CURRENTS_A, ramps):.4f}")
    print(f"inl_pct = {inl_percent(CURRENTS_A, outputs):.4f}")
    print(f"gain_error_pct = {gain_error_percent(ramps[2], ramps[0], GAIN_CURRENT_A, WINDOW_S, cint):.4f}")


def unlocked(folder, names, jobs):
    print(f"frame: running {len(UNLOCKED_RUNS)} frames with the ripple at {1e-6 / UNLOCKED_PERIOD_S:.6f} MHz, "
          f"{jobs} at a time", flush=True)
    settings = [{"folder": f"frame_{current * 1e9:02.0f}na_{offset * 1e9:03.0f}ns", "iphoto": current,
                 "ripple_period": UNLOCKED_PERIOD_S, "ripple_delay": RIPPLE_DELAY_S + offset}
                for current, offset in UNLOCKED_RUNS]
    results = run_all(folder, settings, names, jobs)
    for (current, offset), result in zip(UNLOCKED_RUNS, results):
        print(f"frame: {current * 1e9:.0f} nA, ripple {offset * 1e6:.1f} us later: out {result['frame_out']:.5f} V, "
              f"ramp {result['frame_ramp']:.5f} V, out moves {result['frame_hold_mv']:.3f} mV in the hold", flush=True)
    currents = [current for current, _ in UNLOCKED_RUNS[:5]]
    outputs = [result["frame_out"] for result in results[:5]]
    full_scale = outputs[-1] - outputs[0]
    ramps = [result["frame_ramp"] for result in results[:5]]
    print(f"unlocked_inl_pct = {inl_percent(currents, outputs):.4f}")
    print(f"unlocked_ramp_inl_pct = {inl_percent(currents, ramps):.4f}")
    print(f"unlocked_phase_spread_pct = {spread_percent(results[4]['frame_out'], results[5]['frame_out'], full_scale):.4f}")
    print(f"unlocked_ramp_spread_mv = {abs(results[4]['frame_ramp'] - results[5]['frame_ramp']) * 1e3:.3f}")
    print(f"unlocked_hold_mv = {max(result['frame_hold_mv'] for result in results):.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--unlocked", action="store_true",
                        help="run the review frames with the ripple unlocked from clk, each at another phase")
    arguments = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    # FRAME_JOBS limits the ngspice runs at once on a shared machine.
    jobs = int(os.environ.get("FRAME_JOBS", "6"))
    names = ["frame_out", "frame_ramp", "frame_cint", "frame_far_offset", "frame_hold_mv"]
    try:
        if arguments.unlocked:
            unlocked(folder, names, jobs)
        else:
            locked(folder, names, jobs)
    except FrameError as error:
        print(f"frame: {error}", file=sys.stderr)
        stop_runs()
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Frame bench: five frames in parallel at the middle trim code, linearity and gain."""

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


LEAF_CELLS = ["bias_gen", "clkgen", "level_up", "ctia", "lpf", "cds", "comparator", "buffer", "trim_dac",
              "cal_switch"]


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
             (ROOT / "benches" / "frame" / "circuit.sp").read_text(), body_path.read_text()]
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


def finish(process, folder, names):
    if process.wait() != 0:
        raise FrameError(f"ngspice failed in {folder}")
    text = (folder / "run.log").read_text()
    if re.search(r"^Error", text, re.MULTILINE):
        raise FrameError(f"ngspice reported an error in {folder}")
    return read_figures(text, names)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    names = ["frame_out", "frame_ramp", "frame_cint", "frame_far_offset"]
    try:
        print("frame: running five frames in parallel at code 100000", flush=True)
        runs = []
        for current in CURRENTS_A:
            run_folder = folder / f"frame_{current * 1e9:02.0f}na"
            text = deck("Frame run", ROOT / "benches" / "frame" / "run.sp", {"iphoto": current})
            runs.append((start(run_folder, text), run_folder))
        results = [finish(process, run_folder, names) for process, run_folder in runs]
    except FrameError as error:
        print(f"frame: {error}", file=sys.stderr)
        # End the runs still going, so a failed bench leaves nothing behind.
        for process in STARTED:
            if process.poll() is None:
                process.kill()
        return 1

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
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Frame bench: trim search, five frames in parallel, linearity and gain."""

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


def static_trim(code, high):
    """Trim sources that hold one code from the start."""
    return [f"vb{bit} b{bit}_src 0 {high * ((code >> bit) & 1):g}" for bit in range(6)]


def swept_trim(high, first=50e-6, step=6.25e-6, edge=5e-9):
    """Trim sources that step through codes 0 to 63, one step a code from first on."""
    sources = []
    for bit in range(6):
        points = ["0 0"]
        level = 0
        for code in range(64):
            wanted = (code >> bit) & 1
            if wanted != level:
                time = first + code * step
                points += [f"{time:.9g} {high * level:g}", f"{time + edge:.9g} {high * wanted:g}"]
                level = wanted
        sources.append(f"vb{bit} b{bit}_src 0 pwl({' '.join(points)})")
    return sources


def read_sweep(text):
    """The code of least |bias| from the sweep's 'search CODE BIAS' lines."""
    found = re.findall(r"^search (\d+) (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 64 or [int(code) for code, _ in found] != list(range(64)):
        raise FrameError(f"the sweep printed {len(found)} of 64 codes")
    try:
        biases = [float(value) for _, value in found]
    except ValueError as error:
        raise FrameError(f"a sweep value is not a number: {error}") from error
    if not all(math.isfinite(value) for value in biases):
        raise FrameError("a sweep value is not finite")
    return min(range(64), key=lambda code: abs(biases[code])), biases


def deck(title, body_path, parameters, trim_sources):
    header = os.environ["SIGNOFF_HEADER"]
    lines = [title, f".include {header}", *cell_includes(os.environ["SIGNOFF_NETLIST"]),
             f".include {ROOT / 'spice' / 'channel_core.spice'}",
             (ROOT / "benches" / "frame" / "circuit.sp").read_text(), *trim_sources]
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    lines += [body_path.read_text(), ".end", ""]
    return "\n".join(lines)


STEP_LIMITS = ["100n", "90n", "110n"]


def with_step_limit(text, limit):
    """The deck with another limit on the transient's step."""
    changed, count = re.subn(r"^(tran \S+ \S+ \S+) \S+\s*$", rf"\g<1> {limit}", text, flags=re.MULTILINE)
    if count != 1:
        raise FrameError(f"expected one tran line with a step limit, found {count}")
    return changed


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


def run_with_retries(runs, names):
    """Wait for each run, and repeat one that stops with another step limit.

    ngspice stops now and then with a step too small during the supply ramp or
    at a clock edge, at a point that moves with the step limit, so a stopped
    run is repeated with the next limit before the bench gives up."""
    results = []
    for process, folder, text in runs:
        for attempt, limit in enumerate(STEP_LIMITS):
            try:
                results.append(finish(process, folder, names))
                break
            except FrameError as error:
                if attempt == len(STEP_LIMITS) - 1:
                    raise
                print(f"frame: {error}; repeating with a {STEP_LIMITS[attempt + 1]}s step limit", flush=True)
                process = start(folder, with_step_limit(text, STEP_LIMITS[attempt + 1]))
    return results


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    high = float(os.environ["SIGNOFF_VDDL"])
    try:
        print("frame: sweeping the trim code with the CTIA in reset", flush=True)
        search_folder = folder / "search"
        text = deck("Frame trim search", ROOT / "benches" / "frame" / "search.sp", {}, swept_trim(high))
        run_with_retries([(start(search_folder, text), search_folder, text)], [])
        code, biases = read_sweep((search_folder / "run.log").read_text())
        print(f"frame: trim code {code}, bias {biases[code] * 1e6:.1f} uV", flush=True)

        print("frame: running five frames in parallel", flush=True)
        runs = []
        for current in CURRENTS_A:
            run_folder = folder / f"frame_{current * 1e9:02.0f}na"
            text = deck("Frame run", ROOT / "benches" / "frame" / "run.sp", {"iphoto": current},
                        static_trim(code, high))
            runs.append((start(run_folder, text), run_folder, text))
        names = ["frame_out", "frame_ramp", "frame_cint", "frame_far_offset"]
        results = run_with_retries(runs, names)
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
    print(f"trim_code = {code}")
    print(f"search_bias_uv = {abs(biases[code]) * 1e6:.3f}")
    print(f"cint_pf = {cint * 1e12:.4f}")
    print(f"far_offset_20na_uv = {results[-1]['frame_far_offset'] * 1e6:.3f}")
    print(f"inl_pct = {inl_percent(CURRENTS_A, outputs):.4f}")
    print(f"gain_error_pct = {gain_error_percent(ramps[2], ramps[0], GAIN_CURRENT_A, WINDOW_S, cint):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

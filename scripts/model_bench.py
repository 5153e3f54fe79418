"""Model bench: block fits, the channel model and the transistors on a 10 nA frame."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from scripts.frame_bench import FrameError, cell_includes, read_figures, start, stop_runs
from scripts.noise_figure import NoiseInputError, read_columns

ROOT = Path(__file__).resolve().parent.parent
SIGNAL_A = 10e-9
DARK_A = 0.76e-9
DETECTOR_OHM = 16.7e3
DARK_WINDOW_S = 100e-6
AC_FREQUENCY_HZ = 1e3
RTL_SOURCES = [ROOT / "model" / "channel_model.sv", ROOT / "model" / "frame_run.sv"]

# Block decks, the dark run first since it takes longest
BLOCKS = {
    "dark": ["benches/frame/circuit.sp", "benches/frame/bench_phases.sp", "benches/model/dark.sp"],
    "ctia_dc": ["benches/model/ctia_dc.sp"],
    "ctia_ac": ["benches/model/ctia_ac.sp"],
    "trim": ["benches/trim_dac.sp"],
    "lpf": ["benches/frame/bench_phases.sp", "benches/model/lpf.sp"],
    "cds": ["benches/cds.sp"],
    "comparator": ["benches/model/comparator.sp"],
}
FRAME_BODY = ["benches/frame/circuit.sp", "benches/frame/bench_phases.sp", "benches/model/frame.sp"]

# Model parameters, each with its printed name and scale
PRINTED = [
    ("CintF", "cint_pf", 1e12),
    ("OtaGain", "ota_gain", 1.0),
    ("CtiaOffsetV", "ctia_offset_uv", 1e6),
    ("SwingLowV", "swing_low_v", 1.0),
    ("SwingHighV", "swing_high_v", 1.0),
    ("BufferOffsetV", "buffer_offset_uv", 1e6),
    ("TrimLsbV", "trim_lsb_uv", 1e6),
    ("HalfStepV", "half_step_uv", 1e6),
    ("LpfFraction", "lpf_fraction", 1.0),
    ("LpfLevelV", "lpf_level_v", 1.0),
    ("CdsGain", "cds_gain", 1.0),
    ("ComparatorOffsetV", "comparator_offset_uv", 1e6),
    ("ComparatorKickV", "comparator_kick_mv", 1e3),
]


class ModelError(Exception):
    pass


def read_sweep(path):
    """The input and output columns of an open-loop sweep's wrdata table."""
    _, columns = read_columns(path, 2)
    return columns


def fit_open_loop(inputs, outputs):
    """Gain, offset and swing of one open-loop sweep of the CTIA.

    The gain is the steepest slope, the swing runs between the outputs where
    the slope falls to a tenth of it, and the offset is the input at the
    middle of the swing.
    """
    if len(inputs) != len(outputs) or len(inputs) < 5:
        raise ModelError("the sweep needs five points or more, one output each")
    slopes = [abs((outputs[k + 1] - outputs[k - 1]) / (inputs[k + 1] - inputs[k - 1]))
              for k in range(1, len(inputs) - 1)]
    gain = max(slopes)
    steep = [k + 1 for k, slope in enumerate(slopes) if slope >= gain / 10]
    ends = [outputs[steep[0]], outputs[steep[-1]]]
    low, high = min(ends), max(ends)
    if steep[0] == 1 or steep[-1] == len(inputs) - 2:
        raise ModelError("the sweep does not reach both ends of the swing")
    middle = (low + high) / 2
    for k in range(len(inputs) - 1):
        if (outputs[k] - middle) * (outputs[k + 1] - middle) <= 0 and outputs[k] != outputs[k + 1]:
            offset = inputs[k] + (middle - outputs[k]) * (inputs[k + 1] - inputs[k]) / (outputs[k + 1] - outputs[k])
            return gain, offset, low, high
    raise ModelError("the output never crosses the middle of its swing")


def fit_ctia(straight, crossed):
    """The CTIA's gain, chopped offset and swing from both chopper states."""
    states = [fit_open_loop(*straight), fit_open_loop(*crossed)]
    return {
        "OtaGain": sum(state[0] for state in states) / 2,
        "CtiaOffsetV": sum(state[1] for state in states) / 2,
        "SwingLowV": max(state[2] for state in states),
        "SwingHighV": min(state[3] for state in states),
    }


def fit_cint(transimpedances, gain, frequency=AC_FREQUENCY_HZ):
    """Cint from the transimpedance A / (1 + A) / (2 pi f Cint) of each state."""
    if not transimpedances or any(not math.isfinite(value) or value <= 0 for value in transimpedances):
        raise ModelError("need a positive transimpedance for each chopper state")
    values = [gain / (1 + gain) / (2 * math.pi * frequency * value) for value in transimpedances]
    return sum(values) / len(values)


def read_repeated(text, name):
    """Every value of a line 'name = value', in order."""
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    try:
        values = [float(value) for value in found]
    except ValueError as error:
        raise ModelError(f"{name} is not a number") from error
    if not all(math.isfinite(value) for value in values):
        raise ModelError(f"{name} is not finite")
    return values


def fit_trim(text):
    """LSB and half step, averaged over both states."""
    figures = {}
    for name in ("lsb_uv", "half_lsb"):
        values = read_repeated(text, name)
        if len(values) != 2:
            raise ModelError(f"expected '{name}' for both chopper states, found {len(values)}")
        figures[name] = sum(values) / 2
    if read_repeated(text, "code_errors") != [0.0, 0.0]:
        raise ModelError("the trim sweep has control lines off their levels")
    lsb = figures["lsb_uv"] * 1e-6
    return {"TrimLsbV": lsb, "HalfStepV": figures["half_lsb"] * lsb}


def fit_frame_offset(dark_ramp, cint, gain, window=DARK_WINDOW_S, dark=DARK_A, detector=DETECTOR_OHM):
    """The bias across the detector from a dark ramp, in the model's terms.

    The integrator takes photocurrent + dark - bias / R_det, so a dark ramp
    above dark * T / Cint means a negative bias.
    """
    if not all(math.isfinite(value) for value in (dark_ramp, cint, gain)) or cint <= 0 or gain <= 0:
        raise ModelError("need a finite dark ramp and a positive Cint and gain")
    current = dark_ramp * cint * (1 + gain) / gain / window
    return {"BufferOffsetV": (dark - current) * detector}


def fit_lpf(level, step_input, first, second, third):
    """The fraction of the way that each period moves, from two periods."""
    fractions = []
    for before, after in ((first, second), (second, third)):
        if step_input == before:
            raise ModelError("the low-pass has reached its input before the second period")
        fractions.append((after - before) / (step_input - before))
    if any(not 0 < fraction < 1 for fraction in fractions):
        raise ModelError(f"the low-pass moves {fractions} of the way, outside 0 to 1")
    return {"LpfFraction": sum(fractions) / 2, "LpfLevelV": level}


def fit_comparator(strobes):
    """Offset and kick from decisions over a rising input difference.

    strobes holds (difference, output level, kick) for each strobe. The
    decisions must be low up to one point and high after it, and the offset
    lies midway between the last low and the first high.
    """
    if len(strobes) < 3:
        raise ModelError("need three strobes or more")
    differences = [strobe[0] for strobe in strobes]
    if any(after <= before for before, after in zip(differences, differences[1:])):
        raise ModelError("the input difference does not rise from strobe to strobe")
    decisions = []
    for _, level, _ in strobes:
        if 0.2 < level < 0.8:
            raise ModelError(f"a decision at {level:.2f} of VDDL is neither low nor high")
        decisions.append(level >= 0.8)
    flips = [k for k in range(1, len(decisions)) if decisions[k] != decisions[k - 1]]
    if len(flips) != 1 or decisions[0]:
        raise ModelError(f"the decisions do not go once from low to high: {decisions}")
    flip = flips[0]
    offset = (differences[flip - 1] + differences[flip]) / 2
    return {"ComparatorOffsetV": offset, "ComparatorKickV": max(strobe[2] for strobe in strobes)}


def read_strobes(text):
    found = re.findall(r"^strobe (\d+): (\S+) (\S+) (\S+)\s*$", text, re.MULTILINE)
    if not found:
        raise ModelError("the comparator run printed no strobe")
    try:
        return [tuple(float(value) for value in row[1:]) for row in found]
    except ValueError as error:
        raise ModelError("a strobe line holds a value that is not a number") from error


def ramp_error_percent(model_ramp, transistor_ramp):
    """The model's integrated output against the transistors'."""
    if not all(math.isfinite(value) for value in (model_ramp, transistor_ramp)) or transistor_ramp == 0:
        raise ModelError("need finite ramps and a transistor ramp that is not zero")
    return 100 * abs(model_ramp - transistor_ramp) / abs(transistor_ramp)


def body_text(path):
    """A deck's text without its title line, which only a whole deck's first line carries."""
    text = (ROOT / path).read_text()
    first, _, rest = text.partition("\n")
    return text if first.startswith(("*", ".")) else rest


def deck(title, bodies, parameters=None):
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}", *cell_includes(os.environ["SIGNOFF_NETLIST"])]
    lines += [body_text(body) for body in bodies]
    lines += [f".param {name}={value}" for name, value in (parameters or {}).items()]
    lines += [".end", ""]
    return "\n".join(lines)


def run_decks(folder, decks, jobs):
    """Run each deck in its own folder, at most jobs at a time, and return the logs."""
    waiting = list(decks.items())
    running = []
    logs = {}
    while waiting or running:
        while waiting and len(running) < jobs:
            name, text = waiting.pop(0)
            print(f"model: starting {name}", flush=True)
            running.append((name, start(folder / name, text)))
        finished = [(name, process) for name, process in running if process.poll() is not None]
        if not finished:
            time.sleep(1)
            continue
        for name, process in finished:
            running.remove((name, process))
            if process.returncode != 0:
                raise ModelError(f"ngspice failed in {folder / name}")
            log = (folder / name / "run.log").read_text()
            if re.search(r"^Error", log, re.MULTILINE):
                raise ModelError(f"ngspice reported an error in {folder / name}")
            print(f"model: {name} done", flush=True)
            logs[name] = log
    return logs


def fit_blocks(folder, logs):
    parameters = {}
    ctia = fit_ctia(read_sweep(folder / "ctia_dc" / "ctia_dc_straight.txt"),
                    read_sweep(folder / "ctia_dc" / "ctia_dc_crossed.txt"))
    parameters.update(ctia)
    transimpedances = [read_figures(logs["ctia_ac"], [f"transimpedance_{state}"])[f"transimpedance_{state}"]
                       for state in ("straight", "crossed")]
    parameters["CintF"] = fit_cint(transimpedances, ctia["OtaGain"])
    dark_ramp = read_figures(logs["dark"], ["dark_ramp"])["dark_ramp"]
    parameters.update(fit_frame_offset(dark_ramp, parameters["CintF"], ctia["OtaGain"]))
    parameters.update(fit_trim(logs["trim"]))
    lpf = read_figures(logs["lpf"], ["lpf_level", "lpf_input", "lpf_first", "lpf_second", "lpf_third"])
    parameters.update(fit_lpf(lpf["lpf_level"], lpf["lpf_input"], lpf["lpf_first"], lpf["lpf_second"],
                              lpf["lpf_third"]))
    parameters["CdsGain"] = read_figures(logs["cds"], ["cds_gain"])["cds_gain"]
    parameters.update(fit_comparator(read_strobes(logs["comparator"])))
    return parameters


def run_model(folder, parameters, current):
    """Run the model's frame at one current with the fitted parameters."""
    folder.mkdir(parents=True, exist_ok=True)
    fitted = folder / "fitted.sv"
    lines = ["// Fitted parameters, written by scripts/model_bench.py", "module fitted;"]
    lines += [f"    defparam frame_run.model.{name} = {value:.9e};" for name, value in parameters.items()]
    lines += ["endmodule", ""]
    fitted.write_text("\n".join(lines))
    binary = folder / "frame_run.vvp"
    print(f"model: running the model's frame at {current * 1e9:.0f} nA in Icarus", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, RTL_SOURCES), str(fitted)], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+photocurrent={current:.6e}"], check=True,
                            capture_output=True, text=True, timeout=300)
    return read_figures(result.stdout, ["model_ramp"])["model_ramp"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks-only", action="store_true", help="fit the parameters and run no frame")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model"))
    # MODEL_JOBS limits the ngspice runs at once on a shared machine.
    jobs = int(os.environ.get("MODEL_JOBS", "4"))
    decks = {}
    if not arguments.blocks_only:
        decks["frame"] = deck("Model frame at 10 nA", FRAME_BODY, {"iphoto": SIGNAL_A})
    decks.update({name: deck(f"Model block {name}", bodies) for name, bodies in BLOCKS.items()})
    try:
        logs = run_decks(folder, decks, jobs)
        parameters = fit_blocks(folder, logs)
        for name, printed, scale in PRINTED:
            print(f"{printed} = {parameters[name] * scale:.6g}")
        if arguments.blocks_only:
            return 0
        transistor = read_figures(logs["frame"], ["frame_ramp"])["frame_ramp"]
        model = run_model(folder / "model", parameters, SIGNAL_A)
        print(f"model_ramp_v = {model:.6f}")
        print(f"transistor_ramp_v = {transistor:.6f}")
        print(f"error_pct = {ramp_error_percent(model, transistor):.4f}")
    except (ModelError, FrameError, NoiseInputError, subprocess.CalledProcessError, subprocess.TimeoutExpired, FileNotFoundError) as error:
        print(f"model: {error}", file=sys.stderr)
        stop_runs()
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

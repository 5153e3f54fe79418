"""Logic figures from the Icarus reset test, SAR test and logic bench."""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["reset_sync.sv", "dual_edge_register.sv", "sar.sv", "frame_sequencer.sv", "channel_logic.sv"]
MODEL = ROOT / "model" / "channel_model.sv"
PAIR = ROOT / "tests" / "logic" / "channel_pair.sv"


class LogicOutputError(Exception):
    pass


def read_figure(output, name):
    """Read the one line 'name = N'; any other line that sets name is garbled."""
    lines = [line for line in output.splitlines() if re.match(rf"^{name}\s*=", line)]
    if len(lines) != 1:
        raise LogicOutputError(f"expected one line '{name} = N', found {len(lines)}")
    found = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not found:
        raise LogicOutputError(f"garbled line '{lines[0]}'")
    return int(found.group(1))


def read_counts(output):
    found = re.findall(r"^(\d+) passed, (\d+) failed$", output, re.MULTILINE)
    if not found:
        raise LogicOutputError("no 'N passed, M failed' line")
    passed, failed = (int(value) for value in found[-1])
    if passed + failed == 0:
        raise LogicOutputError("the test ran no case")
    return passed, failed


def read_bench(output):
    """Read the logic bench's failures and check them against its counts and miss lines."""
    failures = read_figure(output, "failures")
    passed, failed = read_counts(output)
    misses = len(re.findall(r"^miss: ", output, re.MULTILINE))
    if misses != failures:
        raise LogicOutputError(f"failures = {failures} but {misses} miss lines")
    if failed > failures or (failed == 0) != (failures == 0):
        raise LogicOutputError(f"failures = {failures} against {failed} failed lanes")
    return failures, passed, failed


def run_test(name, folder, extra=()):
    """Compile one bench of tests/logic with the RTL and run it; return its output."""
    binary = Path(folder) / f"{name}.vvp"
    sources = [str(ROOT / "rtl" / source) for source in SOURCES] + [str(path) for path in extra]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), *sources,
                    str(ROOT / "tests" / "logic" / f"{name}.sv")], check=True, cwd=ROOT)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, cwd=ROOT,
                            capture_output=True, text=True, timeout=900)
    return result.stdout


def main():
    with tempfile.TemporaryDirectory() as folder:
        try:
            print("logic: running the reset test in Icarus", flush=True)
            reset_output = run_test("reset_test", folder)
            unknowns = read_figure(reset_output, "reset_unknowns")
            reset_passed, reset_failed = read_counts(reset_output)
            print("logic: running the SAR test in Icarus", flush=True)
            sar_output = run_test("sar_test", folder)
            misses = read_figure(sar_output, "misses")
            read_counts(sar_output)
            print("logic: running the logic bench on the channel model in Icarus", flush=True)
            bench_output = run_test("logic_bench", folder, [MODEL, PAIR])
            failures, passed, failed = read_bench(bench_output)
        except (LogicOutputError, subprocess.CalledProcessError, subprocess.TimeoutExpired,
                FileNotFoundError) as error:
            print(f"logic: {error}", file=sys.stderr)
            return 1
    # list the bench's misses in the log
    for line in bench_output.splitlines():
        if line.startswith("miss: "):
            print(f"logic: {line}", file=sys.stderr)
    print(f"logic: the logic bench passed {passed} lanes and failed {failed}", flush=True)
    print(f"reset_unknowns = {unknowns}")
    print(f"reset_failures = {reset_failed}")
    print(f"sar_misses = {misses}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

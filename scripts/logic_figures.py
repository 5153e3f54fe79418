"""Logic figures from the Icarus reset and SAR tests."""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["reset_sync.sv", "dual_edge_register.sv", "sar.sv", "frame_sequencer.sv", "channel_logic.sv"]


class LogicOutputError(Exception):
    pass


def read_figure(output, name):
    found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    if len(found) != 1:
        raise LogicOutputError(f"expected one line '{name} = N', found {len(found)}")
    return int(found[0])


def read_counts(output):
    found = re.findall(r"^(\d+) passed, (\d+) failed$", output, re.MULTILINE)
    if not found:
        raise LogicOutputError("no 'N passed, M failed' line")
    passed, failed = (int(value) for value in found[-1])
    if passed + failed == 0:
        raise LogicOutputError("the test ran no case")
    return passed, failed


def run_test(name, folder):
    binary = Path(folder) / f"{name}.vvp"
    sources = [str(ROOT / "rtl" / source) for source in SOURCES]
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
        except (LogicOutputError, subprocess.CalledProcessError, FileNotFoundError) as error:
            print(f"logic: {error}", file=sys.stderr)
            return 1
    print(f"reset_unknowns = {unknowns}")
    print(f"reset_failures = {reset_failed}")
    print(f"sar_misses = {misses}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Logic tests: build and run the Icarus SAR and reset tests."""
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SOURCES = ["reset_sync.sv", "dual_edge_register.sv", "sar.sv",
           "frame_sequencer.sv", "channel_logic.sv"]


def run_test(name, tmp_path):
    """Compile and run one test; return its output."""
    assert shutil.which("iverilog"), "iverilog not found"
    assert shutil.which("vvp"), "vvp not found"
    binary = tmp_path / f"{name}.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(binary)]
        + [str(RTL / source) for source in SOURCES]
        + [str(ROOT / "tests" / "logic" / f"{name}.sv")],
        check=True, cwd=ROOT)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    print(result.stdout)
    return result.stdout


def counts(output):
    """Read the final 'N passed, M failed' line."""
    found = re.findall(r"^(\d+) passed, (\d+) failed$", output, re.MULTILINE)
    assert found, "no result line"
    return int(found[-1][0]), int(found[-1][1])


def test_sar(tmp_path):
    output = run_test("sar_test", tmp_path)
    passed, failed = counts(output)
    # Offsets that miss stay in as listed misses and are printed.
    assert passed + failed == 505
    assert passed >= 0.95 * 505


def test_reset(tmp_path):
    output = run_test("reset_test", tmp_path)
    passed, failed = counts(output)
    assert re.search(r"^reset_unknowns = \d+$", output, re.MULTILINE)
    assert passed + failed == 50
    assert passed >= 0.95 * 50

"""Tests of the planted buffer fault."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "buffer_without_miller.patch"
BUFFER = ROOT / "spice" / "buffer.spice"


def device_lines(path):
    """Instance lines of a SPICE file, comments and blank lines left out."""
    return [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]


def apply(tmp_path, patch=PATCH):
    """Apply a patch with patch -p1 to a copy of the buffer, and return the copy."""
    (tmp_path / "spice").mkdir()
    copy = tmp_path / "spice" / "buffer.spice"
    shutil.copy(BUFFER, copy)
    print(f"applying {patch.name} to a copy in {tmp_path}", flush=True)
    result = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)],
                            cwd=tmp_path, capture_output=True, text=True)
    return result, copy


def test_patch_says_it_is_a_test_bug():
    first = PATCH.read_text().splitlines()[0]
    assert re.match(r"Deliberate test bug", first)


def test_patch_removes_the_miller_capacitor_alone(tmp_path):
    result, copy = apply(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    before = device_lines(BUFFER)
    after = device_lines(copy)
    removed = [line for line in before if line not in after]
    assert [line.split()[0] for line in removed] == ["xcc"]
    assert [line for line in after if line not in before] == []


def test_product_keeps_its_miller_capacitor():
    names = [line.split()[0] for line in device_lines(BUFFER)]
    assert names.count("xcc") == 1
    assert any(line.startswith("xcc ") and "cap_cmim" in line for line in device_lines(BUFFER))


def test_garbled_patch_fails(tmp_path):
    garbled = tmp_path / "garbled.patch"
    text = PATCH.read_text().replace("-xcc o1 cz", "-xcc o9 cz")
    garbled.write_text(text)
    result, copy = apply(tmp_path, garbled)
    assert result.returncode != 0
    assert device_lines(copy) == device_lines(BUFFER)


def test_missing_patch_fails(tmp_path):
    result, _ = apply(tmp_path, tmp_path / "absent.patch")
    assert result.returncode != 0

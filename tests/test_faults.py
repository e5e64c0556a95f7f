"""Every planted fault still applies to the tree it is planted in."""

import glob
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATCHES = sorted(glob.glob(os.path.join(ROOT, "tests/faults/*.patch")))


@pytest.mark.parametrize("patch", PATCHES, ids=os.path.basename)
def test_patch_applies(patch, tmp_path):
    with open(patch) as handle:
        assert "deliberate test bug" in handle.readline().lower()
    for folder in ("spice", "cells", "benches"):
        shutil.copytree(os.path.join(ROOT, folder), tmp_path / folder)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", patch], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

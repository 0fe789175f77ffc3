# ------------------------------------------------------------------------------
# test_faults.py  Planted fault patches apply exactly to the tree
# ------------------------------------------------------------------------------

import pathlib
import shutil
import subprocess

import pytest

ROOT    = pathlib.Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug(path):
    assert path.read_text().startswith("Deliberate test bug:")


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_without_fuzz_or_offset(path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "fuzz" not in done.stdout and "offset" not in done.stdout, done.stdout

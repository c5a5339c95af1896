import subprocess
import shutil

import pytest

from hibit import ROOT

PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug_and_applies(tmp_path, path):
    assert "deliberate test bug" in path.read_text().split("\n")[0].lower()
    for name in ("designs", "templates"):
        shutil.copytree(ROOT / name, tmp_path / name)
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(path)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_patches_follow_the_committed_sources(tmp_path):
    subprocess.run(["python3", str(ROOT / "tests/faults/make_patches.py"), str(tmp_path)], check=True)
    for path in PATCHES:
        assert path.read_text() == (tmp_path / path.name).read_text(), f"{path.name} is stale: run tests/faults/make_patches.py"

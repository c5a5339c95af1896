import shutil
import subprocess

import pytest

from hibit import ROOT


def test_fresh_clone_runs_no_sizing(tmp_path):
    if not (ROOT / ".git").exists():
        pytest.fail("the project is not a git checkout")
    clone = tmp_path / "clone"
    subprocess.run(["git", "clone", "-q", str(ROOT), str(clone)], check=True)
    # an installed environment, as make test would leave it, so make -n does not stop at the venv step
    (clone / ".venv").mkdir()
    (clone / ".venv" / ".installed").touch()
    shutil.copy(ROOT / "pyproject.toml", clone / "pyproject.toml")
    listed = subprocess.run(["make", "-n", "test"], cwd=clone, capture_output=True, text=True)
    assert listed.returncode == 0, listed.stderr
    assert "first_sizing" not in listed.stdout
    assert "hibit.equations.start" not in listed.stdout
    assert "signoff run" in listed.stdout


def test_size_target_does_size_and_leaves_the_hand_sizing_to_its_own_target():
    listed = subprocess.run(["make", "-n", "size"], cwd=ROOT, capture_output=True, text=True)
    assert "hibit.optimise.sizing" in listed.stdout
    assert "hibit.first_sizing" not in listed.stdout
    listed = subprocess.run(["make", "-n", "first_sizing"], cwd=ROOT, capture_output=True, text=True)
    assert "hibit.first_sizing" in listed.stdout

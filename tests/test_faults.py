import importlib.util
import shutil
import subprocess

import pytest

from hibit import ROOT, design as design_file, layout, netlist

PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))
DESIGN_PATCHES = [path for path in PATCHES if "designs/miller_opamp.json" in path.read_text()]


def load_generator():
    spec = importlib.util.spec_from_file_location("make_patches", ROOT / "tests/faults/make_patches.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def patched_copy(folder, path):
    for name in ("designs", "templates"):
        shutil.copytree(ROOT / name, folder / name)
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(path)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "designs/miller_opamp.json"


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug_and_applies(tmp_path, path):
    assert "deliberate test bug" in path.read_text().split("\n")[0].lower()
    patched_copy(tmp_path, path)


@pytest.mark.parametrize("path", DESIGN_PATCHES, ids=lambda path: path.stem)
def test_patched_design_passes_the_design_check_and_the_placement(tmp_path, path):
    design_path = patched_copy(tmp_path, path)
    design = design_file.load(design_path)
    spice = netlist.write(tmp_path / "miller_opamp.spice", netlist.render_netlist(design))
    script, plan = layout.generate(design_path, spice, tmp_path / "miller_opamp.tcl")
    assert script.read_text()
    assert "ratio reached is" in path.read_text().split("\n")[1]


def test_patches_follow_the_committed_sources(tmp_path):
    subprocess.run(["python3", str(ROOT / "tests/faults/make_patches.py"), str(tmp_path)], check=True)
    for path in PATCHES:
        assert path.read_text() == (tmp_path / path.name).read_text(), f"{path.name} is stale: run tests/faults/make_patches.py"


def test_quarter_of_an_off_grid_capacitor_snaps_down():
    make_patches = load_generator()
    device = {"kind": "cap_mim_m3_1", "w": 24.25, "l": 24.25}
    make_patches.quarter_capacitor(device)
    assert device == {"kind": "cap_mim_m3_1", "w": 12.12, "l": 12.12}
    assert device["w"] * device["l"] / 24.25 ** 2 <= 0.25


def test_odd_finger_count_halves_the_finger_width_down_onto_the_grid():
    make_patches = load_generator()
    device = {"kind": "pfet", "w": 35.0, "l": 2, "nf": 3}
    make_patches.halve_transistor(device)
    assert device["nf"] == 3
    assert device["w"] == pytest.approx(5.83 * 3)
    assert device["w"] / 35.0 <= 0.5
    assert design_file.on_grid(device["w"] / device["nf"])


def test_even_finger_count_halves_the_count():
    make_patches = load_generator()
    device = {"kind": "pfet", "w": 220.0, "l": 2, "nf": 10}
    make_patches.halve_transistor(device)
    assert device == {"kind": "pfet", "w": 110.0, "l": 2, "nf": 5}


def test_size_just_on_the_grid_stays():
    make_patches = load_generator()
    assert make_patches.snapped_down(12.12) == 12.12
    assert make_patches.snapped_down(12.129999) == 12.12
    assert make_patches.snapped_down(12.13) == 12.13

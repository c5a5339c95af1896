import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hibit import conditions, design as design_file, netlist, runner

CASES = Path(__file__).resolve().parent / "cases"
GBW = 150e6
FIRST_POLE = 15e3
LOAD = 2e-12


def test_ngspice_is_installed():
    assert shutil.which("ngspice"), "these benches need ngspice"


def loop_gain(frequency, second_pole=225e6, output_ohms=0.0, input_farads=0.0):
    """Loop gain of the behavioural models in unity feedback with the bench's 2 pF loads.

    Each output's series resistance sees its own load and the other side's input capacitance in parallel."""
    s = 2j * np.pi * frequency
    gain = (GBW / FIRST_POLE) / ((1 + s / (2 * np.pi * FIRST_POLE)) * (1 + s / (2 * np.pi * second_pole)))
    return gain / (1 + s * output_ohms * (LOAD + input_farads))


def crossing(**model):
    """(ugf in MHz, phase margin in deg) of loop_gain, by bisection on a log scale."""
    low, high = 1e6, 1e10
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop_gain(middle, **model)) > 1 else (low, middle)
    return low / 1e6, 180 + math.degrees(np.angle(loop_gain(low, **model)))


def differential_figures(model, folder):
    """ugf_mhz and pm_deg of the loop bench with the op-amp replaced by a behavioural model.

    The models have no common-mode loop, so the bench's common-mode part fails on them with ngspice errors.
    Only the log up to the print of pm_deg is read, and it must be free of errors. The cm lines after it are
    not what this test checks."""
    # the models have none of the block's inner nodes to guess
    title, _, body = netlist.render_bench("loop", design_file.load(), inner={}).partition("\n")

    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(runner.SPICEINIT)
    (folder / "run.sp").write_text("\n".join([title, f'.include "{model}"', body]))

    # stdout is line-buffered so that each error lands in the log next to the analysis that made it
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)})
    (folder / "run.out").write_text(done.stdout)
    end = re.search(r"(?m)^pm_deg = .*$", done.stdout)
    assert end, f"the loop bench printed no pm_deg; see {folder}/run.out"
    differential = done.stdout[:end.end()]
    error = runner.ERRORS.search(differential)
    assert not error, f"{error[0].strip()} in the differential part; see {folder}/run.out"
    found = runner.values(differential)
    return found["ugf_mhz"], found["pm_deg"]


def test_two_pole_model(tmp_path):
    ugf_mhz, pm_deg = differential_figures(CASES / "two_pole_model.spice", tmp_path)

    assert crossing() == pytest.approx((129.9, 60.0), abs=0.05)
    assert pm_deg == pytest.approx(60.0, abs=0.5)
    assert ugf_mhz == pytest.approx(129.9, abs=1.5)


@pytest.mark.parametrize("model, input_farads", [("two_pole_rout.spice", 0.0), ("two_pole_rout_cin.spice", 1e-12)])
def test_output_resistance(tmp_path, model, input_farads):
    # with input capacitance the voltage injection alone misses the load on the output, so the probe currents
    # must enter the result for it to agree
    expected_ugf, expected_pm = crossing(output_ohms=200, input_farads=input_farads)
    ugf_mhz, pm_deg = differential_figures(CASES / model, tmp_path)

    assert expected_pm < 50
    assert pm_deg == pytest.approx(expected_pm, abs=0.5)
    assert ugf_mhz == pytest.approx(expected_ugf, abs=1.5)


def test_planted_second_pole(tmp_path):
    ugf_mhz, pm_deg = differential_figures(CASES / "two_pole_pm45.spice", tmp_path)

    assert crossing(second_pole=106.066017e6)[1] == pytest.approx(45.0, abs=0.05)
    assert pm_deg == pytest.approx(45.0, abs=0.5)
    assert ugf_mhz == pytest.approx(106.1, abs=1.5)


def test_reversed_model_reads_a_lost_margin(tmp_path):
    # by hand: the loop is the two-pole model's turned by 180 deg, so it crosses at the same frequency with
    # 60.0 - 180 = -120.0 deg; cph starts it near +90 deg, and without the fold it would read 240 deg
    ugf_mhz, pm_deg = differential_figures(CASES / "two_pole_reversed.spice", tmp_path)

    assert pm_deg == pytest.approx(-120.0, abs=0.5)
    assert ugf_mhz == pytest.approx(129.9, abs=1.5)


@pytest.mark.parametrize("model, expected", [("two_pole_model.spice", 60.0), ("two_pole_reversed.spice", -120.0)],
                         ids=["negative feedback", "positive feedback"])
def test_ac_bench_margin_of_the_behavioural_models(tmp_path, model, expected):
    # the open-loop gain is the unity-feedback loop of the loop bench, so the same hand figures hold
    deck = netlist.write(tmp_path / "ac.sp", netlist.render_bench("ac", design_file.load(), inner={}))
    found = runner.run(deck, tmp_path / "run", CASES / model, conditions.typical())
    assert found["gbw_mhz"] == pytest.approx(129.9, abs=1.5)
    assert found["pm_deg"] == pytest.approx(expected, abs=0.5)

import os
import subprocess
import sys

import pytest
import sympy as sp

from hibit import ROOT, spec
from hibit.equations import papers
from hibit.equations.papers import a1, a2, a3, a4, d


def test_equation_4_from_equation_3():
    stf, _ = papers.transfer_functions()
    assert stf == 1
    expected = 1 + (a1 * a4 - 2) * d + (1 + a1 * a2 * a3 - a1 * a4) * d**2
    assert sp.expand(papers.ntf_denominator() - expected) == 0


def test_equation_5_from_equation_4():
    found = papers.conditions()
    assert found["a1 a4"] == (a1 * a4, 2)
    assert found["a1 a2 a3"] == (a1 * a2 * a3, 1)


def test_stated_coefficients_break_only_the_second_condition():
    found = papers.check(papers.FARSI_COEFFICIENTS)
    assert found.broken == ["a1 a2 a3"]
    assert found.products == {"a1 a4": pytest.approx(2.0), "a1 a2 a3": pytest.approx(0.5)}
    assert found.denominator == pytest.approx([1.0, 0.0, -0.5])
    assert [pole.real for pole in found.poles] == pytest.approx([0.5**0.5, -(0.5**0.5)])
    assert found.stf_is_one
    assert found.inband_db == pytest.approx(6.02, abs=0.01)
    assert found.gain_half_fs == pytest.approx(8.0)


@pytest.mark.parametrize("coefficients", [
    {"a1": 0.5, "a2": 1.0, "a3": 2.0, "a4": 4.0},
    {"a1": 0.5, "a2": 0.5, "a3": 4.0, "a4": 4.0},
    {"a1": 0.25, "a2": 0.5, "a3": 8.0, "a4": 8.0},
])
def test_consistent_set_passes(coefficients):
    found = papers.check(coefficients)
    assert found.broken == []
    assert found.denominator == pytest.approx([1.0, 0.0, 0.0])
    assert found.inband_db == pytest.approx(0.0)
    assert found.gain_half_fs == pytest.approx(4.0)


def test_first_condition_just_past():
    found = papers.check({"a1": 0.5, "a2": 1.0, "a3": 2.0, "a4": 4.002})
    assert found.broken == ["a1 a4"]


def test_bad_coefficient_fails():
    with pytest.raises(ValueError, match="a3"):
        papers.check({"a1": 0.5, "a2": 1.0, "a3": 0.0, "a4": 4.0})


def test_command_prints_both_comparisons(capsys):
    assert papers.main([]) == 0
    out = capsys.readouterr().out
    assert papers.GRILO in out and papers.FARSI in out
    assert "comparison only" in out
    assert "oversampling ratio  32" in out
    assert "least Cs at 80 dB" in out
    assert "a1 a2 a3 = 0.5, not 1, broken" in out
    assert "a1 a4 = 2, holds" in out
    assert "1 - 0.5 z^-2" in out and "STF = 1 still holds" in out
    assert "128 MHz" in out and "256 MHz" in out


def test_command_fails_without_the_limits_file(tmp_path, capsys):
    assert papers.main(["--limits", str(tmp_path / "none.toml")]) != 0
    assert "no limits file" in capsys.readouterr().err


def test_command_fails_without_the_modulator_row(tmp_path, capsys):
    blocks = spec.PATH.read_text().split("[[spec]]")
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]]".join(block for block in blocks if 'name = "modulator_sndr"' not in block))
    assert papers.main(["--limits", str(path)]) != 0
    assert "modulator_sndr" in capsys.readouterr().err


def test_module_runs():
    environment = os.environ | {"PYTHONPATH": str(ROOT / "src")}
    done = subprocess.run([sys.executable, "-m", "hibit.equations.papers"], capture_output=True, text=True,
                          cwd=ROOT, env=environment, timeout=120)
    assert done.returncode == 0, done.stderr
    assert papers.GRILO in done.stdout and papers.FARSI in done.stdout

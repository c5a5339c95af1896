import copy
import math

import pytest
import sympy as sp

from hibit import design, spec
from hibit.equations import modulator

BOLTZMANN = 1.380649e-23


def limits(tmp_path, drop=None, change=None):
    """A copy of the locked limits file without the row named drop, with text replaced by change."""
    blocks = spec.PATH.read_text().split("[[spec]]")
    kept = [blocks[0]] + [block for block in blocks[1:] if f'name = "{drop}"' not in block]
    text = "[[spec]]".join(kept)
    for old, new in (change or {}).items():
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_oversampling_ratio():
    assert modulator.budget().osr == 32
    assert sp.simplify(modulator.OSR.subs({modulator.f_s: 32_000_000, modulator.f_b: 500_000})) == 32


def test_asked_dynamic_range_comes_from_the_limits_file():
    assert modulator.budget().sndr_db_asked == spec.row(spec.load(), "modulator_sndr")["min"] == 70


def test_least_cs_by_hand():
    # 0.7 V peak sine, 70 dB, input and DAC branches at 4 kT/Cs each, kT/C given half the noise power
    kt = BOLTZMANN * 300.0
    noise = 0.7**2 / 2 / 10 ** (70 / 10)
    cs = 2 * 4 * kt / (32 * 0.5 * noise)
    assert modulator.budget().cs_min_pf == pytest.approx(cs * 1e12, rel=0.01)
    assert modulator.budget(dac_branch=False).cs_min_pf == pytest.approx(cs * 1e12 / 2, rel=0.01)


def test_one_db_more_needs_126_percent(tmp_path):
    asked = modulator.budget()
    harder = modulator.budget(limits(tmp_path, change={"min = 70\n": "min = 71\n"}))
    assert harder.sndr_db_asked == 71
    assert harder.cs_min_pf / asked.cs_min_pf == pytest.approx(10**0.1, rel=1e-9)
    assert harder.cs_min_pf / asked.cs_min_pf == pytest.approx(1.26, abs=0.005)


def test_hotter_row_needs_more(tmp_path):
    change = {
        'corners = ["tt"]\nreason = "a modulator': 'corners = ["ss"]\nreason = "a modulator',
        'name = "ss"\nprocess = "ss"\nvdd = 3.3\ntemp = 27': 'name = "ss"\nprocess = "ss"\nvdd = 3.3\ntemp = 85',
    }
    path = limits(tmp_path, change=change)
    hot = modulator.budget(path)
    assert hot.kelvin == pytest.approx(358.15)
    assert hot.cs_min_pf / modulator.budget().cs_min_pf == pytest.approx(358.15 / 300.15)


def test_quantisation_of_17_levels_by_hand():
    step = 1.4 / 16
    hand = step**2 / 12 * math.pi**4 / (5 * 32**5)
    found = modulator.budget()
    assert found.quantisation_v2 == pytest.approx(hand, rel=1e-9)
    assert found.sqnr_db == pytest.approx(88.2, abs=0.05)
    assert found.quantisation_fits
    values = {modulator.v_fs: 0.7, modulator.levels: 17, modulator.osr: 32}
    exact = modulator.value(modulator.QUANTISATION_EXACT, values)
    assert exact == pytest.approx(hand, rel=0.01) and exact < hand


def test_standard_formula_is_the_leading_term():
    standard = modulator.LSB**2 / 12 * sp.pi**4 / (5 * modulator.osr**5)
    assert sp.simplify(modulator.QUANTISATION - standard) == 0


def test_opamp_share_by_hand():
    found = modulator.budget()
    noise = 0.7**2 / 2 / 1e7
    assert found.opamp_gain == 2
    assert found.opamp_v2 == pytest.approx((2 * 20e-6) ** 2)
    assert found.opamp_allowed_uvrms == pytest.approx(math.sqrt(0.25 * noise) / 2 * 1e6)
    assert found.opamp_fits
    assert modulator.budget(dac_branch=False).opamp_gain == 1


@pytest.mark.parametrize("row_uvrms, fits", [(39.0, True), (39.3, False)])
def test_opamp_row_just_past_its_share(tmp_path, row_uvrms, fits):
    path = limits(tmp_path, change={"max = 20\nunit = \"uVrms\"": f"max = {row_uvrms}\nunit = \"uVrms\""})
    assert modulator.budget(path).opamp_fits is fits


def test_chosen_cs_is_rounded_up_to_the_mim_step():
    found = modulator.budget()
    assert found.cs_min_pf * modulator.CS_MARGIN <= found.cs_pf
    assert found.cs_pf == pytest.approx(0.2) and found.cf_pf == pytest.approx(0.4)
    on_step = 0.15 / found.cs_min_pf
    assert modulator.budget(margin=on_step).cs_pf == pytest.approx(0.15)
    assert modulator.budget(margin=on_step * 1.001).cs_pf == pytest.approx(0.2)


def test_cf_follows_a1():
    assert modulator.budget(cs_pf=1.0).cf_pf == pytest.approx(2.0)
    assert modulator.budget(cs_pf=1.0, a1=0.25).cf_pf == pytest.approx(4.0)
    assert modulator.budget(cs_pf=1.0, a1=1.0).cf_pf == pytest.approx(1.0)


def test_beta_and_load_by_hand():
    found = modulator.budget(cs_pf=1.0, cf_pf=2.0, cin_pf=0.3)
    external = 1.0 / 2 + modulator.COMPARATOR_PF
    assert found.external_load_pf == pytest.approx(external)
    assert found.beta_integrating == pytest.approx(2.0 / (2.0 + 1.0 + 0.3))
    assert found.beta_sampling == pytest.approx(2.0 / (2.0 + 0.3))
    assert found.load_integrating_pf == pytest.approx(external + 2.0 * 1.3 / 3.3)
    assert found.load_sampling_pf == pytest.approx(external + 2.0 * 0.3 / 2.3)
    assert found.beta_integrating_dac == pytest.approx(2.0 / (2.0 + 1.0 + 1.0 + 0.3))
    assert found.load_integrating_dac_pf == pytest.approx(external + 2.0 * 2.3 / 4.3)


@pytest.mark.parametrize("cs_pf, external", [(0.79, 0.5), (0.8, 0.5), (0.82, 0.51)])
def test_external_load_floor(cs_pf, external):
    assert modulator.budget(cs_pf=cs_pf).external_load_pf == pytest.approx(external)


def test_settling_requirements_by_hand():
    found = modulator.budget(cs_pf=1.0, cf_pf=2.0, cin_pf=0.3)
    assert found.step_out_v == pytest.approx(0.5)
    assert found.error_allowed == pytest.approx(0.001)
    assert found.time_constants == pytest.approx(math.log(1000))
    assert found.beta_gbw_min_mhz == pytest.approx(math.log(1000) / (2 * math.pi * 12e-9) / 1e6)
    assert found.gbw_min_mhz == pytest.approx(found.beta_gbw_min_mhz * 3.3 / 2.0)
    assert found.slew_ns == pytest.approx(6.0)
    assert found.beta_gbw_slewing_min_mhz == pytest.approx(2 * found.beta_gbw_min_mhz)
    assert found.slew_v_per_us == pytest.approx(0.25 / 6e-9 / 1e6)
    assert modulator.budget(cs_pf=1.0, cf_pf=1.0).step_out_v == pytest.approx(1.0)


def test_design_file_integrator():
    found = modulator.integrator(design.load(), cin_pf=0.3)
    assert (found.cs_pf, found.cf_pf, found.a1) == (1.0, 2.0, 0.5)
    assert found.beta_integrating == pytest.approx(2.0 / 3.3)


def test_design_without_integrator_fails():
    broken = copy.deepcopy(design.load())
    del broken["integrator"]
    with pytest.raises(ValueError, match="integrator"):
        modulator.integrator(broken)


@pytest.mark.parametrize("options", [
    {"cs_pf": 0.0}, {"cs_pf": -1.0}, {"cf_pf": 0.0}, {"cs_pf": 1.0, "cf_pf": -2.0}, {"cin_pf": -0.1},
    {"comparator_pf": -0.01}, {"cs_pf": "1 pF"}, {"cs_pf": math.nan},
])
def test_bad_capacitance_fails(options):
    with pytest.raises(ValueError) as error:
        modulator.budget(**options)
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("a1, ok", [(1.0, True), (1.0001, False), (0.0, False), (-0.5, False)])
def test_a1_range(a1, ok):
    if ok:
        assert modulator.budget(a1=a1).a1 == a1
    else:
        with pytest.raises(ValueError, match="a1"):
            modulator.budget(a1=a1)


def test_capacitors_that_imply_a1_above_one_fail():
    with pytest.raises(ValueError, match="a1"):
        modulator.budget(cs_pf=1.0, cf_pf=0.9)


def test_limits_without_the_modulator_row_fail(tmp_path):
    with pytest.raises(spec.SpecError, match="modulator_sndr"):
        modulator.budget(limits(tmp_path, drop="modulator_sndr"))


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text('[[spec]]\nname = "modulator_sndr"\nmin = \n')
    with pytest.raises(spec.SpecError, match="not TOML"):
        modulator.budget(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(spec.SpecError, match="no limits file"):
        modulator.budget(tmp_path / "none.toml")


def test_row_without_its_bound_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="modulator_sndr"):
        modulator.budget(limits(tmp_path, change={"min = 70\n": ""}))

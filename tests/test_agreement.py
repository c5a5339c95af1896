import math

import pytest

from hibit import measure
from hibit.equations import agreement, start

CHECKS = (
    ("gain_db", "ac", "db", 3.0, "gain"),
    ("gbw_mhz", "ac", "factor", 1.25, "gbw"),
    ("pm_deg", "loop", "deg", 8.0, "margin"),
    ("z_hz", "poles", "factor", 1.5, "zero"),
)


def one(figure, equation, simulation):
    check = next(item for item in CHECKS if item[0] == figure)
    bench = check[1]
    return agreement.compare({figure: equation}, {bench: {figure: simulation}}, (check,))[0]


@pytest.mark.parametrize("order", [(100.0, 124.9), (124.9, 100.0)])
def test_a_factor_just_inside_passes_in_either_order(order):
    assert one("gbw_mhz", *order).within


@pytest.mark.parametrize("order", [(100.0, 125.1), (125.1, 100.0)])
def test_a_factor_just_outside_fails_in_either_order(order):
    assert not one("gbw_mhz", *order).within


@pytest.mark.parametrize("order", [(100.0, 200.0), (200.0, 100.0)])
def test_a_factor_of_two_fails(order):
    assert not one("gbw_mhz", *order).within


def test_a_window_in_db_and_deg():
    assert one("gain_db", 70.0, 72.9).within and not one("gain_db", 70.0, 73.1).within
    assert one("pm_deg", 60.0, 52.1).within and not one("pm_deg", 60.0, 51.9).within
    # half the phase margin is far outside
    assert not one("pm_deg", 70.0, 35.0).within


def test_a_zero_on_the_wrong_side_fails():
    assert one("z_hz", 100e6, 110e6).within
    assert not one("z_hz", 100e6, -110e6).within


def test_nan_fails():
    assert not one("gbw_mhz", math.nan, 100.0).within
    assert not one("gbw_mhz", 100.0, math.nan).within


def test_a_missing_figure_fails_on_either_side():
    check = CHECKS[:1]
    with pytest.raises(agreement.AgreementError):
        agreement.compare({}, {"ac": {"gain_db": 70.0}}, check)
    with pytest.raises(agreement.AgreementError):
        agreement.compare({"gain_db": 70.0}, {"ac": {}}, check)
    with pytest.raises(agreement.AgreementError):
        agreement.compare({"gain_db": 70.0}, {}, check)


def test_a_garbled_tolerance_kind_fails():
    with pytest.raises(agreement.AgreementError):
        agreement.compare({"gain_db": 70.0}, {"ac": {"gain_db": 70.0}}, (("gain_db", "ac", "percent", 3.0, "x"),))


def test_halved_copies_and_keeps_the_design():
    design = {"devices": {"m5": {"w": 128.0, "nf": 16, "l": 2}}}
    changed = agreement.halved(design, ("m5",))
    assert changed["devices"]["m5"] == {"w": 64.0, "nf": 8, "l": 2}
    assert design["devices"]["m5"]["w"] == 128.0


def test_start_targets_carry_the_plans_margins():
    goals = start.targets()
    assert goals["dc_gain"][1:3] == ("min", 69.0)
    assert goals["gbw"][2] == pytest.approx(132.0)
    assert goals["phase_margin"][2] == 60.0
    assert goals["input_noise"][2] == pytest.approx(18.0)
    assert goals["supply_current"][2] == pytest.approx(1.8)
    assert goals["settling"][2] == pytest.approx(0.05)


def figures(**changed):
    good = {"gain_db": 70.0, "gbw_mhz": 140.0, "pm_deg": 62.0, "vn_uvrms": 10.0, "idd_ma": 1.5, "error_pct": 0.04,
            "sat_margin_mv": 100.0}
    return good | changed


@pytest.mark.parametrize("changed", [{"gain_db": 68.99}, {"gbw_mhz": 131.9}, {"pm_deg": 59.9}, {"vn_uvrms": 18.01},
                                     {"idd_ma": 1.801}, {"error_pct": 0.0501}, {"sat_margin_mv": 49.9}])
def test_a_figure_just_past_its_aim_falls_short(changed):
    goals = start.targets()
    assert start.shortfall(figures(), goals) == 0
    assert start.shortfall(figures(**changed), goals) > 0


def test_shortfall_of_nan_is_infinite():
    assert start.shortfall(figures(pm_deg=math.nan), start.targets()) == math.inf


def test_a_negative_saturation_margin_falls_far_short():
    assert start.shortfall(figures(sat_margin_mv=-5.0), start.targets()) >= 10


@pytest.mark.parametrize("order", [(0.2, 0.5), (0.5, 0.2)])
def test_a_larger_settling_error_falls_further_short_in_either_order(order):
    goals = start.targets()
    smaller, larger = sorted(order)
    assert start.shortfall(figures(error_pct=larger), goals) > start.shortfall(figures(error_pct=smaller), goals)


def test_a_failed_bench_leaves_its_comparisons_disagreeing():
    check = CHECKS[:1]
    found = agreement.compare({"gain_db": 70.0}, {"failed": {"ac": "pz gave up"}}, check)
    assert len(found) == 1 and not found[0].within
    assert "pz gave up" in found[0].about


def test_a_figure_carries_its_source_into_the_table():
    check = CHECKS[3:]
    simulated = {"poles": measure.Figures({"z_hz": 110e6}, {"z_hz": "fit of the sweep"})}
    item = agreement.compare({"z_hz": 100e6}, simulated, check)[0]
    assert item.within and item.source == "fit of the sweep"
    assert "| poles (fit of the sweep) |" in agreement.table([item])[2]
    assert agreement.compare({"z_hz": 100e6}, {"poles": {"z_hz": 110e6}}, check)[0].source == ""


def test_the_sources_say_why_pz_did_not_serve():
    poles = measure.Figures({"fit2z_rms_db": 0.007, "fit2z_rms_deg": 0.08}, {}, "pz lost a root")
    text = " ".join(agreement.sources_text(poles))
    assert "pz lost a root" in text and "fit of three real poles and two real zeros" in text
    assert "pz on the open-loop copy" in " ".join(agreement.sources_text(measure.Figures({}, {})))
    assert agreement.sources_text(None) == []

import copy
import dataclasses
import math
import types

import numpy as np
import pytest

from hibit import conditions, design as design_file, spec
from hibit.equations import devices, predict, stages, start


@pytest.fixture(scope="module")
def tables():
    return devices.load(conditions.typical())


def broken(change):
    design = copy.deepcopy(design_file.load())
    change(design)
    return design


@pytest.mark.parametrize("change, words", [
    (lambda design: design["devices"].pop("m6"), "no device m6"),
    (lambda design: design["devices"].pop("m13"), "no device m13"),
    (lambda design: design["devices"]["m1"].update(kind="nfet"), "m1 is 'nfet'"),
    (lambda design: design["devices"]["mz1"].update(l=-1.0), "mz1 has sizes"),
    (lambda design: design["devices"]["m5"].update(w="128"), "m5 has sizes"),
    (lambda design: design.pop("integrator"), "no 'integrator'"),
])
def test_a_garbled_design_fails_in_one_line(tables, change, words):
    with pytest.raises(stages.StageError, match=words):
        predict.evaluate(broken(change), conditions.typical(), tables)


def test_the_supply_current_is_the_sum_of_the_branches(tables):
    point = stages.operating_point(design_file.load(), tables, conditions.typical())
    branches = (point["mb3"].id + point["mb4"].id + point["mb6"].id + point["mbz"].id + point["m5"].id
                + 2 * point["m8"].id + point["m15"].id + point["startup_a"])
    assert point["idd_a"] == pytest.approx(branches)
    # the pair shares the tail and the loads take it, so x sits at m6's gate voltage
    assert point["m1"].id == pytest.approx(point["m5"].id / 2)
    assert point["m3"].id == pytest.approx(point["m5"].id / 2)
    assert point["x"] == pytest.approx(point["m6"].vgs)


def test_the_reference_meets_its_own_equation(tables):
    found = stages.reference(design_file.load(), tables, 3.3)
    # rb carries mb4's current and holds mb5's gate-source voltage; mb5 takes mb6's current
    assert found["mb4"].id * found["rb_ohm"] == pytest.approx(found["vrb"], rel=1e-6)
    assert found["mb5"].vgs == pytest.approx(found["vrb"])
    assert found["mb5"].id == pytest.approx(found["mb6"].id, rel=1e-5)
    assert found["mb2"].id == pytest.approx(found["mb4"].id, rel=1e-6)
    # mb6 is half of mb4, so it carries about half the reference current
    assert 0.4 < found["mb6"].id / found["mb4"].id < 0.6


def test_the_nulling_resistance_follows_one_over_gm6(tables):
    """The replica stack gives mz1 the overdrive of m6's density, so Rz gm6 sits near the design ratio
    (W/L of m6 over W/L of mz1); square-law only, so a wide window."""
    design = design_file.load()
    point = stages.operating_point(design, tables, conditions.typical())
    parts = design["devices"]
    ratio = (parts["m6"]["w"] / parts["m6"]["l"]) / (parts["mz1"]["w"] / parts["mz1"]["l"])
    assert 0.6 * ratio < point["rz_ohm"] * point["m6"].get("gm") < 1.6 * ratio
    assert point["mza"].id == pytest.approx(point["mbz"].id)


def fake(margins):
    return {name: types.SimpleNamespace(name=name, margin=margins.get(name, 1.0)) for name in stages.SIGNAL_PATH}


@pytest.mark.parametrize("order", [(0.2, 0.4), (0.4, 0.2)])
def test_the_least_margin_is_picked_in_either_order(order):
    found = stages.margins(fake({"m5": order[0], "m8": order[1]}))
    assert found["sat_margin_mv"] == pytest.approx(1000 * min(order))
    assert found["sat_margin_device"] == ("m5" if order[0] < order[1] else "m8")


def test_a_negative_margin_is_kept():
    assert stages.margins(fake({"m3": -0.05}))["sat_margin_mv"] == pytest.approx(-50.0)


def test_a_specification_without_a_row_fails():
    table = spec.load()
    table["spec"] = [entry for entry in table["spec"] if entry["name"] != "settling"]
    with pytest.raises(spec.SpecError, match="settling"):
        start.targets(table)


def test_a_garbled_specification_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]]\nname = \n")
    with pytest.raises(spec.SpecError, match="not TOML"):
        spec.load(path)


def test_gains_follow_the_small_signal_values(tables):
    point = stages.operating_point(design_file.load(), tables, conditions.typical())
    found = stages.gains(point)
    first = point["m1"].get("gm") / (point["m1"].get("gds") + point["m3"].get("gds"))
    second = point["m6"].get("gm") / (point["m6"].get("gds") + point["m8"].get("gds"))
    assert found["stage1_gain_db"] == pytest.approx(20 * math.log10(first))
    assert found["gain_db"] == pytest.approx(found["stage1_gain_db"] + found["stage2_gain_db"])
    assert found["gain_db"] == pytest.approx(20 * math.log10(first * second))


class SquareLaw:
    """An nmos finger with the triode square law and a given knee, on a given drain axis."""

    def __init__(self, drains, conductance, knee):
        self.axes = {"vds": np.array(drains)}
        self.conductance, self.knee = conductance, knee

    def lookup(self, name, w, l, vgs, vds, vsb):
        vds = np.asarray(vds)
        return np.where(vds < self.knee, self.conductance * (vds - vds ** 2 / (2 * self.knee)),
                        self.conductance * self.knee / 2)


def nulling_device(mos):
    return stages.Bias("mz1", "nfet", 6.58, 0.5, 2, 1e-5, 1.0, 0.01, 1.0, mos)


def test_the_knee_of_the_nulling_device_is_fitted(tables):
    drains = np.linspace(0.0, 1.0, 21)
    assert stages.knee(nulling_device(SquareLaw(drains, 5e-4, 0.27)), 1e-3) == pytest.approx(0.27, rel=0.02)
    # the table's own mz1 follows the law within a tenth of its saturated current on the table's drain voltages
    point = stages.operating_point(design_file.load(), tables, conditions.typical())
    mz1, conductance, knee = point["mz1"], 1 / point["rz_ohm"], point["knee_v"]
    assert 0.1 < knee < 0.6
    for vds in (value for value in mz1.mos.axes["vds"] if value <= 0.5):
        law = conductance * (vds - vds ** 2 / (2 * knee)) if vds < knee else conductance * knee / 2
        table = mz1.mos.lookup("id", w=mz1.w, l=mz1.l, vgs=mz1.vgs, vds=vds, vsb=mz1.vsb) * mz1.nf
        assert abs(law - table) < 0.1 * conductance * knee / 2


@pytest.mark.parametrize("drains, words", [([0.0, 0.6, 1.0], "too few"), ([0.0, 0.01, 0.02, 0.05], "end of its range")])
def test_a_knee_that_cannot_be_fitted_fails(drains, words):
    with pytest.raises(stages.StageError, match=words):
        stages.knee(nulling_device(SquareLaw(drains, 1.0, 5.0)), 2.0)


def test_the_common_mode_loop_shares_the_current_of_m15(tables):
    design = design_file.load()
    point = stages.operating_point(design, tables, conditions.typical())
    loop = stages.common_mode(design, tables, point)
    assert loop["m12"].id + loop["m13"].id == pytest.approx(point["m15"].id, rel=1e-6)
    assert loop["m12"].vgs == loop["m12"].vds == loop["m13"].vds == point["vctl"]
    assert loop["cmfb"] == loop["m13"].vgs
    assert 0 < loop["cmfb"] < point["vctl"]


def test_a_diode_that_takes_all_of_m15_fails(tables):
    design = broken(lambda design: design["devices"]["m12"].update(w=80.0, nf=8, l=0.5))
    point = stages.operating_point(design, tables, conditions.typical())
    with pytest.raises(stages.StageError, match="m12 takes"):
        stages.common_mode(design, tables, point)


@pytest.mark.parametrize("name, reach", [("m1", 1.0), ("m6", 1.5)])
def test_a_transfer_curve_has_gm_for_its_slope_and_ends_at_cut_off(tables, name, reach):
    device = stages.operating_point(design_file.load(), tables, conditions.typical())[name]
    volts, amperes = stages.transfer_curve(device, reach)
    at = int(np.searchsorted(volts, 0.0))
    assert volts[at] == 0.0 and amperes[at] == 0.0
    assert np.gradient(amperes, volts)[at] == pytest.approx(device.get("gm"), rel=1e-3)
    assert amperes[0] == pytest.approx(-device.id, rel=0.03)
    assert volts[-1] == pytest.approx(reach)


@pytest.mark.parametrize("vgs, reach", [(0.1, 1.0), (1.0, 0.0)])
def test_a_transfer_curve_outside_the_table_fails(tables, vgs, reach):
    device = stages.operating_point(design_file.load(), tables, conditions.typical())["m6"]
    with pytest.raises(stages.StageError, match="no transfer curve"):
        stages.transfer_curve(dataclasses.replace(device, vgs=vgs), reach)

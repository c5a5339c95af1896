import math

import pytest

from hibit import conditions, runner

TT = conditions.Condition("tt", "tt", "typ", 3.3, 27)
SS = conditions.Condition("ss", "ss", "high", 3.0, -40)


def test_values_reads_name_equals_number():
    found = runner.values("gain_db = 7.1e+01\npm_deg = 6.5e+01\nbad = failed\n")
    assert found["gain_db"] == 71.0 and found["pm_deg"] == 65.0
    assert math.isnan(found["bad"])


@pytest.mark.parametrize("order", [(TT, SS), (SS, TT)])
def test_worst_picks_least_in_either_order(order):
    results = {order[0]: {"pm_deg": 61.0}, order[1]: {"pm_deg": 58.0}}
    value, where = runner.worst(results, "pm_deg", "min")
    assert value == 58.0 and where is order[1]


@pytest.mark.parametrize("order", [(TT, SS), (SS, TT)])
def test_worst_picks_greatest_in_either_order(order):
    results = {order[0]: {"idd_ma": 1.2}, order[1]: {"idd_ma": 1.9}}
    assert runner.worst(results, "idd_ma", "max")[0] == 1.9


@pytest.mark.parametrize("first_nan", [True, False])
def test_nan_never_drops_out(first_nan):
    pair = [{"pm_deg": math.nan}, {"pm_deg": 50.0}]
    results = dict(zip((TT, SS), pair if first_nan else pair[::-1]))
    with pytest.raises(runner.RunError):
        runner.worst(results, "pm_deg", "min")


def test_missing_figure_fails():
    with pytest.raises(runner.RunError):
        runner.worst({TT: {"gain_db": 70.0}}, "pm_deg", "min")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(runner.RunError):
        runner.run(tmp_path / "none.sp", tmp_path / "run", tmp_path / "none.spice", TT)


def test_ngspice_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nv1 a 0 1\nr1 a 0 {undefined_value}\n.control\nop\nprint v(a)\n.endc\n.end\n")
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* nothing\n")
    with pytest.raises(runner.RunError):
        runner.run(deck, tmp_path / "run", netlist, TT)


def test_condition_parameters_win_over_deck_defaults(tmp_path):
    deck = tmp_path / "supply.sp"
    deck.write_text("* supply\n.param vdd=3.3\nv1 a 0 {vdd}\nr1 a 0 1k\n.control\nop\nlet supply = v(a)\nprint supply\n.endc\n.end\n")
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* nothing\n")
    assert runner.run(deck, tmp_path / "run", netlist, SS)["supply"] == pytest.approx(3.0)

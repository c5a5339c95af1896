import csv

import pytest

from hibit import conditions, report

UNITS = {"dc_gain": "dB", "gbw": "MHz", "phase_margin": "deg", "input_noise": "uVrms", "supply_current": "mA", "settling": "%"}
BASE = {"dc_gain": 70.0, "gbw": 150.0, "phase_margin": 62.0, "input_noise": 11.0, "supply_current": 1.5, "settling": 0.05}


def write(path, change=None, netlist="layout", skip=None):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["row", "where", "value", "unit", "netlist"])
        for index, condition in enumerate(conditions.binding()):
            for row, value in BASE.items():
                if (row, index) == skip:
                    continue
                value = (change or {}).get((row, index), value)
                where = f"{condition.corner} temp={condition.temp:g} vdd={condition.vdd:g}"
                table.writerow([row, where, value, UNITS[row], netlist])
    return path


def test_report_lists_28_conditions_and_the_worst(tmp_path):
    text = report.render(report.read(write(tmp_path / "v.csv", {("gbw", 5): 121.0})), "run A")
    assert "run A" in text
    assert text.count("\n| ") >= 28
    assert "| gbw | at least 120 | 121 | " in text


@pytest.mark.parametrize("first, second", [(3, 20), (20, 3)])
def test_worst_in_either_order(tmp_path, first, second):
    change = {("input_noise", first): 19.9, ("input_noise", second): 20.1}
    text = report.render(report.read(write(tmp_path / "v.csv", change)), "run B")
    assert "| input_noise | at most 20 | 20.1 |" in text and "missed" in text


@pytest.mark.parametrize("value, word", [(65.9, "missed"), (66.1, "met")])
def test_just_past_the_limit(tmp_path, value, word):
    text = report.render(report.read(write(tmp_path / "v.csv", {("dc_gain", 0): value})), "run C")
    assert f"| dc_gain | at least 66 | {value:g} | tt_3V_-40C | {word} |" in text


def test_missing_file_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.read(tmp_path / "none.csv")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "v.csv"
    path.write_text("this,is,not\n1,2,3\n")
    with pytest.raises(report.ReportError):
        report.read(path)


def test_missing_condition_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.render(report.read(write(tmp_path / "v.csv", skip=("phase_margin", 7))), "run D")


def test_nan_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.render(report.read(write(tmp_path / "v.csv", {("gbw", 2): float("nan")})), "run E")


def test_schematic_figures_fail(tmp_path):
    with pytest.raises(report.ReportError):
        report.render(report.read(write(tmp_path / "v.csv", netlist="schematic")), "run F")


@pytest.mark.parametrize("first, second", [(4, 24), (24, 4)])
def test_settling_column_takes_the_largest(tmp_path, first, second):
    change = {("settling", first): 0.099, ("settling", second): 0.101}
    text = report.render(report.read(write(tmp_path / "v.csv", change)), "run S")
    assert "settling (%)" in text
    assert "| settling | at most 0.1 | 0.101 |" in text and "missed" in text

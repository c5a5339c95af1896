import json
import math

import pytest

from hibit import design as design_file, wiring
from hibit.optimise import compare, judge

ROWS = {row.name: row for row in judge.load_rows()[0]}
HEAD = "row,where,value,unit,netlist\n"


@pytest.fixture(scope="module")
def wired():
    design = design_file.load()
    return wiring.render(design, wiring.estimate(design))


def test_values_are_read_by_condition_and_input_common_mode(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEAD + "dc_gain,tt temp=-40 vdd=3.0,76.3,dB,layout\n"
                    "dc_gain_icm,ss temp=85 vdd=3.6 vicm=1.2,66.1,dB,layout\narea,miller_opamp,1,um2,layout\n")
    found = compare.read_values(path, 0.9)
    assert found == {"dc_gain": {"tt_3V_-40C vicm=0.9": 76.3}, "dc_gain_icm": {"ss_3.6V_85C vicm=1.2": 66.1}}


@pytest.mark.parametrize("text, message", [
    ("", "not sign-off's values.csv"),
    (HEAD + "dc_gain,tt temp=-40 vdd=3.0,high,dB,layout\n", "not a number"),
    (HEAD + "dc_gain,tt temp=-40 vdd=3.0,76.3,dB,schematic\n", "not from the extracted netlist"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(compare.CompareError, match=message):
        compare.read_values(path, 0.9)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(compare.CompareError, match="no values file"):
        compare.read_values(tmp_path / "none.csv", 0.9)
    with pytest.raises(compare.CompareError, match="no judgement"):
        compare.read_judged(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{")
    with pytest.raises(compare.CompareError, match="not JSON"):
        compare.read_judged(garbled)


@pytest.mark.parametrize("values, expected", [
    ({"a": 61.0, "b": 56.0}, (56.0, "b")), ({"a": 56.0, "b": 61.0}, (56.0, "a")),
    ({"a": 61.0, "b": None}, (None, "b")), ({"a": math.nan, "b": 61.0}, (None, "a")),
])
def test_worst_in_both_orders_and_with_a_missing_figure(values, expected):
    assert compare.worst(ROWS["phase_margin"], values) == expected


@pytest.mark.parametrize("part", [*compare.PARTS, "supply metal", "gate poly", "diffusion areas"])
def test_each_part_comes_out_alone(wired, part):
    text = compare.without(wired, part)
    before, after = wired.split("\n"), text.split("\n")
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert changed or len(after) < len(before)
    if part == "outputs":
        assert not [line for line in after if line.startswith(("cwire_", "ccell_")) and
                    {node.split("__")[0] for node in line.split()[1:3]} & {"outp", "outn"}]
        assert "rwire_outp outp__drive outp 1e-3" in after
        assert any(line.startswith("cwire_x1_") for line in after)
    if part == "diffusion areas":
        assert " ad=" not in text and " ad=" in wired
    if part == "supply metal":
        assert all(line.endswith(" 1e-3") for line in after if line.startswith("rsupply_"))
        assert not all(line.endswith(" 1e-3") for line in after if line.startswith("rgate_"))


def test_a_netlist_without_the_part_fails():
    plain = wiring.render(design_file.load())
    with pytest.raises(compare.CompareError, match="no supply metal"):
        compare.without(plain, "supply metal")


def judged(values):
    return {"rows": {name: {"values": {f"{where} vicm=0.9": value for (name_, where), value in values.items()
                                       if name_ == name}} for name in ("phase_margin", "settling")}}


@pytest.mark.parametrize("order", [1, -1])
def test_findings_give_the_share_and_the_part_nearest_the_extraction(order):
    keys = list(compare.FOCUS)
    extracted_values = {key: 55.0 if key[0] == "phase_margin" else 0.1 for key in keys}
    extracted = {"settling": {}, "phase_margin": {}}
    for (name, where), value in extracted_values.items():
        extracted[name][f"{where} vicm=0.9"] = value
    schematic = judged({key: 65.0 if key[0] == "phase_margin" else 0.4 for key in keys})
    wired = judged({key: 60.0 if key[0] == "phase_margin" else 0.2 for key in keys})
    near, far = {key: 0.11 for key in keys}, {key: 0.3 for key in keys}
    parts = [("outputs", near), ("inputs", far)][::order]
    found = {"all of it": {key: 0.2 for key in keys}} | dict(parts)
    text = compare.findings(schematic, wired, extracted, found, 0.9)
    assert "goes 0.50 of the way" in text
    # ln(4) on the schematic, ln(2) with the estimate, ln(1.1) without the outputs' part
    assert f"{math.log(4):.2f} on the schematic and {math.log(2):.2f} with the estimate" in text
    assert f"Taking out the estimate of the outputs brings it to {math.log(1.1):.2f}, the nearest" in text


def search_record(tmp_path, feasible=False, used=1800, seconds=600.0, drop=None):
    summary = {"commit": "abc1234", "seed": 1, "budget": {"screening": 450, "full": 950},
               "used": {"screening": used - 900, "full": 900}, "ngspice_runs": {"full": used},
               "taken_from_store": {"full": 10}, "failed_runs": 0, "stored_before": 0, "seconds": seconds,
               "workers": 8, "population": 8, "offspring": 8, "initial": 16, "generations": 2, "candidates": 20,
               "fully_judged": 9, "front": 1, "feasible": feasible, "chosen": 3, "stopped": "the budget ended",
               "arguments": ["--seed", "1"], "aims": {"phase_margin": [60.0, None], "supply_current": [None, 1.767]}}
    if drop:
        summary.pop(drop)
    rows_landed = {"phase_margin": [54.51, "ff_3.6V_-40C", 0.9, 0.1], "supply_current": [1.80, "ss_3V_85C", 0.9, 0.02]}
    rows_chosen = {"phase_margin": [61.0, "ff_3V_-40C", 0.9, -0.02], "supply_current": [1.6, "ss_3V_85C", 0.9, -0.1]}
    lines = [{"index": 1, "origin": "landed design", "generation": 0, "rows": rows_landed},
             {"index": 3, "origin": "offspring", "generation": 2, "rows": rows_chosen}]
    (tmp_path / "summary.json").write_text(json.dumps(summary))
    (tmp_path / "candidates.jsonl").write_text("\n".join(json.dumps(line) for line in lines) + "\n")
    return tmp_path


def test_a_search_record_shows_the_chosen_point_beside_the_landed_design(tmp_path):
    text = compare.render_search(*compare.read_search(search_record(tmp_path, feasible=True)))
    assert "| phase_margin | >= 60 | 61 (ff_3V_-40C, vicm 0.9) | **54.51 (ff_3.6V_-40C, vicm 0.9)** |" in text
    assert "was met" in text and "1800 runs" in text


@pytest.mark.parametrize("feasible, used, seconds", [(False, 1800, 600.0), (True, 2001, 600.0), (True, 1800, 1801.0)])
def test_a_search_past_its_aim_or_without_a_feasible_point_is_said_so(tmp_path, feasible, used, seconds):
    text = compare.render_search(*compare.read_search(search_record(tmp_path, feasible, used, seconds)))
    assert "was not met" in text


def test_a_missing_or_garbled_search_record_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="no search"):
        compare.read_search(tmp_path)
    with pytest.raises(compare.CompareError, match="holds no aims"):
        compare.read_search(search_record(tmp_path, drop="aims"))
    (tmp_path / "candidates.jsonl").write_text("{not json\n")
    with pytest.raises(compare.CompareError, match="not a search's record"):
        compare.read_search(tmp_path)


# the sizings' records

def sizing_summary(seed=1):
    rows = {"settling": [0.174, "ss_3V_85C", 0.9, 1.2], "phase_margin": [61.0, "ff_3.6V_-40C", 0.9, -0.02]}
    schematic = {"settling": [0.04, "ss_3V_85C", 0.9, -0.1], "phase_margin": [58.0, "ff_3.6V_-40C", 0.9, 0.05]}
    return {"commit": "abc1234", "seed": seed, "search_budget": {"screening": 450}, "final_budget": {"extraction": 672},
            "final_used": {"extraction": 336}, "search_used": [{"screening": 400}], "seconds": 100.0, "workers": 8,
            "stopped": "the extraction budget cannot pay for another finalist", "arguments": ["--seed", str(seed)],
            "search": [{"generations": 2, "candidates": 40, "fully_judged": 13, "front": 1, "feasible": False,
                        "stopped": "the budget cannot screen another offspring", "ngspice_runs": {"full": 10},
                        "taken_from_store": {}, "failed_runs": 0}],
            "finalists": [{"name": "round1_candidate1", "feasible": False, "error": None, "runs": 336,
                           "seconds": 2272.0, "verdict": "SIGNOFF FAIL", "current_ma": 1.9, "pair_width_um": 80,
                           "rows": rows, "origin": "landed design", "candidate": 1, "schematic": schematic}],
            "rounds": [{"round": 1, "finalists": ["round1_candidate1"],
                        "calibration": {"round1_candidate1": {"x1": [0.9, 1.5]}}, "agreed_shifts": {}}]}


def test_a_sizing_record_shows_each_finalists_figures_with_misses_in_bold():
    text = compare.render_sizing(sizing_summary())
    assert "## The sizing of commit abc1234, seed 1" in text
    assert "| settling | 0.04 (ss_3V_85C, vicm 0.9) | **0.174 (ss_3V_85C, vicm 0.9)** |" in text
    assert "| phase_margin | **58 (ff_3.6V_-40C, vicm 0.9)** | 61 (ff_3.6V_-40C, vicm 0.9) |" in text
    assert "runs used by role: screening 400, extraction 336" in text
    assert "misses settling" in text and "left as it was" in text
    assert "| round1_candidate1 | 0.9, 1.5 |" in text


def test_appending_a_sizing_replaces_its_earlier_record_and_keeps_the_rest(tmp_path):
    path = tmp_path / "sizing_runs.md"
    path.write_text("# Sizing runs\n\nThis file is generated.\n\n## The landed design\n\nbody\n")
    once = compare.append_sizing(path, sizing_summary())
    path.write_text(once)
    twice = compare.append_sizing(path, sizing_summary())
    assert twice == once and twice.count("## The sizing of commit abc1234, seed 1") == 1
    path.write_text(twice)
    both = compare.append_sizing(path, sizing_summary(2))
    assert both.index("seed 1") < both.index("seed 2") and "## The landed design\n\nbody" in both
    assert "--append --sizing FOLDER" in both.splitlines()[2]


def test_a_missing_or_garbled_sizing_record_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="no sizing record"):
        compare.read_sizing(tmp_path)
    (tmp_path / "summary.json").write_text("{")
    with pytest.raises(compare.CompareError, match="not a sizing"):
        compare.read_sizing(tmp_path)
    found = sizing_summary()
    del found["final_used"]
    (tmp_path / "summary.json").write_text(json.dumps(found))
    with pytest.raises(compare.CompareError, match="final_used"):
        compare.read_sizing(tmp_path)
    with pytest.raises(compare.CompareError, match="no sizing runs document"):
        compare.append_sizing(tmp_path / "none.md", sizing_summary())

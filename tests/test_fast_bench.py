import re
import shutil
import time

import pytest

from hibit import conditions, design as design_file, fast, netlist, runner, saturation

BENCHES = ("ac", "loop", "noise")

# (corner, vdd, temp, vicm): the typical condition, then binding ones with the inputs at each end of their range
CASES = [("tt", 3.3, 27.0, 0.9), ("ff", 3.6, -40.0, 0.6), ("ss", 3.0, 85.0, 1.2), ("ss_lowrc", 3.0, -40.0, 1.2)]

# The separate loop bench's first solve stops 1.55 uA of supply current short of the point here, within the
# default relative tolerance, so the solve from the moved guesses leaves it by more than the 1 uA that op.sp.j2
# allows and the bench runs unpinned from the loose point. The ac bench and the fast deck hold the point found
# with reltol 1e-6, where the loop bench read 289.624 MHz and -24.7813 dB.
MISSES = {("ss_lowrc", 3.0, -40.0, 1.2): "loop bench unpinned (idd 1.77830 mA against 1.77674 mA): loop_ugf_mhz "
                                          "289.632 against 291.855 (-0.76 %), loop_cm_input_loop_db -24.7813 "
                                          "against -24.6931 (-0.088 dB)"}

# fast figure: (bench, bench figure, tolerance, relative)
AGREEMENT = {
    "op_tries": ("ac", "op_tries", 0.0, False),
    "pinned": ("ac", "pinned", 0.0, False),
    "idd_ma": ("ac", "idd_ma", 1e-3, True),
    "vocm_error_mv": ("ac", "vocm_error_mv", 0.1, False),
    "sat_margin_mv": ("ac", "sat_margin_mv", 1.0, False),
    "ac_gain_db": ("ac", "gain_db", 0.05, False),
    "ac_gbw_mhz": ("ac", "gbw_mhz", 5e-3, True),
    "ac_pm_deg": ("ac", "pm_deg", 0.2, False),
    "noise_vn_uvrms": ("noise", "vn_uvrms", 5e-3, True),
    "noise_psd_1k_nv_rthz": ("noise", "psd_1k_nv_rthz", 5e-3, True),
    "noise_psd_100k_nv_rthz": ("noise", "psd_100k_nv_rthz", 5e-3, True),
    "loop_ugf_mhz": ("loop", "ugf_mhz", 5e-3, True),
    "loop_pm_deg": ("loop", "pm_deg", 0.2, False),
    "loop_cm_ugf_mhz": ("loop", "cm_ugf_mhz", 5e-3, True),
    "loop_cm_pm_deg": ("loop", "cm_pm_deg", 0.2, False),
    "loop_cm_input_loop_db": ("loop", "cm_input_loop_db", 0.05, False),
}

# the figures of the separate benches at tt, 3.3 V, 27 C, for the tests of the comparison itself
TYPICAL = {"op_tries": 1.0, "pinned": 1.0, "idd_ma": 1.48125, "vocm_error_mv": -1.739, "sat_margin_mv": 584.06,
           "ac_gain_db": 74.342, "ac_gbw_mhz": 248.75, "ac_pm_deg": 72.16, "noise_vn_uvrms": 7.3546,
           "noise_psd_1k_nv_rthz": 70.227, "noise_psd_100k_nv_rthz": 10.050, "loop_ugf_mhz": 213.31,
           "loop_pm_deg": 70.78, "loop_cm_ugf_mhz": 44.977, "loop_cm_pm_deg": 66.90, "loop_cm_input_loop_db": -37.407}


def difference(name, value, reference):
    _, _, _, relative = AGREEMENT[name]
    return value / reference - 1 if relative else value - reference


def misses(found, separate):
    """[(figure, fast value, bench value, difference)] of the figures outside their tolerance."""
    missed = []
    for name, (bench, figure, tolerance, _) in AGREEMENT.items():
        reference = separate[bench][figure]
        step = difference(name, found[name], reference)
        if not abs(step) <= tolerance:
            missed.append((name, found[name], reference, step))
    return missed


def separate_of(figures):
    separate = {bench: {} for bench in BENCHES}
    for name, value in figures.items():
        bench, figure, _, _ = AGREEMENT[name]
        separate[bench][figure] = value
    return separate


def test_figures_and_agreement_cover_each_other():
    assert set(AGREEMENT) == set(fast.FIGURES) | {"sat_margin_mv"}
    assert set(TYPICAL) == set(AGREEMENT)


def test_equal_figures_agree():
    assert misses(TYPICAL, separate_of(TYPICAL)) == []


@pytest.mark.parametrize("name", AGREEMENT)
def test_each_tolerance_holds_at_its_edge(name):
    _, _, tolerance, relative = AGREEMENT[name]
    reference = TYPICAL[name]
    for sign in (1, -1):
        # the counts of solves must be equal, and one more is the next value past the edge
        for scale, agrees in ((0.99, True), (1.01, False)) if tolerance else ((0, True), (1, False)):
            step = sign * scale * (tolerance or 1)
            value = reference * (1 + step) if relative else reference + step
            found = TYPICAL | {name: value}
            assert (misses(found, separate_of(TYPICAL)) == []) == agrees, (name, value)


@pytest.mark.parametrize("name", AGREEMENT)
@pytest.mark.parametrize("planted", ["twice", "half", "sign"])
def test_factor_two_and_swapped_sense_miss(name, planted):
    reference = TYPICAL[name]
    value = {"twice": 2 * reference, "half": reference / 2, "sign": -reference}[planted]
    missed = misses(TYPICAL | {name: value}, separate_of(TYPICAL))
    assert [entry[0] for entry in missed] == [name]

    # the same miss with the bench's figure planted and the fast deck's left alone
    missed = misses(TYPICAL, separate_of(TYPICAL | {name: value}))
    assert [entry[0] for entry in missed] == [name]


def test_deck_reads_vicm_through_its_parameter():
    design = design_file.load()
    first = netlist.render_bench("fast", design, inner={}).splitlines()
    moved = netlist.render_bench("fast", design | {"vicm": 1.1}, inner={}).splitlines()
    changed = [(one, other) for one, other in zip(first, moved) if one != other]
    assert len(first) == len(moved)
    assert changed == [(f".param vdd=3.3 vcm={design['vcm']} vicm={design['vicm']}", f".param vdd=3.3 vcm={design['vcm']} vicm=1.1")]


def test_deck_switches_set_ups_without_a_reset():
    text = netlist.render_bench("fast", design_file.load(), inner={})
    control = text[text.index(".control"):]
    first_analysis = re.search(r"(?m)^ac ", control).start()
    assert "reset" not in control[first_analysis:]
    assert control.count("show m : vds vdsat") == 1
    assert text.count("\n.option klu") == 0 and ".option pivrel=1e-2 abstol=1e-11" in text


def test_render_appends_vicm_last():
    text = fast.render(design_file.load(), vicm=0.6)
    assert text.rstrip().splitlines()[-1] == ".param vicm=0.6"


# runs of the schematic of the landed design

def condition(corner, vdd, temp):
    if (corner, vdd, temp) == ("tt", 3.3, 27.0):
        return conditions.typical()
    found = [one for one in conditions.binding() if (one.corner, one.vdd, one.temp) == (corner, vdd, temp)]
    assert len(found) == 1, f"{corner}, {vdd:g} V, {temp:g} C is not one binding condition"
    return found[0]


def case_id(case):
    corner, vdd, temp, vicm = case
    return f"{corner}_{vdd:g}V_{temp:g}C_vicm{vicm:g}"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """{case: (fast figures, {bench: figures}, {deck: seconds}, fast log)} over CASES, one ngspice at a time."""
    assert shutil.which("ngspice"), "these runs need ngspice"
    work = tmp_path_factory.mktemp("fast")
    design = design_file.load()
    netlist_path = netlist.write(work / "miller_opamp.spice", netlist.render_netlist(design))
    texts = {name: netlist.render_bench(name, design) for name in BENCHES}

    found = {}
    for case in CASES:
        *where, vicm = case
        at = condition(*where)
        folder = work / case_id(case)
        seconds, separate = {}, {}
        for name, text in texts.items():
            deck = netlist.write(folder / f"{name}.sp", f"{text.rstrip()}\n.param vicm={vicm:g}\n")
            start = time.perf_counter()
            separate[name] = runner.run(deck, folder / name, netlist_path, at)
            seconds[name] = time.perf_counter() - start
        separate["ac"]["sat_margin_mv"] = saturation.least(saturation.from_files(folder / "ac/run.out", netlist_path)).mv

        deck = netlist.write(folder / "fast.sp", fast.render(design, vicm))
        start = time.perf_counter()
        figures = fast.run(deck, folder / "fast", netlist_path, at)
        seconds["fast"] = time.perf_counter() - start
        found[case] = figures, separate, seconds, (folder / "fast/run.out").read_text(), netlist_path
    return found


@pytest.mark.parametrize("case", [pytest.param(case, marks=pytest.mark.xfail(reason=MISSES[case], strict=True))
                                  if case in MISSES else case for case in CASES], ids=case_id)
def test_fast_deck_agrees_with_the_benches(runs, case, capsys, record_property):
    figures, separate, seconds, _, _ = runs[case]
    lines = []
    for name, (bench, figure, _, relative) in AGREEMENT.items():
        step = difference(name, figures[name], separate[bench][figure])
        record_property(name, step)
        lines.append(f"  {name} {figures[name]:.6g} against {bench}.{figure} {separate[bench][figure]:.6g}: "
                     + (f"{100 * step:+.2e} %" if relative else f"{step:+.2e}"))
    benches = sum(seconds[name] for name in BENCHES)
    record_property("fast_s", seconds["fast"])
    record_property("benches_s", benches)
    with capsys.disabled():
        print(f"\n{case_id(case)}: fast deck {seconds['fast']:.2f} s, ac + loop + noise {benches:.2f} s "
              f"({', '.join(f'{name} {seconds[name]:.2f} s' for name in BENCHES)})")
        print("\n".join(lines))
    assert misses(figures, separate) == []


def typical_log(runs):
    _, _, _, log, netlist_path = runs[CASES[0]]
    return log, netlist_path.read_text()


def test_whole_log_parses(runs):
    log, text = typical_log(runs)
    assert set(fast.figures(log, text)) == set(AGREEMENT)


@pytest.mark.parametrize("name", fast.FIGURES)
def test_missing_figure_fails(runs, name):
    log, text = typical_log(runs)
    cut, count = re.subn(rf"(?m)^\s*{name}\s*=.*\n", "", log)
    assert count == 1
    with pytest.raises(runner.RunError, match=f"no {name}"):
        fast.figures(cut, text)


@pytest.mark.parametrize("name", fast.FIGURES)
def test_garbled_figure_fails(runs, name):
    log, text = typical_log(runs)
    garbled, count = re.subn(rf"(?m)^(\s*{name}\s*=\s*)\S+", r"\g<1>1.2.3e+00", log)
    assert count == 1
    with pytest.raises(runner.RunError, match=f"{name} not a number"):
        fast.figures(garbled, text)


def test_psd_off_its_frequency_fails(runs):
    log, text = typical_log(runs)
    moved, count = re.subn(r"(?m)^noise_psd_100k_at_hz = \S+", "noise_psd_100k_at_hz = 1.059254e+05", log)
    assert count == 1
    with pytest.raises(runner.RunError, match="not 100000 Hz"):
        fast.figures(moved, text)


def test_log_without_the_saturation_table_fails(runs):
    log, text = typical_log(runs)
    cut, count = re.subn(r"(?m)^\s*device\s.*\n", "", log)
    assert count > 1
    with pytest.raises(runner.RunError, match="no `show m : vds vdsat` table"):
        fast.figures(cut, text)


def test_garbled_saturation_table_fails(runs):
    log, text = typical_log(runs)
    garbled, count = re.subn(r"(?m)^(\s*vdsat\s+)\S+", r"\g<1>0.2x", log, count=1)
    assert count == 1
    with pytest.raises(runner.RunError, match="not a finite number"):
        fast.figures(garbled, text)

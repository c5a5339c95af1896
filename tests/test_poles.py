import math
from pathlib import Path

import numpy as np
import pytest

from hibit import conditions, design as design_file, measure, netlist, runner

MILLER = Path(__file__).resolve().parent / "cases" / "poles" / "miller_model.spice"
FREQUENCY = 10 ** np.arange(1, 10.001, 1 / 40)
TOP = measure.FIT2_TOP_HZ

# the shape of the op-amp's response at tt: a left-half-plane zero below p2 and a right-half-plane one above
POLES = (40e3, 300e6, 700e6)
ZEROS = (200e6, -1.5e9)


def rational(poles, zeros, dc_gain=5000.0):
    s = 2j * math.pi * FREQUENCY
    response = np.full(s.shape, dc_gain, dtype=complex)
    for zero in zeros:
        response *= 1 + s / (2 * math.pi * zero)
    for pole in poles:
        response /= 1 + s / (2 * math.pi * pole)
    return response


def assert_reads_back(found, poles, zeros):
    for index, pole in enumerate(poles):
        assert found[f"p{index + 1}_hz"] == pytest.approx(pole, rel=0.01)
    for name, zero in zip(("z_hz", "z2_hz"), zeros):
        assert found[name] == pytest.approx(zero, rel=0.01)
    assert found["p23_hz"] == pytest.approx(math.sqrt(poles[1] * poles[2]), rel=0.01)


def test_fit_reads_back_a_known_response():
    found = measure.fit(FREQUENCY, rational(POLES, ZEROS), zeros=2, top=TOP)
    assert_reads_back(found, POLES, ZEROS)
    assert found["rms_db"] < 1e-6 and found["rms_deg"] < 1e-6
    assert measure.fit_serves(found, TOP) is None


@pytest.mark.parametrize("order", [1, -1])
def test_fit_reads_back_from_a_guess_in_either_order(order):
    guess = ([1.3 * pole for pole in POLES][::order], [0.7 * zero for zero in ZEROS][::order])
    found = measure.fit(FREQUENCY, rational(POLES, ZEROS), zeros=2, top=TOP, guess=guess)
    assert_reads_back(found, POLES, ZEROS)


def test_a_spare_zero_leaves_the_band():
    found = measure.fit(FREQUENCY, rational(POLES, ZEROS[:1]), zeros=2, top=TOP)
    assert_reads_back(found, POLES, ZEROS[:1])
    assert abs(found["z2_hz"]) > 100 * TOP
    assert measure.fit_serves(found, TOP) is None


def test_a_fit_a_zero_short_is_refused():
    found = measure.fit(FREQUENCY, rational(POLES, ZEROS), zeros=1, top=TOP)
    assert found["rms_db"] > measure.FIT_RMS_DB
    assert "misses the sweep" in measure.fit_serves(found, TOP)


def test_a_garbled_sweep_fails():
    gain = rational(POLES, ZEROS)
    gain[10] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.fit(FREQUENCY, gain, zeros=2, top=TOP)
    with pytest.raises(measure.MeasureError, match="never falls below 1"):
        measure.fit(FREQUENCY, 1e6 * rational(POLES, ZEROS), zeros=2, top=TOP)


SERVES = {"p1_hz": 40e3, "p2_hz": 300e6, "p3_hz": 700e6, "z_hz": 200e6, "rms_db": 0.01, "rms_deg": 0.1}


@pytest.mark.parametrize("changed", [{"rms_db": 0.999 * measure.FIT_RMS_DB}, {"rms_deg": 0.999 * measure.FIT_RMS_DEG},
                                     {"p3_hz": 0.999 * TOP}, {"z_hz": -0.999 * TOP}])
def test_a_fit_just_inside_its_limits_serves(changed):
    assert measure.fit_serves(SERVES | changed, TOP) is None


@pytest.mark.parametrize("changed", [{"rms_db": 1.001 * measure.FIT_RMS_DB}, {"rms_deg": 1.001 * measure.FIT_RMS_DEG},
                                     {"p2_hz": 1.001 * TOP}, {"p3_hz": 1.001 * TOP}, {"z_hz": 1.001 * TOP},
                                     {"z_hz": -1.001 * TOP}])
def test_a_fit_just_past_a_limit_is_refused(changed):
    assert measure.fit_serves(SERVES | changed, TOP)


@pytest.mark.parametrize("name", ["p3_hz", "z_hz", "rms_deg"])
def test_a_fit_with_a_missing_or_nan_figure_is_refused(name):
    assert "gives no" in measure.fit_serves({key: value for key, value in SERVES.items() if key != name}, TOP)
    assert "gives no" in measure.fit_serves(SERVES | {name: math.nan}, TOP)


def held(folder, cmfb, netlist_path=MILLER):
    return measure.held_copy(conditions.typical(), design_file.load(), folder, netlist_path, 0.0, cmfb)


# the model's output common mode meets vcm at cmfb = 0, and the copy's widest window is 5.12 V about its start
@pytest.mark.parametrize("start", [5.0, -5.0])
def test_the_copy_finds_cmfb_inside_its_widest_window(tmp_path, start):
    found = held(tmp_path, start)
    assert abs(found["cmfb_held"]) < 1e-9
    assert abs(found["vocm_error_mv"]) < 1e-6 and abs(found["vod_op_mv"]) < 1e-6


@pytest.mark.parametrize("start", [5.2, -5.2])
def test_the_copy_fails_past_its_widest_window(tmp_path, start):
    with pytest.raises(measure.MeasureError, match="common mode over cmfb keeps its sign within 5.12 V"):
        held(tmp_path, start)


def test_a_garbled_start_fails(tmp_path):
    with pytest.raises(runner.RunError):
        held(tmp_path, math.nan)


@pytest.mark.parametrize("offset", [-0.01, 0.01])
def test_the_copy_holds_the_closed_loop_point_from_cmfb_10_mv_off(tmp_path, offset):
    condition, design = conditions.typical(), design_file.load()
    spice = netlist.write(tmp_path / "miller_opamp.spice", netlist.render_netlist(design))
    deck = netlist.write(tmp_path / "poles.sp", netlist.render_bench("poles", design))
    closed = runner.run(deck, tmp_path / "ac", spice, condition)
    found = measure.held_copy(condition, design, tmp_path, spice, closed["vid_op"], closed["cmfb_op"] + offset)

    assert found["idd_ma"] == pytest.approx(closed["idd_ma"], rel=0.02)
    assert abs(found["vocm_error_mv"]) < 1 and abs(found["vod_op_mv"]) < 1
    assert found["cmfb_held"] == pytest.approx(closed["cmfb_op"], abs=1e-3)

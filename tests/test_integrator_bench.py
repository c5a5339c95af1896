import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from hibit import conditions, design as design_file, measure, netlist, runner

CASES = Path(__file__).resolve().parent / "cases"
SINGLE_POLE = CASES / "settle" / "single_pole.spice"
RINGING = CASES / "settle" / "ringing.spice"
OPAMP = Path(__file__).resolve().parents[1] / "build" / "netlist" / "miller_opamp.spice"
# slow enough that the transmission gates' resistance and junctions move the time constant by under 10 %
GBW = 25e6
INPUT_FARADS = 0.2e-12
HOLD_NS = 400


def time_constant(gbw):
    integrator = design_file.load()["integrator"]
    cs, cf = integrator["cs_pf"] * 1e-12, integrator["cf_pf"] * 1e-12
    beta = cf / (cf + cs + INPUT_FARADS)
    return 1 / (2 * math.pi * beta * gbw)


def expected_error_pct(gbw):
    return 100 * math.exp(-netlist.TIMING["window_ns"] * 1e-9 / time_constant(gbw))


def model_with_gbw(folder, gbw):
    text = SINGLE_POLE.read_text().replace("params: gbw=100e6", f"params: gbw={gbw:g}")
    assert text != SINGLE_POLE.read_text()
    return netlist.write(folder / "single_pole.spice", text)


def integrator_bench(folder, replace=None, **timing):
    text = netlist.render_bench("integrator", design_file.load(), timing=netlist.TIMING | timing)
    if replace:
        assert replace[0] in text
        text = text.replace(*replace)
    return netlist.write(folder / "integrator.sp", text)


def run_model(folder, gbw=None, model=None):
    deck = integrator_bench(folder, hold_ns=HOLD_NS)
    model = model or model_with_gbw(folder, gbw)
    return measure.integrator(conditions.typical(), folder=folder, netlist_path=model, deck=deck)


def test_ngspice_is_installed():
    assert shutil.which("ngspice"), "the integrator bench needs ngspice"


def test_single_pole_error(tmp_path):
    found = run_model(tmp_path, GBW)

    assert found["error_pct"] == pytest.approx(expected_error_pct(GBW), rel=0.1)
    assert found["error_at_12ns_pct"] == pytest.approx(found["error_pct"], rel=1e-3)
    assert found["wave_error_pct"] == pytest.approx(found["error_pct"], rel=0.01)
    assert found["vod_step_mv"] == pytest.approx(-500, rel=0.02)
    assert found["kick_mv"] < 1
    assert abs(found["cm_error_mv"]) < 0.1


def test_halved_gbw_moves_the_error(tmp_path):
    full = run_model(tmp_path / "full", GBW)
    half = run_model(tmp_path / "half", GBW / 2)

    ratio = expected_error_pct(GBW / 2) / expected_error_pct(GBW)
    assert ratio > 1.5
    assert half["error_pct"] / full["error_pct"] == pytest.approx(ratio, rel=0.1)


def test_ring_through_the_final_value_reads_over_the_window(tmp_path):
    # the model's ring crosses its final value near 12 ns and peaks before the integrating phase ends
    found = run_model(tmp_path, model=RINGING)

    for prefix in ("", "wave_"):
        assert found[f"{prefix}error_at_12ns_pct"] < 0.1
        assert found[f"{prefix}error_pct"] > 0.1
    assert found["wave_error_pct"] == pytest.approx(found["error_pct"], rel=0.01)
    assert found["wave_error_at_12ns_pct"] == pytest.approx(found["error_at_12ns_pct"], rel=0.01)


def test_waveforms_agree_with_the_deck(tmp_path):
    """The deck's measures and the raw file read by spicelib are two reads of one run of the op-amp's schematic at tt.

    At the 12 ns window the tt error is down to a few hundredths of a percent, a floor where it hardly moves with
    the read time (0.035 % at 8 ns against 0.020 % at 12 ns), so a read at the wrong phase could still agree. The error is therefore read 4 ns into the
    integrating phase, where it is a few percent and falls about fivefold in each nanosecond."""
    assert OPAMP.is_file(), "make netlist first"
    timing = netlist.TIMING | {"window_ns": 4}
    found = measure.integrator(conditions.typical(), folder=tmp_path, netlist_path=OPAMP, timing=timing)

    assert found["error_pct"] > 1
    for name in ("error_pct", "error_at_12ns_pct", "kick_mv", "vod_step_mv"):
        assert found[f"wave_{name}"] == pytest.approx(found[name], rel=0.01)
    assert found["wave_cm_error_mv"] == pytest.approx(found["cm_error_mv"], abs=0.1)


def test_failed_measure_raises(tmp_path):
    # a held phase that ends before the read-out time leaves the window's measure without a value
    deck = integrator_bench(tmp_path, hold_ns=10)
    with pytest.raises(runner.RunError):
        measure.integrator(conditions.typical(), folder=tmp_path, netlist_path=SINGLE_POLE, deck=deck)


def test_run_ending_inside_the_integrating_phase_raises(tmp_path):
    # the run stops 12.75 ns into the integrating phase, after the window but before the phase ends
    deck = integrator_bench(tmp_path, hold_ns=13)
    with pytest.raises(runner.RunError):
        measure.integrator(conditions.typical(), folder=tmp_path, netlist_path=SINGLE_POLE, deck=deck)
    log = (tmp_path / conditions.typical().name / "run" / "run.out").read_text()
    assert "vod_phase_end find vod" in log and "failed!" in log


@pytest.mark.parametrize("printed", ["error_pct", "error_at_12ns_pct"])
def test_missing_final_value_raises(tmp_path, printed):
    line = "print vod_step_mv error_pct error_at_12ns_pct kick_mv drift_pct cm_error_mv"
    deck = integrator_bench(tmp_path, replace=(line, line.replace(f" {printed} ", " ")))
    with pytest.raises(measure.MeasureError, match=f"no {printed}$"):
        measure.integrator(conditions.typical(), folder=tmp_path, netlist_path=SINGLE_POLE, deck=deck)


def test_missing_error_vector_raises(tmp_path):
    deck = integrator_bench(tmp_path, replace=("max err from", "max error_volts from"))
    with pytest.raises(runner.RunError):
        measure.integrator(conditions.typical(), folder=tmp_path, netlist_path=SINGLE_POLE, deck=deck)


def test_missing_raw_file_raises(tmp_path):
    deck = integrator_bench(tmp_path, replace=("write run.raw", "* write run.raw"))
    with pytest.raises(measure.MeasureError, match="wrote no run.raw"):
        measure.integrator(conditions.typical(), folder=tmp_path, netlist_path=SINGLE_POLE, deck=deck)


def test_truncated_raw_file_raises(tmp_path):
    deck = integrator_bench(tmp_path)
    measure.integrator(conditions.typical(), folder=tmp_path, netlist_path=SINGLE_POLE, deck=deck)
    raw = tmp_path / conditions.typical().name / "run" / "run.raw"
    whole = raw.read_bytes()
    raw.write_bytes(whole[:len(whole) - 4000])
    with pytest.raises(runner.RunError, match="unreadable raw file"):
        runner.read_raw(raw)
    raw.unlink()
    with pytest.raises(runner.RunError, match="no raw file"):
        runner.read_raw(raw)


# waveforms of a made-up run: ph1 rises at 100 ns, the output settles with a 2 ns time constant, and a ring
# can be added that crosses zero 12 ns into the integrating phase

RING_PERIOD, RING_DECAY = 6e-9, 20e-9


def synthetic(kicks=(), tau=2e-9, final=-0.5, ph1_rise=100e-9, ring=0.0):
    time = np.linspace(0, 300e-9, 30001)
    ph1 = np.clip((time - ph1_rise) / 0.5e-9 + 0.5, 0, 1) * 3.3
    after = np.clip(time - ph1_rise, 0, None)
    vod = final * (1 - np.exp(-after / tau))
    from_window = after - 12e-9
    vod += ring * abs(final) * np.exp(-from_window / RING_DECAY) * np.sin(2 * math.pi * from_window / RING_PERIOD)
    for at, size in kicks:
        vod += size * np.exp(-((time - at) / 0.5e-9) ** 2)
    cm = 1.5 + 0.002
    return {"time": time, "outp": cm + vod / 2, "outn": cm - vod / 2, "ph1": ph1}


def test_waves_read_a_known_exponential():
    found = measure.integrator_waves(synthetic(), 1.5)

    assert found["error_pct"] == pytest.approx(100 * math.exp(-6), rel=0.01)
    assert found["error_at_12ns_pct"] == pytest.approx(found["error_pct"], rel=1e-9)
    assert found["vod_step_mv"] == pytest.approx(-500, rel=1e-4)
    assert found["cm_error_mv"] == pytest.approx(2.0, abs=1e-6)
    assert found["kick_mv"] == pytest.approx(0, abs=1e-9)


def test_waves_read_a_ring_over_the_window():
    found = measure.integrator_waves(synthetic(tau=1e-9, ring=0.002), 1.5)

    window = np.linspace(0, netlist.integrating_ns() - 12, 100001) * 1e-9
    peak = np.abs(np.exp(-window / RING_DECAY) * np.sin(2 * math.pi * window / RING_PERIOD)).max()
    assert found["error_at_12ns_pct"] < 0.1
    assert found["error_pct"] > 0.1
    assert found["error_pct"] == pytest.approx(0.2 * peak, rel=0.01)


def test_integrating_phase_ends_at_the_fall_of_ph1():
    ph1, _ = netlist.clock_points(netlist.TIMING)
    halfway = [((start + end) / 2, level) for (start, before), (end, level) in zip(ph1, ph1[1:]) if level != before]
    rise = next(index for index, (_, level) in enumerate(halfway) if level == 1)
    assert halfway[rise + 1][1] == 0
    assert netlist.integrating_ns() == pytest.approx(halfway[rise + 1][0] - halfway[rise][0])
    assert netlist.integrating_ns() == pytest.approx(14.625)


# samples every 12.5 ps, so that the window's ends, 12 ns and 14.625 ns, fall on samples 960 and 1170
GRID = np.arange(2401) * 12.5e-12
FIRST, LAST = GRID[960], GRID[1170]


def bump(at, size, width=0.2e-9):
    return size * np.exp(-((GRID - at) / width) ** 2)


@pytest.mark.parametrize("deviation, worst", [
    (LAST - GRID, LAST - FIRST),
    (GRID - FIRST, LAST - FIRST),
    (bump(13e-9, 2.0), 2.0),
    (bump(12.6e-9, 1.0) + bump(14e-9, -3.0), 3.0),
    (bump(12.6e-9, -3.0) + bump(14e-9, 1.0), 3.0),
], ids=["at the start", "at the end", "inside", "smaller first", "larger first"])
def test_window_errors_find_the_worst(deviation, worst):
    assert measure.window_errors(GRID, deviation, FIRST, LAST).max() == pytest.approx(worst, rel=1e-6)


def test_window_errors_read_the_start_first():
    deviation = bump(13e-9, 2.0) + 0.5
    errors = measure.window_errors(GRID, deviation, FIRST, LAST)
    assert errors[0] == pytest.approx(0.5, abs=1e-6)
    assert errors[1] == pytest.approx(0.5, abs=1e-6)


def test_window_errors_leave_out_the_samples_beyond_the_ends():
    # a spike one sample before the start and one after the end is not read
    deviation = np.zeros_like(GRID)
    deviation[[959, 1171]] = 5.0
    deviation[1000] = 1.0
    assert measure.window_errors(GRID, deviation, FIRST, LAST).max() == 1.0


@pytest.mark.parametrize("kicks", [((102e-9, 0.05), (106e-9, 0.12)), ((102e-9, 0.12), (106e-9, 0.05))])
def test_waves_take_the_largest_wrong_way_kick(kicks):
    # against a slowly falling output a rise is the wrong way
    found = measure.integrator_waves(synthetic(kicks, tau=1e-6), 1.5)
    assert found["kick_mv"] == pytest.approx(120, rel=0.05)


def test_waves_read_the_last_ph1_rise():
    early = synthetic()
    early["ph1"] = np.where(early["time"] < 40e-9, 3.3, early["ph1"])
    assert measure.integrator_waves(early, 1.5)["error_pct"] == pytest.approx(100 * math.exp(-6), rel=0.01)


@pytest.mark.parametrize("garble, message", [
    (lambda plot: plot.pop("outn"), "lack 'outn'"),
    (lambda plot: plot.update(ph1=np.zeros_like(plot["time"])), "never rises"),
    (lambda plot: plot.update({name: wave[:10500] for name, wave in plot.items()}), "ends 5.0 ns into"),
    (lambda plot: plot.update({name: wave[:11300] for name, wave in plot.items()}), "ends 13.0 ns into"),
    (lambda plot: plot.update({name: wave[:11462] for name, wave in plot.items()}), "ends 14.6 ns into"),
    (lambda plot: plot.update(outp=plot["outn"].copy()), "did not move"),
    (lambda plot: plot.update(time=plot["time"][::-1].copy()), "no rising time axis"),
])
def test_garbled_waves_fail(garble, message):
    plot = synthetic()
    garble(plot)
    with pytest.raises(measure.MeasureError, match=message):
        measure.integrator_waves(plot, 1.5)


def test_waves_that_reach_the_phase_end_are_read():
    # the run stops 14.63 ns into the integrating phase, so its last sample stands as the final value
    plot = {name: wave[:11464] for name, wave in synthetic().items()}
    left = math.exp(-(plot["time"][-1] - 100e-9) / 2e-9)
    expected = 100 * (math.exp(-6) - left) / (1 - left)
    assert measure.integrator_waves(plot, 1.5)["error_pct"] == pytest.approx(expected, rel=0.01)

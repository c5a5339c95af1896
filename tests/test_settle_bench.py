import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from hibit import conditions, design as design_file, measure, netlist, runner

CASES = Path(__file__).resolve().parent / "cases"
SINGLE_POLE = CASES / "settle" / "single_pole.spice"
RINGING = CASES / "settle" / "ringing.spice"
MILLER = CASES / "poles" / "miller_model.spice"
GBW = 100e6
INPUT_FARADS = 0.2e-12
WINDOW = 12e-9


def test_ngspice_is_installed():
    assert shutil.which("ngspice"), "these benches need ngspice"


def time_constant(gbw):
    integrator = design_file.load()["integrator"]
    cs, cf = integrator["cs_pf"] * 1e-12, integrator["cf_pf"] * 1e-12
    beta = cf / (cf + cs + INPUT_FARADS)
    return 1 / (2 * math.pi * beta * gbw)


def expected_error_pct(gbw):
    return 100 * math.exp(-WINDOW / time_constant(gbw))


def model_with_gbw(folder, gbw):
    text = SINGLE_POLE.read_text().replace("params: gbw=100e6", f"params: gbw={gbw:g}")
    assert text != SINGLE_POLE.read_text()
    return netlist.write(folder / "single_pole.spice", text)


def settle_bench(folder, replace=None):
    text = netlist.render_bench("settle", design_file.load())
    if replace:
        assert replace[0] in text
        text = text.replace(*replace)
    return netlist.write(folder / "settle.sp", text)


def test_single_pole_error(tmp_path):
    found = measure.settle(conditions.typical(), folder=tmp_path, netlist_path=SINGLE_POLE)

    assert found["error_pct"] == pytest.approx(expected_error_pct(GBW), rel=0.1)
    assert found["error_at_12ns_pct"] == pytest.approx(found["error_pct"], rel=1e-3)
    assert found["vod_step_mv"] == pytest.approx(500, rel=0.01)
    assert found["kick_mv"] < 1
    assert found["settle_1pct_ns"] == pytest.approx(1e9 * time_constant(GBW) * math.log(100), rel=0.02)
    assert found["settle_01pct_ns"] == pytest.approx(1e9 * time_constant(GBW) * math.log(1000), rel=0.02)


def test_halved_gbw_moves_the_error(tmp_path):
    full = measure.settle(conditions.typical(), folder=tmp_path / "full", netlist_path=SINGLE_POLE)
    halved = model_with_gbw(tmp_path, GBW / 2)
    half = measure.settle(conditions.typical(), folder=tmp_path / "half", netlist_path=halved)

    ratio = expected_error_pct(GBW / 2) / expected_error_pct(GBW)
    assert ratio > 5
    assert half["error_pct"] / full["error_pct"] == pytest.approx(ratio, rel=0.1)


def test_ring_through_the_final_value_reads_over_the_window(tmp_path):
    # the model's ring crosses its final value near 12 ns and peaks before the integrating phase ends
    found = measure.settle(conditions.typical(), folder=tmp_path, netlist_path=RINGING)

    assert found["error_at_12ns_pct"] < 0.1
    assert found["error_pct"] > 0.1


def test_failed_measure_raises(tmp_path):
    # a run that stops before the read-out time leaves the window's measure without a value
    deck = settle_bench(tmp_path, ("tstop=300n", "tstop=10n"))
    with pytest.raises(runner.RunError):
        measure.settle(conditions.typical(), folder=tmp_path, netlist_path=SINGLE_POLE, deck=deck)


def test_run_ending_inside_the_integrating_phase_raises(tmp_path):
    # the run stops 13 ns after the step, after the window but before a normal integrating phase ends
    deck = settle_bench(tmp_path, ("tstop=300n", "tstop=15n"))
    with pytest.raises(runner.RunError):
        measure.settle(conditions.typical(), folder=tmp_path, netlist_path=SINGLE_POLE, deck=deck)
    log = (tmp_path / conditions.typical().name / "run" / "run.out").read_text()
    assert "vod_phase_end find vod" in log and "failed!" in log


@pytest.mark.parametrize("printed", ["error_pct", "error_at_12ns_pct", "kick_mv"])
def test_missing_figure_raises(tmp_path, printed):
    line = "print vod_step_mv error_pct error_at_12ns_pct kick_mv"
    deck = settle_bench(tmp_path, (line, line.replace(f" {printed}", "")))
    with pytest.raises(measure.MeasureError, match=f"no {printed}$"):
        measure.settle(conditions.typical(), folder=tmp_path, netlist_path=SINGLE_POLE, deck=deck)


def test_missing_error_vector_raises(tmp_path):
    deck = settle_bench(tmp_path, ("max err from", "max error_volts from"))
    with pytest.raises(runner.RunError):
        measure.settle(conditions.typical(), folder=tmp_path, netlist_path=SINGLE_POLE, deck=deck)


def miller_roots():
    """Poles and zero of the behavioural Miller model's differential half circuit, in Hz, from its nodal equations.

    With Y1 = G1 + sC1, Y2 = G2 + sC2 and the series branch Yc = sCc/(1 + sRzCc), the gain is
    gm1 (gm2 - Yc)/(Y1 Y2 + Yc (Y1 + Y2 + gm2)), so the zero is at 1/(Cc (Rz - 1/gm2))."""
    gm1, g1, c1 = 0.5e-3, 1 / 200e3, 0.2e-12
    gm2, g2, c2 = 2e-3, 1 / 35e3, 0.3e-12 + 2e-12
    cc, rz = 1e-12, 1e3
    tau = rz * cc
    denominator = [tau * c1 * c2,
                   c1 * c2 + tau * (g1 * c2 + g2 * c1) + cc * (c1 + c2),
                   g1 * c2 + g2 * c1 + tau * g1 * g2 + cc * (g1 + g2 + gm2),
                   g1 * g2]
    poles = sorted(np.abs(np.roots(denominator)) / (2 * math.pi))
    assert all(np.roots(denominator).real < 0)
    zero = 1 / (2 * math.pi * cc * (rz - 1 / gm2))
    gains = 20 * math.log10(gm1 / g1), 20 * math.log10(gm2 / g2)
    return poles, zero, gains


def test_poles_of_the_miller_model(tmp_path):
    poles, zero, gains = miller_roots()
    found = measure.poles(conditions.typical(), folder=tmp_path, netlist_path=MILLER)

    assert found["stage1_gain_db"] == pytest.approx(gains[0], abs=0.05)
    assert found["stage2_gain_db"] == pytest.approx(gains[1], abs=0.05)
    for prefix in ("", "fit_", "fit2z_"):
        for index, pole in enumerate(poles):
            assert found[f"{prefix}p{index + 1}_hz"] == pytest.approx(pole, rel=0.05)
        assert found[f"{prefix}z_hz"] == pytest.approx(zero, rel=0.05)
    assert found.pz_failure is None
    assert found.sources["z_hz"].startswith("pz") and found.sources["stage1_gain_db"].startswith("closed-loop ac")


def without_second_pole(monkeypatch):
    # pz can return without a root and say nothing, as it did with a node shunt in the copy
    kept = measure.uncancelled

    def dropped(poles, zeros):
        poles, zeros = kept(poles, zeros)
        return poles[:1] + poles[2:] + [-1e13], zeros

    monkeypatch.setattr(measure, "uncancelled", dropped)


def test_lost_root_falls_back_on_the_fit(tmp_path, monkeypatch):
    without_second_pole(monkeypatch)
    poles, zero, _ = miller_roots()
    found = measure.poles(conditions.typical(), folder=tmp_path, netlist_path=MILLER)

    assert "lost a root" in found.pz_failure
    for name in ("p1_hz", "p2_hz", "p3_hz", "p23_hz", "z_hz"):
        assert found.sources[name].startswith("fit of the closed-loop ac sweep")
        assert found[name] == found[f"fit2z_{name}"]
    for index, pole in enumerate(poles):
        assert found[f"p{index + 1}_hz"] == pytest.approx(pole, rel=0.01)
    assert found["z_hz"] == pytest.approx(zero, rel=0.01)


def test_lost_root_and_refused_fit_raise(tmp_path, monkeypatch):
    without_second_pole(monkeypatch)
    monkeypatch.setattr(measure, "fit_serves", lambda found, top: "refused here")
    with pytest.raises(measure.MeasureError, match="lost a root.*refused here"):
        measure.poles(conditions.typical(), folder=tmp_path, netlist_path=MILLER)


def test_cancelled_roots_drop_out():
    poles = [-1e4, -2e9 + 0j, -1.0370e4, -5e9]
    zeros = [-1.03701e4, -6e8, 7e9]
    left_poles, left_zeros = measure.uncancelled(poles, zeros)
    figures = measure.from_roots(left_poles, left_zeros, "roots")

    assert [abs(pole) for pole in left_poles] == [1e4, 2e9, 5e9]
    assert figures["z_hz"] == pytest.approx(6e8 / (2 * math.pi))
    assert figures["z2_hz"] == pytest.approx(-7e9 / (2 * math.pi))


def test_pair_reads_complex_and_real_poles():
    natural = 2 * math.pi * 300e6
    complex_pair = natural * complex(-0.5, math.sqrt(0.75))
    assert measure.pair(complex_pair, complex_pair.conjugate())["p23_q"] == pytest.approx(1.0)
    assert measure.pair(-natural, -natural)["p23_q"] == pytest.approx(0.5)
    assert measure.pair(-natural / 2, -2 * natural)["p23_hz"] == pytest.approx(300e6)


def test_too_few_roots_raise():
    with pytest.raises(measure.MeasureError):
        measure.from_roots([-1e4, -2e9], [-6e8], "roots")

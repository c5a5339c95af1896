import struct

import numpy as np
import pytest

from hibit import design as design_file, netlist, runner
from hibit.optimise import shape

DECK = netlist.render_bench("integrator", design_file.load())
TIMES = shape.timing(DECK)
BEGIN = TIMES["start"] + TIMES["edge"] / 2
WINDOW = BEGIN + TIMES["window"]
END = BEGIN + TIMES["phase"]
STEP = -0.5
FINAL = 0.25


def write_raw(path, time, outp, outn):
    names = ("time", "v(outp)", "v(outn)")
    header = ("Title: shape\nDate: none\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\n"
              f"No. Points: {len(time)}\nVariables:\n"
              + "".join(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}\n" for index, name in enumerate(names))
              + "Binary:\n")
    points = b"".join(struct.pack("<3d", *point) for point in zip(time, outp, outn))
    path.write_bytes(header.encode() + points)
    return path


def raw_of(path, error, time=None):
    """A raw file whose output steps at the integrating phase and then follows error(t from the phase's start)."""
    if time is None:
        time = np.unique(np.concatenate([np.arange(0, TIMES["stop"], 1e-10), [BEGIN, WINDOW, END, TIMES["stop"]]]))
    after = np.clip(time - BEGIN, 0, None)
    vod = np.where(time < BEGIN, FINAL - STEP, FINAL + STEP * error(after))
    vod[-1] = FINAL
    return write_raw(path, time, vod / 2, -vod / 2)


def shape_of(tmp_path, error):
    return shape.describe(shape.error_wave(raw_of(tmp_path / "run.raw", error), DECK))


def monotonic(tau):
    return lambda t: -np.exp(-t / tau)


def wave_of(points):
    """A wave through (ns from the phase's start, error) corners, sampled every 10 ps."""
    corners = np.array(points, dtype=float)
    time = np.append(np.arange(0, TIMES["phase"] * 1e9, 0.01), TIMES["phase"] * 1e9)
    return shape.Wave(time * 1e-9, np.interp(time, *corners.T), TIMES["window"])


def test_the_deck_times_are_read_from_its_parameters():
    assert TIMES["period"] == pytest.approx(netlist.TIMING["period_ns"] * 1e-9)
    assert TIMES["phase"] == pytest.approx(netlist.integrating_ns() * 1e-9)
    assert shape.timing(DECK + ".param window=10n\n")["window"] == pytest.approx(10e-9)


def test_monotonic_approaches_of_two_time_constants_are_alike(tmp_path):
    fast, slow = shape_of(tmp_path, monotonic(2e-9)), shape_of(tmp_path, monotonic(3e-9))

    assert (fast.sign, fast.crossings, slow.sign, slow.crossings) == (-1, 0, -1, 0)
    assert fast.worst == pytest.approx(np.exp(-6), rel=1e-3)
    assert slow.worst == pytest.approx(np.exp(-4), rel=1e-3)
    assert shape.same_shape(fast, slow)[0]


def test_an_overshoot_that_comes_back_differs(tmp_path):
    over = shape_of(tmp_path, lambda t: -np.exp(-t / 3e-9) * (1 - t / 6e-9))

    assert (over.sign, over.crossings) == (1, 1)
    same, reason = shape.same_shape(shape_of(tmp_path, monotonic(3e-9)), over)
    assert not same and "past the final value" in reason


def test_a_ring_with_two_crossings_differs_from_none(tmp_path):
    ring = shape_of(tmp_path, lambda t: -np.exp(-t / 3e-9) * np.cos(np.pi * t / 6e-9))

    assert (ring.sign, ring.crossings) == (-1, 2)
    same, reason = shape.same_shape(ring, shape_of(tmp_path, monotonic(3e-9)))
    assert not same and "2 crossings of the final value and the other 0 crossings" in reason


@pytest.mark.parametrize("reach, crossings", [(0.99, 0), (1.01, 2)])
def test_a_crossing_counts_from_the_resolution(reach, crossings):
    found = shape.describe(wave_of([(0, -1), (5, -0.01), (8, reach * shape.RESOLUTION), (10, -0.002), (14.625, -0.001)]))
    assert found.crossings == crossings


@pytest.mark.parametrize("first, last, sign", [(-0.002, 0.001, -1), (-0.001, 0.002, 1)])
def test_the_worst_error_is_the_largest_either_side(first, last, sign):
    found = shape.describe(wave_of([(0, -1), (11, -0.01), (12, first), (13, 0), (14.625, last)]))
    assert (found.sign, found.worst) == (sign, pytest.approx(max(-first, last)))


def test_unequal_worst_errors_match_in_both_orders():
    early = shape.describe(wave_of([(0, -1), (12, -0.003), (14.625, -0.001)]))
    late = shape.describe(wave_of([(0, -1), (12, -0.001), (14.625, -0.002)]))

    assert (early.worst, late.worst) == (pytest.approx(0.003), pytest.approx(0.002))
    assert shape.same_shape(early, late)[0] and shape.same_shape(late, early)[0]


def test_a_missing_or_truncated_raw_file_fails(tmp_path):
    with pytest.raises(runner.RunError, match="no raw file"):
        shape.error_wave(tmp_path / "run.raw", DECK)
    raw = raw_of(tmp_path / "run.raw", monotonic(3e-9))
    raw.write_bytes(raw.read_bytes()[:-5000])
    with pytest.raises(runner.RunError, match="unreadable raw file|fewer points"):
        shape.error_wave(raw, DECK)


def test_a_missing_vector_fails(tmp_path):
    time = np.linspace(0, TIMES["stop"], 3000)
    raw = write_raw(tmp_path / "run.raw", time, time, time)
    raw.write_bytes(raw.read_bytes().replace(b"v(outn)", b"v(outx)"))
    with pytest.raises(shape.ShapeError, match="no vector 'outn'"):
        shape.error_wave(raw, DECK)


def test_a_window_without_samples_fails(tmp_path):
    raw = raw_of(tmp_path / "run.raw", monotonic(3e-9), time=np.array([0, BEGIN - 1e-9, WINDOW - 1e-9, END + 1e-9,
                                                                       TIMES["stop"]]))
    with pytest.raises(shape.ShapeError, match="no sample"):
        shape.error_wave(raw, DECK)


def test_a_deck_without_its_times_fails(tmp_path):
    raw = raw_of(tmp_path / "run.raw", monotonic(3e-9))
    with pytest.raises(shape.ShapeError, match="csparam gives no period"):
        shape.error_wave(raw, DECK.replace(".csparam", "* .csparam"))
    with pytest.raises(shape.ShapeError, match="no value for hold"):
        shape.error_wave(raw, DECK.replace("hold=", "held="))

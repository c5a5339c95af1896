import math

import numpy as np
import pytest

from hibit.equations import compensation, noise, settling

# a half circuit with well separated poles: A0 = 80 dB, p1 ~ 10 kHz, GBW ~ 100 MHz, p2 ~ 500 MHz
VALUES = {"gm1": 1e-3, "gm6": 5e-3, "g1": 1e-5, "g2": 5e-5, "c1": 0.1e-12, "c2": 2e-12, "cc": 1.6e-12,
          "rz": 200.0, "cgd1": 1e-18, "cgd6": 1e-18, "cdg1": 1e-18, "cdg6": 1e-18, "cin": 1e-18}


def test_dc_gain_is_the_product_of_the_stages():
    gain, _, _ = compensation.response(VALUES, [1.0])
    expected = VALUES["gm1"] / VALUES["g1"] * VALUES["gm6"] / VALUES["g2"]
    assert abs(gain[0]) == pytest.approx(expected, rel=1e-4)
    assert gain[0].real > 0


def test_gbw_is_gm1_over_cc_when_the_poles_are_far():
    far = VALUES | {"c2": 0.05e-12, "rz": 1 / VALUES["gm6"]}
    gbw, margin = compensation.crossing(far)
    assert gbw == pytest.approx(VALUES["gm1"] / (2 * math.pi * VALUES["cc"]), rel=0.03)
    assert margin > 80


def test_exact_roots_follow_the_approximations():
    poles, zeros, approximate = compensation.roots(VALUES)
    p2 = VALUES["gm6"] * VALUES["cc"] / (VALUES["c1"] * VALUES["c2"] + VALUES["cc"] * (VALUES["c1"] + VALUES["c2"]))
    assert approximate["p2"] == pytest.approx(p2 / (2 * math.pi))
    assert poles[1].real == pytest.approx(approximate["p2"], rel=0.15)
    assert poles[0].real == pytest.approx(approximate["p1"], rel=0.05)
    # rz = 1/gm6 puts the zero at infinity; a longer rz moves it into the left half-plane, a shorter one right
    left = compensation.roots(VALUES | {"rz": 400.0})[1][0]
    right = compensation.roots(VALUES | {"rz": 100.0})[1][0]
    assert left.real > 0 > right.real
    assert left.real == pytest.approx(1 / (2 * math.pi * VALUES["cc"] * (400.0 - 200.0)), rel=0.05)
    assert compensation.roots(VALUES | {"rz": 400.0})[2]["z"] == pytest.approx(left.real, rel=0.05)


def test_a_larger_second_pole_gives_more_margin_in_either_order():
    slow, fast = VALUES | {"gm6": 2e-3}, VALUES | {"gm6": 8e-3}
    assert compensation.crossing(fast)[1] > compensation.crossing(slow)[1]


def test_loop_margin_is_below_the_open_loop_margin_with_the_input_load():
    loaded = VALUES | {"cin": 0.5e-12}
    assert compensation.crossing(loaded, loop=True)[1] < compensation.crossing(loaded)[1]


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        compensation.crossing(VALUES | {"gm1": 1e-12})


class Mos:
    def __init__(self, gamma, kf, af):
        self.coefficients = {"gamma": gamma, "kf": kf, "af": af}

    def noise(self, l, gm_id):
        return self.coefficients


class Device:
    def __init__(self, gm, gds, w=10.0, nf=1, l=1.0, gamma=1.0, kf=0.0, af=1.0):
        self.values = {"gm": gm, "gds": gds, "gm_id": 10.0}
        self.w, self.nf, self.l = w, nf, l
        self.mos = Mos(gamma, kf, af)

    def get(self, name):
        return self.values[name]


def point(pair, load):
    quiet = Device(1.0, 1e-9, gamma=0.0)
    return {"m1": pair, "m3": load, "m6": quiet, "m8": quiet}


def test_thermal_noise_against_hand_formula():
    kelvin = 300.0
    found = noise.figures(point(Device(1e-3, 1e-6), Device(0.5e-3, 1e-6)), kelvin)
    side = 4 * noise.BOLTZMANN * kelvin / 1e-3 * (1 + 0.5)
    assert found["vn_uvrms"] == pytest.approx(1e6 * math.sqrt(2 * side * (500e3 - 1e3)), rel=1e-3)


def test_flicker_noise_against_hand_formula():
    kf = 1e-10
    pair = Device(1e-3, 1e-6, w=10.0, nf=2, l=1.0, gamma=0.0, kf=kf, af=1.0)
    found = noise.figures(point(pair, Device(1e-9, 1e-9, gamma=0.0)), 300.0, points=4000)
    per_side = kf / 20.0
    assert found["vn_uvrms"] == pytest.approx(1e6 * math.sqrt(2 * per_side * math.log(500)), rel=1e-3)
    assert found["psd_1k_nv_rthz"] == pytest.approx(1e9 * math.sqrt(2 * per_side / 1e3), rel=1e-6)


def test_single_pole_settling_against_hand_formula():
    # a fast second stage and a small x node leave one slow pole: tau = cc / (beta gm1)
    values = {"gm1": 1e-3, "gm6": 0.1, "g1": 1e-9, "g2": 1e-9, "c1": 0.05e-12, "c2": 0.5e-12, "cc": 1e-12,
              "rz": 1.0, "cgd1": 0.0, "cgd6": 0.0, "cdg1": 0.0, "cdg6": 0.0, "cin": 0.0}
    cs, cf = 1e-12, 2e-12
    tau = values["cc"] / (cf / (cs + cf) * values["gm1"])
    early, _, _ = settling.run(values, cs, cf, tail_a=1.0, second_a=1.0, linear=True, read_ns=6.0)
    late, _, _ = settling.run(values, cs, cf, tail_a=1.0, second_a=1.0, linear=True)
    assert late["final_v"] == pytest.approx(-0.5, rel=1e-3)
    slowest = settling.time_constants(values, cs, cf)[0][0]
    assert slowest == pytest.approx(1e9 * tau, rel=0.05)
    assert early["error_pct"] / late["error_pct"] == pytest.approx(math.exp(6 / slowest), rel=0.02)
    assert late["error_pct"] == pytest.approx(100 * math.exp(-12e-9 / tau), rel=0.2)
    assert late["error_at_read_pct"] == pytest.approx(late["error_pct"], rel=1e-9)


def test_ringing_settling_reads_the_worst_error_of_the_window():
    # a slow second stage and a large x node ring through the final value close to 12 ns
    values = {"gm1": 1e-3, "gm6": 2.75e-3, "g1": 1e-9, "g2": 1e-9, "c1": 1e-12, "c2": 0.5e-12, "cc": 1e-12,
              "rz": 1.0, "cgd1": 0.0, "cgd6": 0.0, "cdg1": 0.0, "cdg6": 0.0, "cin": 0.0}
    cs, cf = 1e-12, 2e-12
    found, _, _ = settling.run(values, cs, cf, tail_a=1.0, second_a=1.0, linear=True)
    assert found["error_at_read_pct"] < 0.1
    assert found["error_pct"] > 0.1

    instants = [settling.run(values, cs, cf, tail_a=1.0, second_a=1.0, linear=True, read_ns=at,
                             end_ns=at + 1e-3)[0]["error_at_read_pct"]
                for at in np.linspace(12.0, settling.END_NS, 106)]
    assert found["error_pct"] == pytest.approx(max(instants), rel=0.01)
    assert settling.END_NS == pytest.approx(14.625)


@pytest.mark.parametrize("read_ns, end_ns", [(14.625, 12.0), (12.0, 12.0), (12.0, 300.0), (0.0, 12.0)])
def test_a_read_window_outside_the_phase_fails(read_ns, end_ns):
    values = {"gm1": 1e-3, "gm6": 0.1, "g1": 1e-9, "g2": 1e-9, "c1": 0.05e-12, "c2": 0.5e-12, "cc": 1e-12,
              "rz": 1.0, "cgd1": 0.0, "cgd6": 0.0, "cdg1": 0.0, "cdg6": 0.0, "cin": 0.0}
    with pytest.raises(ValueError, match="read window"):
        settling.run(values, 1e-12, 2e-12, tail_a=1.0, second_a=1.0, linear=True, read_ns=read_ns, end_ns=end_ns)


# the tail, the common-mode loop and the nulling devices' knee of the two-sided run
LOOP = {"cgs1": 0.0, "gmb1": 0.0, "tail_c": 0.1e-12, "tail_g": 1e-5, "sense": 0.05e-12, "gm3": 4e-4, "cgd3": 0.0,
        "cdg3": 0.0, "gm13": 3e-4, "cgd13": 0.0, "cdg13": 0.0, "cmfb_c": 0.1e-12, "vctl_g": 2e-4, "vctl_c": 0.3e-12,
        "knee": 0.3}
# both sides of a half circuit near the design's at tt, with the pair's gate capacitance to the tail
BOTH = {"gm1": 1.7e-3, "gm6": 3.4e-3, "g1": 1.4e-5, "g2": 7.7e-5, "c1": 0.11e-12, "c2": 0.69e-12, "cc": 1.2e-12,
        "rz": 1000.0, "cgd1": 0.05e-12, "cgd6": 0.02e-12, "cdg1": 0.16e-12, "cdg6": 0.04e-12, "cin": 0.44e-12,
        "cgs1": 0.35e-12, "gmb1": 4e-4, "tail_c": 0.12e-12, "tail_g": 1.3e-5, "sense": 0.075e-12, "gm3": 4.4e-4,
        "cgd3": 0.007e-12, "cdg3": 0.04e-12, "gm13": 3.5e-4, "cgd13": 0.007e-12, "cdg13": 0.04e-12,
        "cmfb_c": 0.12e-12, "vctl_g": 2.3e-4, "vctl_c": 0.32e-12, "knee": 0.3}


def test_slewing_needs_the_time_that_the_tail_gives():
    values = {"gm1": 1e-3, "gm6": 0.1, "g1": 1e-9, "g2": 1e-9, "c1": 0.05e-12, "c2": 0.5e-12, "cc": 1e-12,
              "rz": 1.0, "cgd1": 0.0, "cgd6": 0.0, "cdg1": 0.0, "cdg6": 0.0, "cin": 0.0} | LOOP
    tail = 20e-6
    found, _, _ = settling.run(values, 1e-12, 2e-12, tail_a=tail, second_a=1.0)
    # each output moves 0.25 V at tail / 2 into cc
    assert found["slew_ns"] == pytest.approx(1e9 * 0.25 * values["cc"] / (tail / 2), rel=0.25)
    fast, _, _ = settling.run(values, 1e-12, 2e-12, tail_a=2 * tail, second_a=1.0)
    assert fast["slew_ns"] < found["slew_ns"]


@pytest.mark.parametrize("volts, amperes", [([0.0, 0.1, 0.1], [0.0, 1.0, 2.0]), ([0.0, 0.1], [0.0]),
                                            ([[0.0, 0.1]], [[0.0, 1.0]])])
def test_a_garbled_curve_fails(volts, amperes):
    with pytest.raises(ValueError):
        settling.Curve(volts, amperes)


def test_a_curve_is_flat_beyond_its_ends():
    curve = settling.Curve([-1.0, 0.0, 1.0], [-2.0, 0.0, 2.0])
    assert curve(0.5) == (1.0, 2.0)
    assert curve(3.0) == (2.0, 0.0)
    assert curve(-3.0) == (-2.0, 0.0)


def output_of(states):
    return states[settling.NODES.index("outn")] - states[settling.NODES.index("outp")]


def common_mode_of(states):
    return (states[settling.NODES.index("outn")] + states[settling.NODES.index("outp")]) / 2


def test_a_small_step_on_both_sides_follows_the_half_circuit():
    straight = lambda gm: settling.Curve([-1.0, 1.0], [-gm, gm])
    times, states, _ = settling.large_signal(BOTH, 1e-12, 2e-12, 290e-6, 480e-6, step_v=1e-3,
                                             pair=straight(BOTH["gm1"]), second_stage=straight(BOTH["gm6"]))
    linear_times, linear = settling.linear_response(BOTH, 1e-12, 2e-12, step_v=1e-3)
    assert np.array_equal(times, linear_times)
    assert linear[-1] == pytest.approx(-0.5e-3, rel=2e-3)
    assert np.max(np.abs(output_of(states) - linear)) < 1e-4 * abs(linear[-1])
    # the nulling devices' square law leaves a second-order common mode
    assert np.max(np.abs(common_mode_of(states))) < 1e-3 * abs(linear[-1])


def test_the_large_step_moves_the_common_mode_and_the_loop_returns_it():
    times, states, steered = settling.large_signal(BOTH, 1e-12, 2e-12, 290e-6, 480e-6)
    common = common_mode_of(states)
    end = np.searchsorted(times, settling.END_NS * 1e-9)
    # the falling output leads, so the common mode dips, and m13 and m12 bring it back
    assert common.min() < -0.05
    assert abs(common[end]) < 0.01 * abs(common.min())
    assert abs(common[-1]) < 1e-5
    assert np.max(np.abs(steered)) > 0.9 * 290e-6 / 2
    assert output_of(states)[-1] == pytest.approx(-0.5, rel=2e-3)


def test_the_nulling_device_saturates_past_its_knee():
    conductance, knee = 1e-3, 0.3
    current, by_drain, by_source = settling.nulling_current(1e-4, 0.0, conductance, knee)
    assert current == pytest.approx(conductance * 1e-4, rel=1e-3)
    assert (by_drain, by_source) == (pytest.approx(conductance, rel=1e-3), pytest.approx(-conductance))
    assert settling.nulling_current(0.5, 0.0, conductance, knee) == (pytest.approx(conductance * knee / 2), 0.0,
                                                                     pytest.approx(-conductance))
    # either end can be the source
    forward, _, _ = settling.nulling_current(0.2, -0.05, conductance, knee)
    backward, _, _ = settling.nulling_current(-0.05, 0.2, conductance, knee)
    assert backward == pytest.approx(-forward)


@pytest.mark.parametrize("knee", [0.0, -0.3, math.nan])
def test_a_nulling_device_without_a_knee_fails(knee):
    with pytest.raises(ValueError, match="knee"):
        settling.nulling_current(0.1, 0.0, 1e-3, knee)


@pytest.mark.parametrize("change, words", [
    (lambda values: values.pop("gm13"), "needs gm13"),
    (lambda values: values.update(tail_c=math.nan), "unusable tail_c"),
    (lambda values: values.update(sense="75f"), "unusable sense"),
    (lambda values: values.update(knee=0.0), "unusable knee"),
    (lambda values: values.update(cgs1=0.5e-12), "cgs1 exceeds cin"),
])
def test_a_missing_or_garbled_loop_element_fails(change, words):
    values = dict(BOTH)
    change(values)
    with pytest.raises(ValueError, match=words):
        settling.run(values, 1e-12, 2e-12, tail_a=290e-6, second_a=480e-6)

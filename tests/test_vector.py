import math
import random

import pytest

from hibit import design as design_file, first_sizing
from hibit.optimise import vector


@pytest.fixture(scope="module")
def mapper():
    return vector.Mapper()


@pytest.fixture(scope="module")
def landed():
    return design_file.load()


@pytest.fixture(scope="module")
def nearest(landed, mapper):
    return vector.nearest(landed, mapper)


def test_every_bound_has_its_reason():
    for variable, (low, high) in zip(vector.VARIABLES, vector.bounds()):
        assert low < high and len(variable.reason) > 40, variable.name


def test_the_least_cs_is_the_modulators():
    assert vector.bounds()[vector.NAMES.index("cs_pf")][0] == pytest.approx(0.0846, abs=1e-4)


def test_the_nearest_vector_maps_to_the_landed_sizes(nearest, landed, mapper):
    found = vector.distance(mapper.design(nearest), landed)
    # rb comes from the equations' reference current (26.6 um) where the hand first sizing set 27 um
    assert found.pop("rb") == pytest.approx(0.4 / 27, abs=2e-3)
    assert max(found.values()) == 0


@pytest.mark.parametrize("index", range(len(vector.VARIABLES)))
def test_just_past_each_bound_fails_and_just_inside_passes(index, nearest):
    name = vector.NAMES[index]
    low, high = vector.bounds()[index]
    for inside, past in ((low, low - 1e-9), (high, high + 1e-9)):
        vector.check(nearest | {name: inside})
        with pytest.raises(vector.VectorError, match=name):
            vector.check(nearest | {name: past})


def test_cs_under_the_ktc_bound_fails(nearest):
    with pytest.raises(vector.VectorError, match="kT/C"):
        vector.check(nearest | {"cs_pf": 0.08})


@pytest.mark.parametrize("value", [math.nan, math.inf, "wide", None])
def test_a_value_that_is_no_number_fails(nearest, value):
    with pytest.raises(vector.VectorError, match="not a number"):
        vector.check(nearest | {"pair_l": value})


def test_a_missing_or_unknown_variable_fails(nearest):
    with pytest.raises(vector.VectorError, match="missing"):
        vector.check({name: value for name, value in nearest.items() if name != "cc_pf"})
    with pytest.raises(vector.VectorError, match="unknown"):
        vector.check(nearest | {"load_l": 2.5})


def test_random_vectors_give_design_files(mapper, nearest):
    draw = random.Random(7)
    for _ in range(20):
        chosen = {name: low + (high - low) * draw.random() for name, (low, high) in zip(vector.NAMES, vector.bounds())}
        made = mapper.design(chosen)
        design_file.check(made)
        devices = made["devices"]
        assert devices["m1"]["nf"] % vector.PAIR_STEP == 0
        # the loads keep the landed current density, so m12's share of the common-mode loop stays put
        assert devices["m3"]["w"] / chosen["tail_ua"] == pytest.approx(20.0 / 300.0, rel=0.13)
        assert made["integrator"]["cf_pf"] == pytest.approx(2 * chosen["cs_pf"], abs=1e-4)
        assert made["vector"] == chosen


def test_a_wider_pair_current_gives_more_fingers(mapper, nearest):
    narrow = mapper.design(nearest | {"tail_ua": 200.0})["devices"]["m1"]["nf"]
    wide = mapper.design(nearest | {"tail_ua": 500.0})["devices"]["m1"]["nf"]
    assert wide > narrow
    weak = mapper.design(nearest | {"pair_gm_id": 16.0})["devices"]["m1"]["nf"]
    assert weak > mapper.design(nearest)["devices"]["m1"]["nf"]


@pytest.mark.parametrize("tail, loads, steer", [(10, 4, 4.5), (14, 4, 5.5), (6, 4, 3.5), (14, 5.6, 4.5)])
def test_m15_carries_m13s_share_and_half_the_tail_through_m12(tail, loads, steer):
    # the equations' start point once moved the tail to 14 units and kept m15 at 4.5, and the common-mode loop
    # then settled 129 mV under vcm in the integrator bench
    assert first_sizing.steer_units(dict(first_sizing.CHOICES, tail_units=tail, load_units=loads)) == \
        pytest.approx(steer)


@pytest.mark.parametrize("tail_ua", [120.0, 600.0])
def test_the_mapped_m15_keeps_the_common_mode_balance_at_any_tail(tail_ua, nearest, mapper):
    made = mapper.design(dict(nearest, tail_ua=tail_ua))["devices"]
    landed = mapper.design(nearest)["devices"]
    # m12 mirrors (m15 - m13) into loads drawn at the landed density, so m15 stays at the landed 4.5 units
    assert made["m15"] == landed["m15"]
    assert made["m3"]["w"] / landed["m3"]["w"] == pytest.approx(tail_ua / 300.0, rel=0.02)

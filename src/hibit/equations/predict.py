"""Every figure that the equations give for a design at one condition, named as the benches name them."""

from . import compensation, devices, noise, settling, stages
from .. import conditions as conditions_module

INTEGRATOR_LOAD_F = 0.5e-12

def evaluate(design, condition, tables=None, vicm=None, settle=True):
    tables = tables or devices.load(condition)
    point = stages.operating_point(design, tables, condition, vicm)
    found = {"idd_ma": 1000 * point["idd_a"], "reference_ua": 1e6 * point["mb4"].id,
             "tail_ua": 1e6 * point["m5"].id, "second_ua": 1e6 * point["m8"].id,
             "tail_v": point["tail"], "x_v": point["x"], "vctl_v": point["vctl"]}
    found.update(stages.gains(point))
    found.update(stages.margins(point))
    found.update(compensation.figures(point, design, tables))
    found.update(noise.figures(point, condition.temp + 273.15))
    if settle:
        values = compensation.elements(point, design, tables, INTEGRATOR_LOAD_F)
        values |= settling.loop_elements(point, design, tables)
        integrator = design["integrator"]
        moved = settling.figures(values, integrator["cs_pf"] * 1e-12, integrator["cf_pf"] * 1e-12,
                                 point["m5"].id, point["m8"].id, settling.Curve(*stages.pair_curve(point)),
                                 settling.Curve(*stages.second_curve(point)))
        found.update(moved)
    return found


def over(design, chosen=None, vicm=None, settle=True, folder=None):
    """{condition: figures} at the binding conditions of the limits file."""
    chosen = chosen or conditions_module.binding()
    return {condition: evaluate(design, condition, devices.load(condition, folder), vicm, settle)
            for condition in chosen}

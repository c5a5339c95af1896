"""The figures of the fast deck (fast.sp.j2): operating point, open-loop ac, noise and loop gain from one run."""

import math
from pathlib import Path

from . import netlist, runner, saturation

FIGURES = ("op_tries", "pinned", "idd_ma", "vocm_error_mv",
           "ac_gain_db", "ac_gbw_mhz", "ac_pm_deg",
           "noise_vn_uvrms", "noise_psd_1k_nv_rthz", "noise_psd_100k_nv_rthz",
           "loop_ugf_mhz", "loop_pm_deg", "loop_cm_ugf_mhz", "loop_cm_pm_deg", "loop_cm_input_loop_db")
PSD_AT_HZ = 100e3


def render(design, vicm=None):
    """The deck's text; with vicm, a last .param moves the inputs there, as the runner moves vdd."""
    text = netlist.render_bench("fast", design)
    if vicm is None:
        return text
    return netlist.at_vicm(text, vicm)


def figures(log, netlist_text, where="log"):
    """{figure: value} of a run's log, with sat_margin_mv from its `show m : vds vdsat` table and the netlist.

    A figure that is missing or not a finite number fails, and so does a log that the margin cannot be read from."""
    found = runner.values(log)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise runner.RunError(f"{where}: no {', '.join(missing)}")
    garbled = [name for name in FIGURES if not math.isfinite(found[name])]
    if garbled:
        raise runner.RunError(f"{where}: {', '.join(garbled)} not a number")

    # the psd's index in the sweep must fall on its frequency
    at = found.get("noise_psd_100k_at_hz", math.nan)
    if not abs(at / PSD_AT_HZ - 1) < 1e-6:
        raise runner.RunError(f"{where}: noise_psd_100k_nv_rthz read at {at:g} Hz, not {PSD_AT_HZ:g} Hz")

    try:
        margin = saturation.least(saturation.signal_path(log, netlist_text, where))
    except saturation.SaturationError as error:
        raise runner.RunError(str(error)) from None
    return {name: found[name] for name in FIGURES} | {"sat_margin_mv": margin.mv}


def run(deck, folder, netlist_path, condition):
    """Run the deck at one condition; its figures as figures() gives them."""
    runner.run(deck, folder, netlist_path, condition)
    log = Path(folder) / "run.out"
    return figures(log.read_text(), Path(netlist_path).read_text(), str(log))

"""Figures from ngspice that the design equations are compared with: stage gains, poles and zero, settling."""

import itertools
import math
import re
from pathlib import Path

import numpy as np
from scipy import optimize

from . import ROOT, design as design_file, netlist, runner

WORK = ROOT / "build" / "measure"
SETTLE = ("error_pct", "error_at_12ns_pct", "kick_mv", "settle_1pct_ns", "settle_01pct_ns", "vod_step_mv", "drift_pct")
INTEGRATOR = ("error_pct", "error_at_12ns_pct", "kick_mv", "cm_error_mv", "vod_step_mv", "drift_pct")
STAGES = ("gain_db", "stage1_gain_db", "stage2_gain_db", "vid_op", "cmfb_op", "idd_ma")
HELD = ("idd_ma", "vod_op_mv", "vocm_error_mv")
ROOT_LINE = re.compile(r"^(pole|zero)\(\d+\)\s*=\s*(\S+?),(\S+)\s*$", re.M)

# roots of pz closer than this (relative) are one pole-zero pair that cancels in the differential gain
CANCEL = 1e-3
# the pz model must follow the sweep this closely up to twice the unity-gain frequency; a lost root in the
# band shows as tens of degrees, the roots left out above it as up to 4 degrees
PZ_DB, PZ_DEG = 1.0, 8.0
HELD_MV = 50
FIT_TOP_HZ = 10e9
FIT2_TOP_HZ = 1e9
# where pz does not serve, the two-zero fit stands in if it follows the sweep this closely (rms). At tt it
# leaves 0.007 dB and 0.08 deg, while the one-zero fit, a root short, leaves 0.29 dB and 1.6 deg
FIT_RMS_DB, FIT_RMS_DEG = 0.1, 1.0
ROOTED = ("p1_hz", "p2_hz", "p3_hz", "p23_hz", "p23_q", "z_hz")


class MeasureError(runner.RunError):
    pass


def checked(found, names, where):
    """The named figures of a run; a missing or non-finite one raises."""
    missing = [name for name in names if not math.isfinite(found.get(name, math.nan))]
    if missing:
        raise MeasureError(f"{where}: no {', '.join(missing)}")
    return {name: found[name] for name in names}


def prepare(design_path, folder, netlist_path):
    """The design, and a netlist rendered into the run's own folder so that no two workers share a file."""
    path = Path(design_path or design_file.PATH)
    design = design_file.load(path)
    if netlist_path is None:
        text = netlist.render_netlist(design, source=str(path))
        netlist_path = netlist.write(Path(folder) / "miller_opamp.spice", text)
    return design, Path(netlist_path)


def settle(condition, design_path=None, folder=WORK / "settle", netlist_path=None, deck=None):
    """error_pct, error_at_12ns_pct, kick_mv, settle_1pct_ns, settle_01pct_ns, vod_step_mv and drift_pct of the
    settle bench."""
    folder = Path(folder) / condition.name
    design, netlist_path = prepare(design_path, folder, netlist_path)
    deck = deck or netlist.write(folder / "settle.sp", netlist.render_bench("settle", design))
    found = runner.run(deck, folder / "run", netlist_path, condition)
    return checked(found, SETTLE, f"settle at {condition.name}")


def integrator(condition, design_path=None, folder=WORK / "integrator", netlist_path=None, deck=None, timing=None):
    """The integrator bench's printed figures, and the same figures from its raw waveforms under wave_*.

    A deck passed in must have been rendered with the same timing, because the waveforms are read with it."""
    folder = Path(folder) / condition.name
    timing = timing or netlist.TIMING
    design, netlist_path = prepare(design_path, folder, netlist_path)
    deck = deck or netlist.write(folder / "integrator.sp", netlist.render_bench("integrator", design, timing=timing))
    found = runner.run(deck, folder / "run", netlist_path, condition)
    figures = checked(found, INTEGRATOR, f"integrator at {condition.name}")
    if "run.raw" not in found.raw:
        raise MeasureError(f"integrator at {condition.name}: the deck wrote no run.raw")
    waves = integrator_waves(found.raw["run.raw"][0], design["vcm"], timing)
    return figures | {f"wave_{name}": value for name, value in waves.items()}


def integrator_waves(plot, vcm, timing=None):
    """error_pct, error_at_12ns_pct, kick_mv, cm_error_mv and vod_step_mv of the integrator bench, computed from
    its waveforms.

    The integrating phase starts where ph1 crosses half the supply after its last rise; the initial value is
    read there, the final one at the end of the run. error_pct is the worst error from the window to where a
    normal integrating phase ends, error_at_12ns_pct the error at the window alone."""
    timing = timing or netlist.TIMING
    try:
        time, outp, outn, ph1 = (np.abs(plot["time"]), plot["outp"], plot["outn"], plot["ph1"])
    except KeyError as error:
        raise MeasureError(f"integrator waveforms lack {error}") from None
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("integrator waveforms have no rising time axis")
    period, window, phase = (timing["period_ns"] * 1e-9, timing["window_ns"] * 1e-9,
                             netlist.integrating_ns(timing) * 1e-9)
    half = (ph1.max() + ph1.min()) / 2
    rising = np.flatnonzero((ph1[:-1] < half) & (ph1[1:] >= half))
    if not rising.size:
        raise MeasureError("ph1 never rises in the integrator waveforms")
    index = rising[-1]
    begin = time[index] + (half - ph1[index]) * (time[index + 1] - time[index]) / (ph1[index + 1] - ph1[index])
    if time[-1] < begin + phase:
        raise MeasureError(f"the integrator run ends {1e9 * (time[-1] - begin):.1f} ns into the integrating phase")

    vod = outp - outn
    before, final = np.interp(begin, time, vod), vod[-1]
    swing = final - before
    if swing == 0:
        raise MeasureError("the integrator output did not move")
    errors = window_errors(time, vod - final, begin + window, begin + phase)
    after = time >= begin
    wrong = -np.sign(swing) * (vod[after] - before)
    span = (time >= begin - period) & (time <= begin)
    grid = np.linspace(begin - period, begin, 2001)
    cm = np.interp(grid, time[span], ((outp + outn) / 2 - vcm)[span])
    return {"error_pct": float(100 * errors.max() / abs(swing)), "error_at_12ns_pct": float(100 * errors[0] / abs(swing)),
            "kick_mv": float(1000 * max(wrong.max(), 0.0)), "cm_error_mv": float(1000 * np.mean(cm)),
            "vod_step_mv": float(1000 * swing)}


def window_errors(time, deviation, first, last):
    """Magnitudes of the deviation at the window's two ends, interpolated, then at every sample inside."""
    inside = (time > first) & (time < last)
    return np.abs(np.concatenate([np.interp([first, last], time, deviation), deviation[inside]]))


class Figures(dict):
    """Figures of a run, with the source of each under sources and, where pz did not serve, its reason."""

    def __init__(self, found, sources, pz_failure=None):
        super().__init__(found)
        self.sources = sources
        self.pz_failure = pz_failure


def poles(condition, design_path=None, folder=WORK / "poles", netlist_path=None):
    """Stage gains, and the poles and zeros of the open-loop differential gain in Hz, each with its source.

    gain_db, stage1_gain_db and stage2_gain_db are read at 10 Hz in the closed-loop ac run. p1_hz to p3_hz,
    p23_hz, p23_q and z_hz come from pz on an open-loop copy held at the closed-loop operating point, where
    the copy holds and its roots follow the ac sweep within PZ_DB and PZ_DEG up to twice the unity-gain
    frequency. Otherwise they come from fit2z_*, the fit of three real poles and two real zeros to the
    closed-loop sweep up to 1 GHz, which must pass fit_serves; pz_failure then gives pz's reason. p23_hz and
    p23_q take p2 and p3 as one pair. A zero is positive in the left half-plane and negative in the right.
    fit_* is the fit of one zero and three real poles to the sweep up to 10 GHz, for the record. pz_rms_db
    and pz_rms_deg give how closely the pz roots follow the sweep, where pz ran."""
    folder = Path(folder) / condition.name
    design, netlist_path = prepare(design_path, folder, netlist_path)
    deck = netlist.write(folder / "poles.sp", netlist.render_bench("poles", design))
    run = runner.run(deck, folder / "ac", netlist_path, condition)
    found = checked(run, STAGES, f"poles at {condition.name}")
    sweep = run.raw.get("run.raw", [{}])[0]
    if "gain" not in sweep or "frequency" not in sweep:
        raise MeasureError(f"poles at {condition.name}: no sweep in run.raw")
    frequency, gain = np.abs(sweep["frequency"]), sweep["gain"]
    figures = {name: found[name] for name in ("gain_db", "stage1_gain_db", "stage2_gain_db")}
    sources = dict.fromkeys(figures, "closed-loop ac run at 10 Hz")

    pz_failure = None
    try:
        rooted = pz_figures(condition, design, folder, netlist_path, found, frequency, gain)
    except runner.RunError as error:
        pz_failure, rooted = str(error), None
    if rooted is not None:
        figures.update(rooted)
        sources.update(dict.fromkeys(ROOTED, "pz on the held open-loop copy"))
        guess = ([rooted[name] for name in ("p1_hz", "p2_hz", "p3_hz")],
                 [rooted["z_hz"], rooted.get("z2_hz", 1e3 * unity_crossing(frequency, gain))])
        second = fit(frequency, gain, zeros=2, top=FIT2_TOP_HZ, guess=guess)
    else:
        second = fit(frequency, gain, zeros=2, top=FIT2_TOP_HZ)
        guess = ([second[name] for name in ("p1_hz", "p2_hz", "p3_hz")], [second["z_hz"], second["z2_hz"]])
    first = fit(frequency, gain, zeros=1, top=FIT_TOP_HZ, guess=guess)
    figures.update({f"fit_{name}": value for name, value in first.items()})
    figures.update({f"fit2z_{name}": value for name, value in second.items()})

    if rooted is None:
        refused = fit_serves(second, FIT2_TOP_HZ)
        if refused:
            raise MeasureError(f"poles at {condition.name}: pz did not serve ({pz_failure}), and the fit of the "
                               f"sweep did not either: {refused}")
        figures.update({name: second[name] for name in ROOTED})
        sources.update(dict.fromkeys(ROOTED, f"fit of the closed-loop ac sweep, 3 poles and 2 zeros up to "
                                             f"{FIT2_TOP_HZ / 1e9:g} GHz"))
    return Figures(figures, sources, pz_failure)


def pz_figures(condition, design, folder, netlist_path, found, frequency, gain):
    """p1_hz to p3_hz, p23_hz, p23_q, z_hz (and z2_hz) from pz on the open-loop copy, with pz_rms_db and
    pz_rms_deg; a copy away from the closed-loop point or roots that miss the sweep raise."""
    copy = held_copy(condition, design, folder, netlist_path, found["vid_op"], found["cmfb_op"])
    offset_mv = max(abs(copy["vod_op_mv"]), abs(copy["vocm_error_mv"]))
    if offset_mv > HELD_MV or not math.isclose(copy["idd_ma"], found["idd_ma"], rel_tol=0.02, abs_tol=1e-3):
        raise MeasureError(f"poles at {condition.name}: the open-loop copy sits at {copy['idd_ma']:.3f} mA and "
                           f"{offset_mv:.1f} mV off at the outputs, away from the closed-loop operating point")
    roots = pz_roots((folder / "pz" / "run.out").read_text())
    if roots is None:
        raise MeasureError(f"poles at {condition.name}: pz found no poles; see {folder}/pz/run.out")
    found_poles, found_zeros = uncancelled(*roots)
    figures = from_roots(found_poles, found_zeros, f"pz at {condition.name}")

    # pz often drops some of the kit's parasitic poles far above the band and keeps their zeros, so only
    # the roots below ten times the band's top enter the check
    ugf = unity_crossing(frequency, gain)
    band = frequency <= 2 * ugf
    near = 2 * math.pi * 20 * ugf
    model = roots_response(frequency[band], [pole for pole in found_poles if abs(pole) < near],
                           [zero for zero in found_zeros if abs(zero) < near], abs(gain[0]))
    error_db = 20 * np.log10(np.abs(model / gain[band]))
    error_deg = np.degrees(np.angle(model / gain[band]))
    figures["pz_rms_db"] = float(np.sqrt(np.mean(error_db**2)))
    figures["pz_rms_deg"] = float(np.sqrt(np.mean(error_deg**2)))
    worst_db, worst_deg = np.abs(error_db).max(), np.abs(error_deg).max()
    if worst_db > PZ_DB or worst_deg > PZ_DEG:
        raise MeasureError(f"poles at {condition.name}: the pz roots miss the sweep by up to {worst_db:.2f} dB and "
                           f"{worst_deg:.1f} deg below {2 * ugf / 1e6:.0f} MHz, so pz lost a root")
    return figures


def held_copy(condition, design, folder, netlist_path, vid, cmfb):
    """idd_ma, vod_op_mv, vocm_error_mv, cmfb_held and vid_held of the open-loop copy, whose search for its
    point starts from the input difference vid and the cmfb level (V); its pz roots go to folder/pz/run.out."""
    hold = {"vid": f"{vid:.10e}", "cmfb": f"{cmfb:.10f}"}
    template = netlist.environment().get_template("benches/poles.sp.j2")
    text = template.render(design=design, ports=design["ports"], hold=hold)
    deck = netlist.write(Path(folder) / "pz.sp", text)
    try:
        found = runner.run(deck, Path(folder) / "pz", netlist_path, condition)
    except runner.RunError:
        log = Path(folder) / "pz" / "run.out"
        said = re.search(r"^error: (.+)$", log.read_text(), re.M) if log.is_file() else None
        if said:
            raise MeasureError(f"pz at {condition.name}: {said[1]}") from None
        raise
    return checked(found, HELD + ("cmfb_held", "vid_held"), f"pz at {condition.name}")


def fit_serves(found, top):
    """None where a fit may stand in for pz, else the reason: it must follow the sweep within FIT_RMS_DB and
    FIT_RMS_DEG, and the poles and zero that the figures take must lie inside the fitted band."""
    names = ("p1_hz", "p2_hz", "p3_hz", "z_hz", "rms_db", "rms_deg")
    missing = [name for name in names if not math.isfinite(found.get(name, math.nan))]
    if missing:
        return f"the fit gives no {', '.join(missing)}"
    if found["rms_db"] > FIT_RMS_DB or found["rms_deg"] > FIT_RMS_DEG:
        return (f"it misses the sweep by {found['rms_db']:.3f} dB and {found['rms_deg']:.2f} deg rms, over "
                f"{FIT_RMS_DB:g} dB or {FIT_RMS_DEG:g} deg")
    outside = [name for name in ("p2_hz", "p3_hz", "z_hz") if abs(found[name]) > top]
    if outside:
        return f"{', '.join(outside)} lie above the fitted band's top of {top / 1e9:g} GHz"
    return None


def pz_roots(text):
    """(poles, zeros) in rad/s from the log of a pz analysis, or None if it printed none."""
    poles, zeros = [], []
    for kind, real, imaginary in ROOT_LINE.findall(text):
        (poles if kind == "pole" else zeros).append(complex(float(real), float(imaginary)))
    return (poles, zeros) if poles else None


def uncancelled(poles, zeros):
    """The poles and zeros that remain once every pole-zero pair within CANCEL of each other is taken out."""
    poles, left = list(poles), []
    for zero in zeros:
        distances = [abs(pole - zero) / abs(pole) for pole in poles]
        if distances and min(distances) < CANCEL:
            poles.pop(int(np.argmin(distances)))
        else:
            left.append(zero)
    return sorted(poles, key=abs), sorted(left, key=abs)


def from_roots(poles, zeros, where):
    """p1_hz to p3_hz and z_hz, with z2_hz if there is one, from roots in rad/s.

    A complex root reads as its magnitude."""
    if len(poles) < 3 or not zeros:
        raise MeasureError(f"{where}: {len(poles)} poles and {len(zeros)} zeros remain, "
                           "three poles and a zero are needed")
    if any(pole.real >= 0 for pole in poles):
        raise MeasureError(f"{where}: a pole in the right half-plane")
    figures = {f"p{index + 1}_hz": abs(pole) / (2 * math.pi) for index, pole in enumerate(poles[:3])}
    figures.update(pair(poles[1], poles[2]))
    for name, zero in zip(("z_hz", "z2_hz"), zeros):
        figures[name] = math.copysign(abs(zero), -zero.real) / (2 * math.pi)
    return figures


def pair(second, third):
    """p23_hz and p23_q of the non-dominant poles taken as one second-order pair (real poles give q <= 0.5).

    Near q = 0.5 the two poles split freely and only their product is well defined."""
    product = math.sqrt(abs(second * third))
    return {"p23_hz": product / (2 * math.pi), "p23_q": product / abs(second + third)}


def roots_response(frequency, poles, zeros, dc_gain):
    s = 2j * math.pi * np.asarray(frequency)
    response = np.full(s.shape, dc_gain, dtype=complex)
    for zero in zeros:
        response *= 1 - s / zero
    for pole in poles:
        response /= 1 - s / pole
    return response


def unity_crossing(frequency, gain):
    below = np.flatnonzero(np.abs(gain) < 1)
    if not below.size:
        raise MeasureError("the open-loop gain never falls below 1")
    return float(frequency[below[0]])


def fit(frequency, gain, zeros=1, poles=3, top=FIT_TOP_HZ, guess=None):
    """Least-squares fit of real poles and real zeros (Hz, zero positive in the left half-plane) to a sweep.

    The residual is the error of the natural log of the gain and of the unwrapped phase, so every decade
    weighs the same. rms_db and rms_deg are what is left."""
    band = frequency <= top * (1 + 1e-9)
    frequency, gain = frequency[band], gain[band]
    magnitude, phase = np.log(np.abs(gain)), np.unwrap(np.angle(gain))
    ugf = unity_crossing(frequency, gain)

    # each zero enters as the unity-gain frequency over the zero, so that every unknown is of order one and
    # a zero can pass through infinity into the other half-plane; with the time constant itself (some 1e-9 s)
    # the solver stopped on its step tolerance a few percent from an exact answer
    def residual(x):
        pole_hz, zero_ratio = 10.0 ** x[1:1 + poles], x[1 + poles:]
        model_magnitude = x[0] - np.log(np.abs(1 + 1j * frequency[:, None] / pole_hz)).sum(axis=1)
        model_magnitude += np.log(np.abs(1 + 1j * frequency[:, None] * zero_ratio / ugf)).sum(axis=1)
        model_phase = np.arctan(frequency[:, None] * zero_ratio / ugf).sum(axis=1)
        model_phase -= np.arctan(frequency[:, None] / pole_hz).sum(axis=1)
        return np.concatenate([model_magnitude - magnitude, model_phase - phase])

    # starts: the caller's guess, and a spread about the unity-gain frequency. A further zero starts a
    # decade above the first or far above the band, for a sweep with fewer zeros than the fit
    first = frequency[np.argmax(np.abs(gain) < abs(gain[0]) / math.sqrt(2))]
    starts = []
    if guess:
        starts.append((list(guess[0])[:poles], list(guess[1])[:zeros]))
    spread = itertools.product(itertools.combinations((0.5, 2, 8), poles - 1), (-3, -0.3, 0.3, 3), (10, 1e3))
    for high, zero, step in spread:
        starts.append(([first] + [ratio * ugf for ratio in high], [zero * ugf * step**index for index in range(zeros)]))
    best = None
    for pole_hz, zero_hz in dict.fromkeys((tuple(pole_hz), tuple(zero_hz)) for pole_hz, zero_hz in starts):
        try:
            x0 = [math.log(abs(gain[0]))] + [math.log10(value) for value in pole_hz]
            x0 += [ugf / value for value in zero_hz]
            result = optimize.least_squares(residual, x0, ftol=1e-12, xtol=1e-12)
        except (ValueError, ZeroDivisionError):
            continue
        if best is None or result.cost < best.cost:
            best = result
    if best is None or not best.success:
        raise MeasureError("the rational fit did not converge")

    count = len(frequency)
    pole_hz = sorted(10.0 ** best.x[1:1 + poles])
    zero_hz = sorted((ugf / ratio if ratio else math.inf for ratio in best.x[1 + poles:]), key=abs)
    figures = {f"p{index + 1}_hz": float(value) for index, value in enumerate(pole_hz)}
    if poles >= 3:
        figures.update(pair(-2 * math.pi * pole_hz[1], -2 * math.pi * pole_hz[2]))
    for index, value in enumerate(zero_hz):
        figures["z_hz" if index == 0 else f"z{index + 1}_hz"] = float(value)
    figures["rms_db"] = float(20 / math.log(10) * np.sqrt(np.mean(best.fun[:count] ** 2)))
    figures["rms_deg"] = float(np.degrees(np.sqrt(np.mean(best.fun[count:] ** 2))))
    return figures

"""Batch ngspice: one run folder for each run, one thread for each ngspice."""

import concurrent.futures
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
from spicelib import RawRead

from . import conditions as conditions_module

ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|Unable to open|^Too (few|many) parameters|failed!$|Undefined parameter", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
WRITE = re.compile(r"^\s*write\s+(\S+)", re.M | re.I)


class RunError(RuntimeError):
    pass


class Values(dict):
    """The printed figures of a run, with the plots of each raw file that the deck wrote in raw."""

    def __init__(self, found, raw=None):
        super().__init__(found)
        self.raw = raw or {}


def read_raw(path):
    """[{vector: array}] of each plot of an ngspice binary raw file, with spicelib's i(...) and v(...) taken off."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no raw file")
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        plots = []
        for plot in raw.plots:
            found = {}
            for name in plot.get_trace_names():
                match = re.fullmatch(r"[iv]\((.*)\)", name)
                found[(match[1] if match else name).lower()] = np.asarray(plot.get_wave(name))
            if any(len(wave) != plot.nPoints for wave in found.values()):
                raise RunError(f"{path}: a plot holds fewer points than its header gives")
            plots.append(found)
    except RunError:
        raise
    except Exception as error:
        raise RunError(f"{path}: unreadable raw file ({type(error).__name__}: {error})") from None
    if not plots or not all(plots):
        raise RunError(f"{path}: no vectors")
    return plots


def values(text):
    """{name: float} of the lines 'name = number'. A value that is not a number is NaN."""
    found = {}
    for name, word in VALUE.findall(text):
        try:
            found[name.lower()] = float(word.rstrip(","))
        except ValueError:
            found[name.lower()] = math.nan
    return found


def compose(deck_text, netlist, condition, seed=1):
    """The text that ngspice runs: the deck's title line, the condition's models, the netlist and the deck's body.
    The condition's parameters come last, since the last .param wins over the deck's defaults."""
    title, _, body = deck_text.partition("\n")
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    return "\n".join([title, conditions_module.header(condition, seed), f'.include "{Path(netlist).resolve()}"', body,
                      f".param vdd={condition.vdd:g}", ".end", ""])


def run(deck, folder, netlist, condition, seed=1, limit_steps=None):
    """Run a bench deck body (title line first) with the op-amp's netlist at one condition; return its values.

    Any ngspice error, a failed measure, or a raw file that the deck writes and that is missing or truncated
    fails loudly."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    if not Path(deck).exists():
        raise RunError(f"{deck}: no deck")
    text = Path(deck).read_text()
    (folder / "run.sp").write_text(compose(text, netlist, condition, seed))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)})
    output = done.stdout + done.stderr
    (folder / "run.out").write_text(output)
    if done.returncode != 0 or ERRORS.search(output):
        line = ERRORS.search(output)
        raise RunError(f"ngspice failed at {condition.name}: {line[0].strip() if line else f'exit {done.returncode}'}; see {folder}/run.out")
    raw = {name: read_raw(folder / name) for name in WRITE.findall(text.partition("\n")[2])}
    return Values(values(output), raw)


def run_all(deck, folder, netlist, chosen, workers=None):
    """{condition: values} over the chosen conditions, one folder each, in parallel processes."""
    folder = Path(folder)
    with concurrent.futures.ProcessPoolExecutor(workers or cores()) as pool:
        futures = {condition: pool.submit(run, deck, folder / condition.name, netlist, condition) for condition in chosen}
        return {condition: future.result() for condition, future in futures.items()}


def cores():
    """The cores that this process may run on, which taskset and cpusets can narrow."""
    return len(os.sched_getaffinity(0))


def worst(results, name, sense):
    """(value, condition) of the worst figure; a missing or NaN figure anywhere is an error, never dropped."""
    if sense not in ("min", "max"):
        raise ValueError("sense is min or max")
    pairs = []
    for condition, found in results.items():
        value = found.get(name)
        if value is None or not math.isfinite(value):
            raise RunError(f"{name} has no value at {condition.name}")
        pairs.append((value, condition))
    if not pairs:
        raise RunError(f"no run gave {name}")
    return (min if sense == "min" else max)(pairs, key=lambda pair: pair[0])

"""The store of evaluated runs under build/size/, keyed by a hash of everything that decides a run."""

import functools
import hashlib
import json
import os
import re
import subprocess
import tempfile
from pathlib import Path

from .. import ROOT, conditions

FOLDER = ROOT / "build" / "size"
INCLUDE = re.compile(r'^\.include\s+"?([^"\s]+)"?', re.M)


class StoreError(RuntimeError):
    pass


@functools.lru_cache(maxsize=None)
def file_hash(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


@functools.lru_cache(maxsize=None)
def models_hash(condition):
    """The model cards of a condition with the content of every file they include."""
    text = conditions.header(condition)
    parts = [text]
    for path in INCLUDE.findall(text):
        if not Path(path).is_file():
            raise StoreError(f"model file {path} of {condition.name} does not exist")
        parts.append(file_hash(path))
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


@functools.lru_cache(maxsize=None)
def simulator_version(command):
    """The first line of the simulator's version text, which goes into every key."""
    try:
        done = subprocess.run([*command, "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise StoreError(f"no simulator {command[0]}") from None
    lines = [line.strip("* \t") for line in (done.stdout + done.stderr).splitlines()]
    found = next((line for line in lines if re.search(r"\d", line)), None)
    if found is None:
        raise StoreError(f"{command[0]} -v prints no version")
    return found


def key(deck, netlist, condition, vicm, command, reader=""):
    """A hash of the rendered deck, the netlist, the models, the condition, the input common mode, the
    simulator's version and what reads the figures from its log."""
    parts = {"deck": deck, "netlist": netlist, "models": models_hash(condition),
             "condition": [condition.corner, condition.process, condition.rc, condition.vdd, condition.temp],
             "vicm": vicm, "command": list(command), "version": simulator_version(tuple(command)), "reader": reader}
    return hashlib.sha256(json.dumps(parts, sort_keys=True).encode()).hexdigest()


class Store:
    def __init__(self, folder=FOLDER):
        self.folder = Path(folder) / "runs"

    def path(self, name):
        return self.folder / name[:2] / f"{name}.json"

    def get(self, name):
        path = self.path(name)
        if not path.is_file():
            return None
        try:
            entry = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise StoreError(f"{path}: garbled entry ({error}); remove it to run again") from None
        if entry.get("key") != name or "ok" not in entry:
            raise StoreError(f"{path}: not an entry of key {name}")
        return entry

    def put(self, name, entry):
        """Write an entry by a temporary file and a rename, so that a kill leaves either no entry or a whole one."""
        path = self.path(name)
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=".", suffix=".tmp")
        with os.fdopen(handle, "w") as stream:
            json.dump(entry | {"key": name}, stream, sort_keys=True)
        os.replace(temporary, path)

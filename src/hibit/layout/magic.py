"""Runs Magic on the generated script, and fails loudly when it leaves no layout."""

import os
import subprocess
from pathlib import Path

from .. import ROOT
from .generator import CELL, LayoutError

BUILD = ROOT / "build"
OUTPUTS = {"gds": BUILD / "gds" / f"{CELL}.gds", "lef": BUILD / "lef" / f"{CELL}.lef", "mag": BUILD / "layout" / f"{CELL}.mag"}


def rcfile():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = pdk / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.exists():
        raise LayoutError(f"{path}: no sky130A magicrc; set PDK_ROOT")
    return path


def outputs(root=ROOT):
    return {kind: Path(root) / path.relative_to(ROOT) for kind, path in OUTPUTS.items()}


def run(tcl, log=None, minutes=10, root=ROOT):
    """Runs `magic -dnull -noconsole -rcfile sky130A.magicrc tcl` from a project root (the repository's, or a
    finalist's folder, whose build folder holds the script); returns the paths of its outputs."""
    tcl = Path(tcl).resolve()
    found = outputs(root)
    log = Path(log) if log else Path(root) / "build" / "layout" / "magic.log"
    for path in found.values():
        path.unlink(missing_ok=True)  # a stale layout must not pass for a new one
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()), str(tcl)]
    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=minutes * 60, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise LayoutError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LayoutError(f"magic ran over {minutes} minutes on {tcl}") from None
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(done.stdout + done.stderr)
    failed = [line for line in done.stderr.splitlines() if line.startswith("hibit layout:")]
    if done.returncode or failed:
        raise LayoutError(f"magic failed (exit {done.returncode}): {'; '.join(failed) or done.stderr.strip()[-600:]}; see {log}")
    for kind, path in found.items():
        if not path.exists() or not path.stat().st_size:
            raise LayoutError(f"magic left no {kind} at {path}; see {log}")
    return found

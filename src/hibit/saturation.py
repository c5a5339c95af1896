"""Saturation margin (VDS - VDSAT) of the signal path, read from a bench's `show m : vds vdsat` tables."""

import argparse
import dataclasses
import math
import os
import sys
from pathlib import Path

CELL = "miller_opamp"
MOSFETS = {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"}
INNER = tuple(f"m{name}" for name in MOSFETS)
SIGNAL_NETS = {"tail", "x1", "x2", "outp", "outn"}
NULLING_NETS = {"z1", "z2"}
CLOCKS = {"ph1", "ph2", "ph1b", "ph2b"}
LIMIT_MV = 50.0


class SaturationError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def nets(self):
        return self.drain, self.gate, self.source, self.bulk

    def in_signal_path(self):
        drain, gate, source, bulk = (net.split("__")[0] for net in self.nets)
        if {drain, gate, source, bulk} == {"vdd"} or gate in CLOCKS:
            return False

        # mz1 and mz2 are the nulling resistors in series with cc1 and cc2. They work in triode at a vds of about
        # zero by design, so they are left out although their other end is on x1 or x2.
        if drain in NULLING_NETS or source in NULLING_NETS:
            return False
        return drain in SIGNAL_NETS or source in SIGNAL_NETS


@dataclasses.dataclass(frozen=True)
class Margin:
    shown: str
    device: Device
    vds: float
    vdsat: float

    @property
    def mv(self):
        # an extracted device may have its drain and source named the other way round; ngspice then runs it in
        # reverse mode and shows a negative vds, so the margin is taken on the magnitude
        return 1000 * (abs(self.vds) - self.vdsat)

    def describe(self):
        device = self.device
        return (f"{device.name} (shown as {self.shown}; d {device.drain}, g {device.gate}, s {device.source}, "
                f"b {device.bulk}): vds {self.vds:.6g} V, vdsat {self.vdsat:.6g} V")


def _read(path, what):
    if path is None:
        raise SaturationError(f"no {what} given")
    path = Path(path)
    try:
        return path.read_text(errors="replace")
    except FileNotFoundError:
        raise SaturationError(f"{what} {path} does not exist") from None
    except IsADirectoryError:
        raise SaturationError(f"{what} {path} is a folder") from None


def _number(word, where):
    try:
        value = float(word)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise SaturationError(f"{where}: '{word}' is not a finite number")
    return value


def tables(text, where="log"):
    """[(shown name, vds, vdsat)] over every device table of the log, in order."""
    found = []
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if not words or words[0] != "device":
            index += 1
            continue

        # one table: a device row, then one row for each parameter, up to a blank line
        start = index + 1
        names = [name.lower() for name in words[1:]]
        if not names:
            raise SaturationError(f"{where}: line {start}: a device row with no devices")
        rows = {}
        index += 1
        while index < len(lines) and lines[index].strip():
            row = lines[index].split()
            if row[0] == "device":
                break
            rows[row[0]] = (index + 1, row[1:])
            index += 1
        columns = {}
        for parameter in ("vds", "vdsat"):
            if parameter not in rows:
                raise SaturationError(f"{where}: the table at line {start} has no {parameter} row")
            number, row = rows[parameter]
            if len(row) != len(names):
                raise SaturationError(f"{where}: line {number}: {len(row)} values of {parameter} for {len(names)} devices")
            columns[parameter] = [_number(word, f"{where}: line {number}") for word in row]
        found += zip(names, columns["vds"], columns["vdsat"])

    if not found:
        raise SaturationError(f"{where}: no `show m : vds vdsat` table")
    return found


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def devices(text, where="netlist", cell=CELL):
    """{instance: Device} of the kit's MOSFETs in the cell's .subckt, names and nets in lower case."""
    found, inside, seen = {}, False, False
    for line in _logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = seen = True
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x") and MOSFETS & set(words):
            if len(words) < 6 or words[5] not in MOSFETS:
                raise SaturationError(f"{where}: cannot read the terminals d g s b of: {line}")
            found[words[0]] = Device(words[0], *words[1:5])
    if not seen:
        raise SaturationError(f"{where}: no .subckt {cell}")
    if not found:
        raise SaturationError(f"{where}: .subckt {cell} holds no {' or '.join(sorted(MOSFETS))}")
    return found


def instance(shown, known, where="log"):
    """The cell's instance behind a shown name such as m.xdut.x12.msky130_f, which ngspice cuts short."""
    parts = shown.split(".")
    if len(parts) < 3 or parts[0] != "m":
        raise SaturationError(f"{where}: device {shown} is not a kit MOSFET inside an instance of {CELL}")
    if any(inner.startswith(parts[-1]) for inner in INNER):
        if parts[-2] in known:
            return parts[-2]
        raise SaturationError(f"{where}: device {shown} ({parts[-2]}) is not in the netlist")

    # the cut fell inside the instance name itself
    matches = [name for name in known if name.startswith(parts[-1])]
    if len(matches) == 1:
        return matches[0]
    if not matches:
        raise SaturationError(f"{where}: device {shown} is not in the netlist")
    raise SaturationError(f"{where}: device {shown} is cut too short to tell {', '.join(sorted(matches))} apart")


def signal_path(log_text, netlist_text, log_name="log", netlist_name="netlist"):
    """Margin records of the signal-path devices, one for each appearance in a table."""
    known = devices(netlist_text, netlist_name)
    shown = tables(log_text, log_name)
    records = [Margin(name, known[instance(name, known, log_name)], vds, vdsat) for name, vds, vdsat in shown]
    records = [record for record in records if record.device.in_signal_path()]
    if not records:
        raise SaturationError(f"{netlist_name}: no shown device has its drain or source on {', '.join(sorted(SIGNAL_NETS))}")

    # a signal-path device that the log never showed means the log and the netlist do not belong together
    missing = sorted({name for name, device in known.items() if device.in_signal_path()} - {record.device.name for record in records})
    if missing:
        raise SaturationError(f"{log_name}: no table shows the signal-path devices {', '.join(missing)} of {netlist_name}")
    return records


def least(margins):
    margins = list(margins)
    if not margins:
        raise SaturationError("no signal-path device")
    return min(margins, key=lambda record: record.mv)


def check(margins, limit_mv=LIMIT_MV):
    """The least margin; raises SaturationError when it is under the limit."""
    worst = least(margins)
    if not worst.mv >= limit_mv:
        raise SaturationError(f"least margin {worst.mv:.4g} mV is under {limit_mv:g} mV at {worst.describe()}")
    return worst


def from_files(log, netlist):
    return signal_path(_read(log, "log"), _read(netlist, "netlist"), str(log), str(netlist))


def main(argv=None):
    directory = os.environ.get("SIGNOFF_DIR")
    parser = argparse.ArgumentParser(prog="python3 -m hibit.saturation",
                                     description="least VDS - VDSAT over the signal path, from a bench log and its netlist")
    parser.add_argument("--log", default=str(Path(directory) / "run.log") if directory else None,
                        help="ngspice log with `show m : vds vdsat` tables (default $SIGNOFF_DIR/run.log)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help=f"netlist holding .subckt {CELL} (default $SIGNOFF_NETLIST)")
    parser.add_argument("--limit", type=float, help="exit 1 when the margin is under this many mV")
    args = parser.parse_args(argv)

    try:
        if args.log is None:
            raise SaturationError("no log: give --log or set SIGNOFF_DIR")
        if args.netlist is None:
            raise SaturationError("no netlist: give --netlist or set SIGNOFF_NETLIST")
        margins = from_files(args.log, args.netlist)
    except SaturationError as error:
        print(f"saturation: {error}", file=sys.stderr)
        return 2

    worst = least(margins)
    print(f"sat_margin_mv = {worst.mv:.4g}")
    print(f"least margin over {len(margins)} signal-path devices at {worst.describe()}", file=sys.stderr)
    if args.limit is not None:
        try:
            check(margins, args.limit)
        except SaturationError as error:
            print(f"saturation: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

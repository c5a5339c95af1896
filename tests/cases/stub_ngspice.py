"""A stand-in for batch ngspice in the judgement's tests: reads run.sp and prints every figure of the fast deck and
the integrator bench, each a fixed function of the deck's text, so that a run gives the same figures every time.

STUB_COUNT names a file that gets a line for each run; STUB_SLEEP sleeps that many seconds first; STUB_KILL_AT ends
the whole process group by SIGKILL at that run of the count; STUB_SIGNAL_AT ends this run alone by SIGKILL at that
run; STUB_FAIL_TEMP makes a run at that temperature exit 1 as a deck without a good operating point does;
STUB_NO_RAW leaves out the raw file that a deck's write asks for.
"""

import fcntl
import hashlib
import os
import re
import signal
import struct
import sys
import time
from pathlib import Path

FAST = ("op_tries", "pinned", "idd_ma", "vocm_error_mv", "ac_gain_db", "ac_gbw_mhz", "ac_pm_deg", "noise_vn_uvrms",
        "loop_ugf_mhz", "loop_pm_deg", "loop_cm_pm_deg", "sat_margin_mv")
RAW_HEADER = ("Title: stub\nDate: none\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
              "No. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(outp)\tvoltage\nBinary:\n")
INTEGRATOR = ("vod_step_mv", "error_pct", "error_at_12ns_pct", "kick_mv", "drift_pct", "cm_error_mv")


def main(argv):
    if "-v" in argv:
        print("stub-ngspice 1 : a stand-in for tests")
        return 0
    text = Path("run.sp").read_text()
    count = 0
    if os.environ.get("STUB_COUNT"):
        # runs in parallel each take their own place in the count
        with open(os.environ["STUB_COUNT"], "a+") as handle:
            fcntl.flock(handle, fcntl.LOCK_EX)
            handle.seek(0)
            count = len(handle.read().splitlines()) + 1
            handle.write("run\n")
            handle.flush()
            fcntl.flock(handle, fcntl.LOCK_UN)
    if os.environ.get("STUB_SLEEP"):
        time.sleep(float(os.environ["STUB_SLEEP"]))
    if os.environ.get("STUB_KILL_AT") and count >= int(os.environ["STUB_KILL_AT"]):
        os.killpg(os.getpgid(0), signal.SIGKILL)
    if os.environ.get("STUB_SIGNAL_AT") and count == int(os.environ["STUB_SIGNAL_AT"]):
        os.kill(os.getpid(), signal.SIGKILL)
    temp = re.search(r"^\.temp (\S+)", text, re.M)[1]
    if os.environ.get("STUB_FAIL_TEMP") == temp:
        print("error: no good operating point after 3 solves")
        return 1
    # the run folder's path is no part of what decides a run, so the netlist counts by its content
    decided = re.sub(r'^\.include "[^"]*miller_opamp\.spice"$', "", text, flags=re.M) + Path("miller_opamp.spice").read_text()
    digest = hashlib.sha256(decided.encode()).digest()
    names = INTEGRATOR if "SC integrator" in text.partition("\n")[0] else FAST
    for index, name in enumerate(names):
        print(f"{name} = {100 + digest[index % len(digest)] / 10:.4f}")
    for raw in re.findall(r"^write (\S+)", text, re.M):
        if not os.environ.get("STUB_NO_RAW"):
            Path(raw).write_bytes(RAW_HEADER.encode() + b"".join(struct.pack("<2d", time, 0.5) for time in (0, 1e-9, 2e-9)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

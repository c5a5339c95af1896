"""Runs named steps one after another and prints the time of each, for CI's step table."""

import subprocess
import sys
import time


def main(argv):
    if len(argv) % 2:
        print("usage: python -m hibit.steps NAME COMMAND [NAME COMMAND ...]", file=sys.stderr)
        return 2
    times = []
    for name, command in zip(argv[::2], argv[1::2]):
        start = time.monotonic()
        code = subprocess.run(command, shell=True).returncode
        times.append((name, time.monotonic() - start, code))
        print(f"step {name}: {times[-1][1]:.0f} s, exit {code}", flush=True)
        if code:
            break
    print("| step | seconds | exit |")
    print("|---|---|---|")
    for name, seconds, code in times:
        print(f"| {name} | {seconds:.0f} | {code} |")
    return max(code for *_, code in times)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

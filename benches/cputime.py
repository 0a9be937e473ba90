#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cputime.py  CPU time of a command bench and its children
# ---------------------------------------------------------------------------
"""Run a command, then print the CPU time that it and its children took."""

import resource
import subprocess
import sys


def cpu_seconds():
    """CPU of this process and of every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("cputime: no command given", file=sys.stderr)
        return 2
    try:
        code = subprocess.run(argv).returncode
    except OSError as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 127
    sys.stdout.flush()
    print(f"cpu_s = {cpu_seconds():.1f}")
    return code


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tran_profile.py  Time points and time per span of a transient
# ---------------------------------------------------------------------------
"""Profile the transients of a signoff run deck span by span.

The deck's .control block is copied with a stop at every cut time of each
tran line and ngspice's rusage printed at each stop, then run in the deck's
own folder, one thread, and a table of accepted and rejected points,
Newton iterations and ngspice's analysis time is printed for each span. That
time is elapsed time, not CPU: it grows when other runs share the machine. A
stop cuts the step as a breakpoint does, so the counts differ a little from an
uncut run.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

FIELDS = {
    "Accepted timepoints": "accepted",
    "Rejected timepoints": "rejected",
    "Transient iterations": "iterations",
    "Transient analysis time": "elapsed",
    "Transient load time": "load",
}
MARK = "profile-mark"


def profile_deck(lines, cuts):
    """Return the deck with stops and rusage marks around every tran line."""
    out = []
    number = 0
    for line in lines:
        if not line.lower().startswith("tran "):
            out.append(line)
            continue
        if number >= len(cuts):
            raise ValueError(f"no cuts given for tran line {number + 1}")
        times = cuts[number]
        stop = line.split()[2]
        out.append(f"echo {MARK} {number} start")
        out.append("rusage tranpoints accept rejected traniter trantime tranloadtime")
        for index, cut in enumerate(times):
            out.append(f"stop when time > {cut}")
            out.append(line if index == 0 else "resume")
            out.append(f"echo {MARK} {number} {cut}")
            out.append("rusage tranpoints accept rejected traniter trantime tranloadtime")
            out.append("delete all")
        out.append(line if not times else "resume")
        out.append(f"echo {MARK} {number} {stop}")
        out.append("rusage tranpoints accept rejected traniter trantime tranloadtime")
        number += 1
    return out


def read_marks(log):
    """List of (tran index, label, counters) in log order."""
    marks = []
    for line in log.splitlines():
        if line.startswith(MARK):
            _, tran, label = line.split()
            marks.append((int(tran), label, {}))
            continue
        for key, name in FIELDS.items():
            if marks and line.startswith(key + " ="):
                marks[-1][2][name] = float(line.split("=")[1])
    return marks


def table(marks):
    rows = ["tran  span                 accepted  rejected  iterations  time_s  load_s  ms_point"]
    previous = {}
    start = {}
    for tran, label, counters in marks:
        if label == "start":
            previous[tran] = counters
            start[tran] = "0"
            continue
        before = previous.get(tran, {})
        delta = {name: counters.get(name, 0.0) - before.get(name, 0.0) for name in FIELDS.values()}
        points = delta["accepted"] + delta["rejected"]
        per = 1e3 * delta["elapsed"] / points if points else 0.0
        span = f"{start[tran]}-{label}"
        rows.append(f"{tran + 1:4d}  {span:19s}  {delta['accepted']:8.0f}  {delta['rejected']:8.0f}"
                    f"  {delta['iterations']:10.0f}  {delta['elapsed']:6.1f}  {delta['load']:6.1f}  {per:8.2f}")
        previous[tran] = counters
        start[tran] = label
    return "\n".join(rows)


def start_up(folder):
    """The folder of the .spiceinit that signoff wrote for this run."""
    for parent in [Path(folder), *Path(folder).parents][:5]:
        if (parent / "spice" / ".spiceinit").is_file():
            return str(parent / "spice")
    raise FileNotFoundError(f"no spice/.spiceinit above {folder}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", help="run.sp written by signoff sim")
    parser.add_argument("--cuts", action="append", default=[],
                        help="cut times of one tran line, commas between them (repeat for each tran)")
    parser.add_argument("--log", default="profile.log", help="ngspice log, in the deck's folder")
    parser.add_argument("--report-only", action="store_true", help="read an existing log, run nothing")
    args = parser.parse_args(argv)

    folder = os.path.dirname(os.path.abspath(args.deck))
    log_path = os.path.join(folder, args.log)
    if not args.report_only:
        cuts = [[cut for cut in group.split(",") if cut] for group in args.cuts]
        with open(args.deck) as handle:
            lines = handle.read().splitlines()
        deck = os.path.join(folder, "profile.sp")
        with open(deck, "w") as handle:
            handle.write("\n".join(profile_deck(lines, cuts)) + "\n")
        environment = dict(os.environ, SPICE_USERINIT_DIR=start_up(folder))
        with open(log_path, "w") as handle:
            code = subprocess.call(["stdbuf", "-oL", "ngspice", "-b", deck], cwd=folder, env=environment,
                                   stdout=handle, stderr=subprocess.STDOUT)
        if code:
            print(f"tran_profile: ngspice ended with {code}, see {log_path}", file=sys.stderr)
    with open(log_path) as handle:
        print(table(read_marks(handle.read())))
    return 0


if __name__ == "__main__":
    sys.exit(main())

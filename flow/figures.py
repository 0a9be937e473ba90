#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# figures.py  Worst figures of both sequencer blocks' flow runs
# ---------------------------------------------------------------------------
import argparse
import json
import math
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

BLOCKS = ("seq_switched", "seq_always_on")
PLATFORM = "ihp-sg13g2"
SLACKS = ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns")
ROUTE_ERRORS = "detailedroute__route__drc_errors"

# OpenSTA reports about 1e30 where no path is timed, which is no figure.
LARGEST_SLACK_NS = 1e6


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------
def read_slacks(path):
    values = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        name = name.strip()
        if not equals or name not in SLACKS:
            raise FlowError(f"{path}:{number}: unexpected line {line!r}")
        if name in values:
            raise FlowError(f"{path}:{number}: {name} given twice")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{path}:{number}: {text.strip()!r} is not a number") from None
        if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
            raise FlowError(f"{path}:{number}: {name} = {text.strip()} means no timed path")
        values[name] = value
    missing = [name for name in SLACKS if name not in values]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    return values


def read_route_errors(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error.msg})") from None
    value = metrics.get(ROUTE_ERRORS) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"{path}: no count {ROUTE_ERRORS}")
    return value


def read_drc_count(path, block):
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: not a report database ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{path}: not a report database")
    if root.findtext("top-cell") != block:
        raise FlowError(f"{path}: checks {root.findtext('top-cell')!r}, not {block}")
    return len(items.findall("item"))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def block_figures(work, block):
    reports = Path(work) / "reports" / PLATFORM / block / "base"
    logs = Path(work) / "logs" / PLATFORM / block / "base"
    figures = read_slacks(reports / "6_corner_slack.rpt")
    figures["violations"] = (read_route_errors(logs / "5_2_route.json")
                             + read_drc_count(reports / "6_drc_block.lyrdb", block))
    return figures


def worst(blocks):
    # violations add up over the blocks, the slacks take the worst
    figures = {"violations": sum(block["violations"] for block in blocks)}
    for name in SLACKS:
        figures[name] = min(block[name] for block in blocks)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the flow figures of both sequencer blocks.")
    parser.add_argument("work", nargs="?", default="build/flow", help="WORK_HOME of flow/run.sh")
    args = parser.parse_args(argv)
    try:
        figures = worst([block_figures(args.work, block) for block in BLOCKS])
    except FlowError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    print(f"violations = {figures.pop('violations')}")

    # Round slacks down, so that a slack just under zero never prints as 0.
    for name, value in figures.items():
        print(f"{name} = {math.floor(value * 1e4) / 1e4:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ---------------------------------------------------------------------------
# test_flow_figures.py  Tests of the flow figures' parser
# ---------------------------------------------------------------------------
import json

import pytest

from flow import figures

DRC_REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>design rules: sg13g2_minimal | layout cell: {block}</description>
 <top-cell>{block}</top-cell>
 <categories>
  <category><name>M1.b</name></category>
 </categories>
 <items>
{items} </items>
</report-database>
"""

DRC_ITEM = """  <item>
   <category>'M1.b'</category>
   <cell>{block}</cell>
   <values><value>edge-pair: (1,1;2,1)|(1,1.1;2,1.1)</value></values>
  </item>
"""


def write_block(work, block, slacks, route_errors=0, drc_errors=0):
    reports = work / "reports" / "ihp-sg13g2" / block / "base"
    logs = work / "logs" / "ihp-sg13g2" / block / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_corner_slack.rpt").write_text(
        "".join(f"{name} = {value}\n" for name, value in zip(figures.SLACKS, slacks)))
    (logs / "5_2_route.json").write_text(json.dumps({figures.ROUTE_ERRORS: route_errors}))
    (reports / "6_drc_block.lyrdb").write_text(
        DRC_REPORT.format(block=block, items=DRC_ITEM.format(block=block) * drc_errors))
    return reports, logs


def printed(capsys):
    lines = capsys.readouterr().out.splitlines()
    return dict((name.strip(), float(value)) for name, value in (line.split("=") for line in lines))


# ---------------------------------------------------------------------------
# Worst of both blocks
# ---------------------------------------------------------------------------
LOW = ([12.5, 0.25, 30.0, 0.125], 0, 1)
HIGH = ([478.7, 0.37, 479.5, -0.0153], 2, 0)


@pytest.mark.parametrize("first, second", [(LOW, HIGH), (HIGH, LOW)])
def test_worst_of_both_blocks_in_either_order(tmp_path, capsys, first, second):
    write_block(tmp_path, "seq_switched", *first)
    write_block(tmp_path, "seq_always_on", *second)
    assert figures.main([str(tmp_path)]) == 0
    assert printed(capsys) == {
        "violations": 3,
        "setup_slack_slow_ns": 12.5,
        "hold_slack_slow_ns": 0.25,
        "setup_slack_fast_ns": 30.0,
        "hold_slack_fast_ns": -0.0153,
    }


def test_slack_just_under_zero_never_prints_as_zero(tmp_path, capsys):
    write_block(tmp_path, "seq_switched", [1.0, 1.0, 1.0, -0.00001])
    write_block(tmp_path, "seq_always_on", [1.0, 1.0, 1.0, 1.0])
    assert figures.main([str(tmp_path)]) == 0
    assert printed(capsys)["hold_slack_fast_ns"] < 0


# ---------------------------------------------------------------------------
# Missing and garbled reports
# ---------------------------------------------------------------------------
def test_missing_report_fails_and_prints_no_figure(tmp_path, capsys):
    write_block(tmp_path, "seq_switched", LOW[0])
    assert figures.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("text", [
    "setup_slack_slow_ns = 1.0\nhold_slack_slow_ns = 0.2\nsetup_slack_fast_ns = 1.0\n",
    "setup_slack_slow_ns = 1.0\nhold_slack_slow_ns = nan\nsetup_slack_fast_ns = 1.0\nhold_slack_fast_ns = 0.1\n",
    "setup_slack_slow_ns = 1e+30\nhold_slack_slow_ns = 0.2\nsetup_slack_fast_ns = 1.0\nhold_slack_fast_ns = 0.1\n",
    "setup_slack_slow_ns = 1.0\nhold_slack_slow_ns = 0.2\nsetup_slack_fast_ns = 1.0\nhold_slack_fast_ns = 0.1\n"
    "hold_slack_fast_ns = 0.3\n",
    "Error: sta-0102 fast is not the name of a scene.\n",
])
def test_garbled_slack_report_fails(tmp_path, capsys, text):
    reports, _ = write_block(tmp_path, "seq_switched", LOW[0])
    write_block(tmp_path, "seq_always_on", HIGH[0])
    (reports / "6_corner_slack.rpt").write_text(text)
    assert figures.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name, text", [
    ("route", "{\"detailedroute__route__drc_errors\": "),
    ("route", "{\"detailedroute__route__wirelength\": 1200}"),
    ("drc", "<report-database><top-cell>seq_always_on</top-cell><items>"),
    ("drc", DRC_REPORT.format(block="seq_other", items="")),
])
def test_garbled_violation_report_fails(tmp_path, capsys, name, text):
    write_block(tmp_path, "seq_switched", LOW[0])
    reports, logs = write_block(tmp_path, "seq_always_on", HIGH[0])
    path = logs / "5_2_route.json" if name == "route" else reports / "6_drc_block.lyrdb"
    path.write_text(text)
    assert figures.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""

# ---------------------------------------------------------------------------
# test_merge_fingers.py  Tests of the finger merge of extracted netlists
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "layout"))

import merge_fingers  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell D G S VSS
X0 D G S VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X1 S G D VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X2 D G S VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X3 D G S VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=2u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X5 D VSS cap_cmim l=10u w=10u
Cw0 D G 1.5e-16
.ends cell
"""


def run(tmp_path, text):
    source = tmp_path / "cell.spice"
    source.write_text(text)
    output = tmp_path / "merged.spice"
    return merge_fingers.main([str(source), "--output", str(output)]), output


def test_parallel_fingers_become_one_device(tmp_path):
    code, output = run(tmp_path, NETLIST)
    assert code == 0
    lines = output.read_text().splitlines()
    mos = [line for line in lines if "sg13_lv_nmos" in line]
    assert len(mos) == 2
    assert mos[0].startswith("X0 D G S VSS") and mos[0].endswith("m=3")
    assert "l=2u" in mos[1] and "m=" not in mos[1]
    assert "X5 D VSS cap_cmim l=10u w=10u" in lines
    assert "Cw0 D G 1.5e-16" in lines


def test_other_gate_or_bulk_is_not_merged(tmp_path):
    text = NETLIST.replace("X2 D G S VSS", "X2 D S G VSS")
    code, output = run(tmp_path, text)
    mos = [line for line in output.read_text().splitlines() if "sg13_lv_nmos" in line]
    assert code == 0
    assert len(mos) == 3
    assert mos[0].endswith("m=2")


def test_garbled_inputs_fail(tmp_path):
    assert run(tmp_path, NETLIST.replace("pre_layout=0\nX1", "pre_layout=0 junk\nX1"))[0] == 1
    assert run(tmp_path, NETLIST.replace("w=2u l=2u", "w=2u l=2u m=2"))[0] == 1
    assert run(tmp_path, NETLIST.replace("pd=4u as=1p ps=4u w=2u l=2u", "pd=4u\n+ as=1p ps=4u w=2u l=2u"))[0] == 1
    assert run(tmp_path, NETLIST.replace(".subckt cell D G S VSS", ""))[0] == 1
    assert merge_fingers.main([str(tmp_path / "missing.spice"), "--output", str(tmp_path / "out")]) == 1


def test_junctions_follow_their_node(tmp_path):
    text = NETLIST.replace(
        "X1 S G D VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u",
        "X1 S G D VSS sg13_lv_nmos ad=2p pd=4u as=1p ps=4u")
    text = text.replace(
        "X2 D G S VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u",
        "X2 D G S VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=4u")
    code, output = run(tmp_path, text)
    mos = [line for line in output.read_text().splitlines() if "sg13_lv_nmos" in line]
    assert code == 0
    assert len(mos) == 3
    merged = [line for line in mos if line.endswith("m=2")]
    assert len(merged) == 1
    words = merged[0].split()
    params = dict(word.split("=") for word in words[6:])
    assert {words[1]: params["ad"], words[3]: params["as"]} == {"S": "2p", "D": "1p"}

    text = text.replace("X2 D G S VSS sg13_lv_nmos ad=1p pd=4u as=2p", "X2 D G S VSS sg13_lv_nmos ad=2p pd=4u as=1p")
    code, output = run(tmp_path, text)
    mos = [line for line in output.read_text().splitlines() if "sg13_lv_nmos" in line]
    assert code == 0
    assert len(mos) == 4

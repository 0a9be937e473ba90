# ---------------------------------------------------------------------------
# test_wake_probes.py  Wake replica probes against the integ1 schematic
# ---------------------------------------------------------------------------
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def instances(path, pattern):
    text = open(os.path.join(ROOT, path)).read().replace("\n+", " ")
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and re.fullmatch(pattern, words[0], re.IGNORECASE):
            params = dict(word.lower().split("=") for word in words if "=" in word)
            plain = [word.lower() for word in words[1:] if "=" not in word]
            found[words[0].lower()] = (plain[-1], params)
    return found


def test_every_probe_matches_its_device():
    probes = instances("benches/wake.spice", r"Xprobe_\w+")
    devices = instances("cells/integ1.spice", r"XM\w+")
    assert len(probes) == 6
    for name, (kind, params) in probes.items():
        model, sizes = devices[name.split("_", 1)[1]]
        assert kind.split("_")[0] == model.split("_")[-1]
        for key in ("w", "l"):
            assert params[key] == sizes[key], name
        assert params.get("ng", "1") == sizes.get("ng", "1"), name


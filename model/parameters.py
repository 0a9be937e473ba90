# ---------------------------------------------------------------------------
# parameters.py  Model parameter file, its checks and the ideal set
# ---------------------------------------------------------------------------
import json
import math

# name: (unit, "list" or None for a scalar)
REQUIRED = {
    "gm1_coefficients":  ("A/V^k", "list"),
    "gm1_range":         ("V", None),
    "id1":               ("A", None),
    "g1":                ("S", None),
    "c1":                ("F", None),
    "gm2_coefficients":  ("A/V^k", "list"),
    "gm2_range":         ("V", None),
    "id2":               ("A", None),
    "g2":                ("S", None),
    "c2":                ("F", None),
    "comparator_offset": ("V", None),
    "comparator_delay":  ("s", None),
    "vn_rms":            ("V", None),
    "noise_band":        ("Hz", "list"),
    "period":            ("s", None),
    "full_scale":        ("V", None),
    "vdd":               ("V", None),
}

POSITIVE = ("gm1_range", "id1", "c1", "gm2_range", "id2", "c2", "period", "full_scale", "vdd")
NON_NEGATIVE = ("comparator_delay", "vn_rms")


class ParameterError(ValueError):
    pass


def check(table, source="parameters"):
    """Return {name: value} from a table of {name: {value, unit, simulation}},
    refusing anything missing, garbled or out of range."""
    if not isinstance(table, dict):
        raise ParameterError(f"{source}: 'parameters' is not a table")
    values = {}
    for name, (unit, kind) in REQUIRED.items():
        if name not in table:
            raise ParameterError(f"{source}: missing parameter {name}")
        entry = table[name]
        if not isinstance(entry, dict) or not {"value", "unit", "simulation"} <= set(entry):
            raise ParameterError(f"{source}: {name} needs a value, a unit and a simulation")
        if entry["unit"] != unit:
            raise ParameterError(f"{source}: {name} is in {entry['unit']!r}, expected {unit!r}")
        value = entry["value"]
        numbers = value if kind == "list" else [value]
        if kind == "list" and (not isinstance(value, list) or len(value) < 2):
            raise ParameterError(f"{source}: {name} must be a list of at least two numbers")
        for number in numbers:
            if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
                raise ParameterError(f"{source}: {name} = {value!r} is not a finite number")
        values[name] = [float(number) for number in value] if kind == "list" else float(value)

    for name in POSITIVE:
        if values[name] <= 0:
            raise ParameterError(f"{source}: {name} = {values[name]:g} must be positive")
    for name in NON_NEGATIVE:
        if values[name] < 0:
            raise ParameterError(f"{source}: {name} = {values[name]:g} must not be negative")
    if values["comparator_delay"] >= values["period"]:
        raise ParameterError(f"{source}: comparator_delay is not shorter than the period")
    low, high = values["noise_band"][:2]
    if not 0 <= low < high:
        raise ParameterError(f"{source}: noise_band {low:g} to {high:g} Hz is empty")
    return values


def load(path):
    """Checked parameter values from a parameter file written by extract.py."""
    try:
        with open(path) as handle:
            document = json.load(handle)
    except FileNotFoundError:
        raise ParameterError(f"{path}: no parameter file; run model/extract.py for its corner") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not a JSON parameter file ({error})") from None
    if not isinstance(document, dict) or "parameters" not in document:
        raise ParameterError(f"{path}: no 'parameters' table")
    return check(document["parameters"], path)


def ideal():
    """Linear blocks, no leak, offset, delay or noise, scaled for k1 = k2 = 1/T,
    a1 = 1 and a2 = 1.5 with 80 mV and 50 mV units."""
    period, full_scale = 500e-9, 0.4
    id1, unit1 = 4e-6, 0.08
    id2, unit2 = 1e-6, 0.05
    return {
        "gm1_coefficients": [0.0, id1 / full_scale],
        "gm1_range": full_scale,
        "id1": id1,
        "g1": 0.0,
        "c1": id1 * period / unit1,
        "gm2_coefficients": [0.0, id2 / (1.5 * unit1)],
        "gm2_range": 1.2,
        "id2": id2,
        "g2": 0.0,
        "c2": id2 * period / unit2,
        "comparator_offset": 0.0,
        "comparator_delay": 0.0,
        "vn_rms": 0.0,
        "noise_band": [100.0, 8000.0],
        "period": period,
        "full_scale": full_scale,
        "vdd": 1.2,
    }

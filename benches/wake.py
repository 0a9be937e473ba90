#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# wake.py  Wake bench: two macros from release, one ngspice run each
# ---------------------------------------------------------------------------
"""Run the wake bench's two macros side by side and print their figures.

Macro a is released at 1 us and macro b a quarter clock later. Macro b runs
its switched logic event-driven. Macro a keeps its whole logic as transistors
at typical, where active_power is judged; at the other corners it runs its
switched logic event-driven too, because there the transistor logic set the
bench's length and twice stopped the run.
Each is its own single-thread ngspice run of a deck written here around
benches/wake.spice, with the corner's header and netlist from signoff. In one
run the two macros' edges fell at different times, and each forced small
steps on the other's devices: over the first 10 us at typical the run took
600 s, and macro a alone 217 s.
"""

import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

from cputime import cpu_seconds  # noqa: E402

# name: EN rising
MACROS = {"a": "1u", "b": "1.125u"}
TRANSISTOR_CORNER = "typ"
PINS = "vdd 0 inp inn vcmi iref clk en t1 t0 t0 t1 t0 t0 t1 t0 t0 t1 t0 t0 dout valid"

# every run prints these, and a macro with its logic as transistors the
# active power and the switched rail's figures
FIGURES = ("cm_err_mv", "hold_err_mv", "bias_err_pct")
FIGURES_A = ("active_uw", "vddl_ramp_ns", "vddl_droop_mv")
BIAS_LINES = 11

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
FAILED = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted|no such vector", re.IGNORECASE)


def inline(path, root, seen=()):
    """Text of a netlist with its .include lines replaced by the files, and
    $ROOT by the project's root, as signoff does for a deck."""
    if path in seen:
        raise ValueError(f"{path}: included twice")
    lines = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".include":
                name = words[1].strip("'\"")
                inner = name if os.path.isabs(name) else os.path.join(os.path.dirname(path), name)
                lines.append(inline(os.path.normpath(inner), root, seen + (path,)))
            else:
                lines.append(line.replace("$ROOT", root))
    return "".join(lines)


def transistors(name, corner):
    """Whether a macro keeps its switched logic as transistors at a corner."""
    return name == "a" and corner == TRANSISTOR_CORNER


def deck(name, header, netlist, corner):
    t_en = MACROS[name]
    logic = int(transistors(name, corner))
    cell = "wisp" if logic else "wisp_events"
    return "\n".join([
        f"* wake_{name}: macro {name} of the wake bench, written by benches/wake.py",
        f".include {header}",
        f".include {netlist}",
        ".include top.spice",
        f".param t_en = {t_en}",
        ".csparam t_en = {t_en}",
        f".csparam logic_transistors = {logic}",
        f".csparam waveforms = {int(name == 'a')}",
        f"Xm     {PINS} {cell}",
        f".include {os.path.join(HERE, 'wake.spice')}",
        ".end",
        "",
    ])


def spiceinit(kit):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        path = os.path.join(kit, "libs.tech", "ngspice", "osdi", name)
        if not os.path.isfile(path):
            raise ValueError(f"missing kit model {path}")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def figures(text, name, corner):
    """Figure lines of one run's log, refusing a run that failed or printed
    too few of them."""
    for line in text.splitlines():
        if FAILED.search(line):
            raise ValueError(f"macro {name}: {line.strip()}")
    expected = FIGURES + (FIGURES_A if transistors(name, corner) else ("active_events_uw",))
    found = [(match.group(1), match.group(2)) for match in map(FIGURE.match, text.splitlines())
             if match and match.group(1) in expected]
    names = [figure for figure, _ in found]
    for figure in expected:
        if figure not in names:
            raise ValueError(f"macro {name}: no {figure} printed")
    if names.count("bias_err_pct") != BIAS_LINES:
        raise ValueError(f"macro {name}: {names.count('bias_err_pct')} bias lines, not {BIAS_LINES}")
    for figure, value in found:
        try:
            float(value)
        except ValueError:
            raise ValueError(f"macro {name}: {figure} = {value} is not a number") from None
    return found


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"wake: {missing} is not set; run the bench with signoff", file=sys.stderr)
        return 1
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    try:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(spiceinit(kit))
        with open(os.path.join(folder, "top.spice"), "w") as handle:
            handle.write(inline(os.path.join(ROOT, "top", "wisp.spice"), ROOT))
    except (OSError, ValueError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1

    environment = dict(os.environ, SPICE_USERINIT_DIR=folder, OMP_NUM_THREADS="1")
    runs = {}
    for name in MACROS:
        with open(os.path.join(folder, f"wake_{name}.sp"), "w") as handle:
            handle.write(deck(name, header, netlist, corner))
        log = open(os.path.join(folder, f"wake_{name}.log"), "w")
        runs[name] = (subprocess.Popen(["ngspice", "-b", f"wake_{name}.sp"], cwd=folder, env=environment,
                                       stdout=log, stderr=subprocess.STDOUT), log)

    status = 0
    for name, (process, log) in runs.items():
        code = process.wait()
        log.close()
        text = open(log.name).read()
        try:
            if code != 0:
                raise ValueError(f"macro {name}: ngspice ended with {code}")
            found = figures(text, name, corner)
        except ValueError as error:
            print(f"wake: {error}; see {log.name}", file=sys.stderr)
            status = 1
            continue
        print(f"macro {name}")
        for figure, value in found:
            print(f"{figure} = {value}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    if status:
        return status

    import wake_plot
    return wake_plot.main(["wake.txt", "--png", "wake.png", "--release", "1e-6"])


if __name__ == "__main__":
    sys.exit(main())

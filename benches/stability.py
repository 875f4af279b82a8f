#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# stability.py  Runs the global and local loop decks, then their figures
# ---------------------------------------------------------------------------
"""Command bench: one ngspice run for each loop, each with a single copy.

Run as ``stability.py`` for the global loop with the local loop closed and
the local loop with the global loop held open (stability_global.sp and
stability_local.sp), or ``stability.py closed`` for both breaks with every
other loop closed, from each end of the range (stability_arrive.sp, then
stability_closed.sp).

The operating point of two copies of the buffer in one netlist does not
converge near a hand-off level, so each loop gets its own run. Exits
non-zero when a run or its figures fail.
"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

DECKS = ("stability_global", "stability_local")

# IN comes to its level from each end of the range: 0.3 V (low) and
# AVDD - 0.3 V (high)
ENDS = ("low", "high")

# the settings of the plain deck benches, kit compatibility mode included
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def write_deck(name, folder, header, netlist, params):
    """The deck NAME in FOLDER: the header, its parameters, the cells, the
    open buffer, then the bench body without its title line."""
    root = os.getcwd()
    with open(os.path.join(root, "benches", f"{name}.sp")) as handle:
        body = handle.read()
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(f"* {name}\n.include {header}\n.param {params}\n.include {netlist}\n")
        handle.write(f".include {os.path.join(root, 'benches', 'olibuf_open.inc')}\n")
        handle.write(body.split("\n", 1)[1])
    return deck


def run_deck(name, folder):
    """ngspice on FOLDER/NAME.sp, its output in NAME.log; False on failure."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, check=False)
    if result.returncode != 0:
        print(f"stability.py: ngspice exited {result.returncode} on {name} in {folder}",
              file=sys.stderr)
        return False
    return True


def last_nodes(path):
    """Node voltages at the last point of an ASCII raw file, by node name.

    Internal nodes of the device models (names with '#') and branch
    currents are left out.
    """
    with open(path) as handle:
        lines = handle.read().split("\n")
    head = {}
    for line in lines:
        if line == "Variables:":
            break
        key, _, value = line.partition(":")
        head[key] = value.strip()
    try:
        count = int(head["No. Variables"])
        points = int(head["No. Points"])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (KeyError, ValueError, IndexError) as error:
        raise measure.MeasureError(f"{path}: not an ASCII raw file ({error})") from None
    if len(values) != points * (count + 1):
        raise measure.MeasureError(f"{path}: {len(values)} values, expected {points * (count + 1)}")
    last = values[-count - 1:]
    if int(last[0]) != points - 1:
        raise measure.MeasureError(f"{path}: the last point is numbered {last[0]}")
    nodes = {}
    for name, value in zip(names, last[1:]):
        match = re.fullmatch(r"v\(([^()#]+)\)", name)
        if match:
            nodes[match.group(1)] = float(value)
    for name in ("out", "s1", "s2"):
        if name not in nodes:
            raise measure.MeasureError(f"{path}: no node voltage of {name}")
    return nodes


def closed_loops(folder, header, netlist, vout, vdd):
    """Both breaks with every other loop closed, after IN's arrival from each
    end of the range, each end in its own subfolder."""
    for end in ENDS:
        start = 0.3 if end == "low" else vdd - 0.3
        sub = os.path.join(folder, end)
        os.makedirs(sub, exist_ok=True)
        write_deck("stability_arrive", sub, header, netlist, f"vout={vout} vstart={start:.6g}")
        if not run_deck("stability_arrive", sub):
            return False
        nodes = last_nodes(os.path.join(sub, "arrive.raw"))
        with open(os.path.join(sub, "nodeset.inc"), "w") as handle:
            handle.write("* node voltages at the end of stability_arrive.sp\n")
            for name, value in nodes.items():
                handle.write(f".nodeset v({name})={value:.9g}\n")
        with open(os.path.join(sub, "arrive_state.dat"), "w") as handle:
            handle.write("out s1 s2\n")
            handle.write(f"{nodes['out']:.9g} {nodes['s1']:.9g} {nodes['s2']:.9g}\n")
        write_deck("stability_closed", sub, header, netlist, f"vout={vout}")
        if not run_deck("stability_closed", sub):
            return False
    return True


def main(argv):
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vout = os.environ["SIGNOFF_VOUT"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"stability.py: {missing} is not set", file=sys.stderr)
        return 2
    if argv not in ([], ["closed"]):
        print(f"stability.py: unknown arguments {argv}", file=sys.stderr)
        return 2

    try:
        if argv == ["closed"]:
            if not closed_loops(folder, header, netlist, vout, vdd):
                return 1
            measure.bench_stability_closed(folder, ENDS, float(vout))
            return 0
        for name in DECKS:
            write_deck(name, folder, header, netlist, f"vout={vout}")
            if not run_deck(name, folder):
                return 1
        measure.bench_stability(folder)
    except measure.MeasureError as error:
        print(f"stability.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

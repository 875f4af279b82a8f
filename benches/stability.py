#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# stability.py  Runs the global and local loop decks, then their figures
# ---------------------------------------------------------------------------
"""Command bench: one ngspice run for each loop, each with a single copy.

The operating point of two copies of the buffer in one netlist does not
converge near a hand-off level, so each loop gets its own run. Exits
non-zero when a run or its figures fail.
"""

import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

DECKS = ("stability_global", "stability_local")

# the settings of the plain deck benches, kit compatibility mode included
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def main():
    root = os.getcwd()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vout = os.environ["SIGNOFF_VOUT"]
    except KeyError as missing:
        print(f"stability.py: {missing} is not set", file=sys.stderr)
        return 2
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)

    for name in DECKS:
        with open(os.path.join(root, "benches", f"{name}.sp")) as handle:
            body = handle.read()
        deck = os.path.join(folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(f"* {name}\n.include {header}\n.param vout={vout}\n.include {netlist}\n")
            handle.write(f".include {os.path.join(root, 'benches', 'olibuf_open.inc')}\n")
            handle.write(body.split("\n", 1)[1])
        with open(os.path.join(folder, f"{name}.log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, check=False)
        if result.returncode != 0:
            print(f"stability.py: ngspice exited {result.returncode} on {name}", file=sys.stderr)
            return 1

    try:
        measure.bench_stability(folder)
    except measure.MeasureError as error:
        print(f"stability.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

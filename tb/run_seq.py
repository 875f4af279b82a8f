#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_seq.py  Sequencer testbench and reset test in Icarus
# ---------------------------------------------------------------------------
"""Command bench seq: compiles and runs both testbenches for each parameter
set, then prints the summed figures failures and unknown_outputs.

Works in $SIGNOFF_DIR, or in build/seq when that is not set. Exits non-zero
when a compilation or a run fails, or when a run's figures are missing or
show that its stimulus did not reach every case.
"""

import os
import re
import subprocess
import sys

RTL = "rtl/olibuf_seq.sv"
REFERENCE = "tb/olibuf_seq_ref.sv"
BENCH = "tb/olibuf_seq_tb.sv"
RESET = "tb/olibuf_seq_reset_tb.sv"

# ---------------------------------------------------------------------------
# Parameter sets
# ---------------------------------------------------------------------------
# Phase lengths (SYNC, BIAS, PRE, CLOSE). The product set leaves the RTL at its
# own defaults, so a change of those fails here until this table follows.
# 1 + 31 + 19 + 12 = 63 steps fill a 6-bit counter exactly.

PRODUCT = (2, 20, 13, 8)
SETS = (
    ("minimum", (2, 1, 1, 2), False),
    ("product", PRODUCT, True),
    ("full_counter", (3, 31, 19, 12), False),
    ("long", (5, 64, 64, 64), False),
    ("mixed", (4, 1, 40, 2), False),
)
RANDOM_CASES = 200
FIGURE = re.compile(r"^(\w+) = (-?\d+)\s*$")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# One compilation and run
# ---------------------------------------------------------------------------

def figures_of(text):
    """Every "name = integer" line of a run's output; a name twice is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            name, value = match.group(1), int(match.group(2))
            if name in figures:
                raise BenchError(f"{name} printed twice")
            figures[name] = value
    return figures


def need(figures, names, label):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{label}: no {', '.join(missing)} in the output")


def run(folder, label, top, sources, parameters):
    image = os.path.join(folder, f"{label}.vvp")
    command = ["iverilog", "-g2012", "-o", image, "-s", top]
    command += [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    command += list(sources)
    compiled = subprocess.run(command, capture_output=True, text=True, check=False)
    if compiled.returncode != 0:
        raise BenchError(f"{label}: iverilog exited {compiled.returncode}\n{compiled.stderr}")

    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, check=False)
    with open(os.path.join(folder, f"{label}.log"), "w") as log:
        log.write(result.stdout)
        log.write(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{label}: vvp exited {result.returncode}")
    if re.search(r"^(ERROR|FATAL)", result.stdout + result.stderr, re.MULTILINE):
        raise BenchError(f"{label}: the run reported an error")
    return figures_of(result.stdout)


def check_bench(figures, label):
    need(figures, ("cases", "compares", "uncovered", "wakeups_to_ready", "failures"), label)
    if figures["cases"] <= 0 or figures["compares"] <= 0:
        raise BenchError(f"{label}: no case was compared")
    if figures["uncovered"] != 0:
        raise BenchError(f"{label}: {figures['uncovered']} stimulus bins not reached")
    return figures["failures"]


def check_reset(figures, label):
    need(figures, ("samples", "wakeups", "unknown_outputs"), label)
    if figures["samples"] <= 0:
        raise BenchError(f"{label}: no output was sampled")
    return figures["unknown_outputs"]


# ---------------------------------------------------------------------------
# All sets
# ---------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "seq")
    os.makedirs(folder, exist_ok=True)

    failures = 0
    unknown = 0
    try:
        for index, (name, lengths, defaults) in enumerate(SETS):
            parameters = dict(zip(("SYNC_CYCLES", "BIAS_CYCLES", "PRE_CYCLES", "CLOSE_CYCLES"), lengths))
            parameters["DEFAULTS"] = int(defaults)

            bench = run(folder, f"bench_{name}", "olibuf_seq_tb", (REFERENCE, BENCH, RTL),
                        dict(parameters, SEED=index + 1, RANDOM_CASES=RANDOM_CASES))
            set_failures = check_bench(bench, f"bench_{name}")

            reset = run(folder, f"reset_{name}", "olibuf_seq_reset_tb", (RESET, RTL), parameters)
            set_unknown = check_reset(reset, f"reset_{name}")

            print(f"{name:13s} lengths {'/'.join(map(str, lengths)):12s} cases {bench['cases']:4d}"
                  f"  compares {bench['compares']:6d}  failures {set_failures:5d}"
                  f"  samples {reset['samples']:5d}  unknown {set_unknown:4d}")
            failures += set_failures
            unknown += set_unknown
    except (BenchError, OSError) as error:
        print(f"run_seq.py: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_function.py  Plot of the whole-buffer run: OUT, IN and phases
# ---------------------------------------------------------------------------
"""Usage: plot_function.py DATA PNG, with DATA the function.dat of a run."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from measure import column, read_table  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    table = read_table(argv[1])
    time_us = column(table, "time") * 1e6

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    top.plot(time_us, column(table, "in"), label="IN", color="0.6", linewidth=2.0)
    top.plot(time_us, column(table, "out"), label="OUT", color="C0", linewidth=1.0)
    top.set_ylabel("V")
    top.legend(loc="upper right")
    top.grid(alpha=0.3)

    # phases stacked as logic traces
    names = ("en_bias", "en_amp", "pre", "close", "ready")
    for index, name in enumerate(names):
        trace = column(table, name)
        level = max(float(trace.max()), 1e-9)
        bottom.plot(time_us, index * 1.5 + trace / level, color=f"C{index + 1}")
        bottom.text(time_us[-1] * 1.01, index * 1.5 + 0.3, name.upper(), fontsize=7)
    bottom.set_yticks([])
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)

    figure.suptitle(os.path.basename(argv[2]).replace(".png", "") + ", drawn blocks extracted", fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[2], dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

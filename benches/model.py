#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py  Block runs of the error model, then its figures
# ---------------------------------------------------------------------------
"""Command bench of the error-and-noise model, or with ``kick-train`` the
transistor run of a short kick train beside the model's prediction.

Every input of the model is simulated here at the corner of the run. Exits
non-zero when a run fails or a value is missing.
"""

import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import measure  # noqa: E402
import olibuf_model as model  # noqa: E402
import stability  # noqa: E402

LEVELS        = (0.5, 0.9, 1.2)          # V
ZOUT_LOADS    = (0.5e-3, 1e-3, 1.5e-3)   # A
STEP_LOW      = 0.5e-3                   # A, as benches/loadstep.sp
STEP_HIGH     = 1.5e-3
STEP_RISE     = 1e-6                     # s, start of each 20 ns edge
STEP_FALL     = 3e-6
STEP_EDGE     = 20e-9
STEP_END      = 5e-6
OFFSET_SEEDS  = range(1, 9)

# short train of the transistor comparison, as benches/model_kicks.sp
SHORT_START   = 1e-6
SHORT_SPAN    = 10e-6

# the stability bench's settings, and the project root for the relative
# includes of the deck bodies
SPICEINIT = stability.SPICEINIT + "setcs sourcepath = ( $sourcepath '{root}' )\n"


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def read_operating_point(path):
    """Node voltages of an ASCII rawfile of one operating point."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    with open(path) as handle:
        lines = handle.read().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split() for k in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
        numbers = [float(word) for word in values[1:]]
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path}: not a rawfile of one point ({error})") from None
    if len(numbers) != count or any(len(fields) != 3 for fields in names):
        raise BenchError(f"{path}: {len(numbers)} values for {count} variables")
    voltages = {}
    for (_, name, kind), number in zip(names, numbers):
        if kind == "voltage" and re.fullmatch(r"v\([a-z0-9_.]+\)", name):
            voltages[name[2:-1]] = number
    if not voltages:
        raise BenchError(f"{path}: no node voltages")
    return voltages


class Runner:
    def __init__(self, root, folder, header, netlist):
        self.root = root
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.nodesets = {}

    def body(self, name):
        """A bench deck without its title line."""
        with open(os.path.join(self.root, "benches", f"{name}.sp")) as handle:
            return handle.read().split("\n", 1)[1]

    def circuit(self, name):
        """A bench deck without its title line and control block."""
        parts = self.body(name).split("\n.control\n")
        if len(parts) != 2:
            raise BenchError(f"benches/{name}.sp has {len(parts) - 1} control blocks")
        return parts[0] + "\n"

    def run(self, label, text, outputs, header=None, vout=model.LEVEL):
        """One ngspice run in a folder of its own; returns that folder."""
        place = os.path.join(self.folder, label)
        os.makedirs(place, exist_ok=True)
        with open(os.path.join(place, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT.format(root=self.root))
        for name in outputs:
            if os.path.exists(os.path.join(place, name)):
                os.remove(os.path.join(place, name))
        deck = os.path.join(place, f"{label}.sp")
        with open(deck, "w") as handle:
            handle.write(f"* {label}\n.include {header or self.header}\n.param vout={vout}\n")
            handle.write(f".include {self.netlist}\n")
            if vout in self.nodesets:
                handle.write(f".include {self.nodesets[vout]}\n")
            handle.write(text)
        log_path = os.path.join(place, f"{label}.log")
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck], cwd=place, stdout=log,
                                    stderr=subprocess.STDOUT, check=False)
        if result.returncode != 0:
            raise BenchError(f"ngspice exited {result.returncode} on {label}")
        with open(log_path) as log:
            for line in log:
                if re.search(r"\berror\b|aborted|too small", line, re.IGNORECASE):
                    raise BenchError(f"{label}: {line.strip()}")
        for name in outputs:
            if not os.path.isfile(os.path.join(place, name)):
                raise BenchError(f"{label} wrote no {name}")
        return place

    def settle(self, vout):
        """Operating point of the ac deck's circuit, kept as nodesets.

        Without them the kit's slow cold corner takes about 8 s for each
        operating point, through failed gmin stepping and source stepping,
        and every AC and noise run finds its own. The nodesets only guide
        the solver, so each run still finds its exact operating point.
        """
        control = ".control\nset num_threads=1\nop\nset filetype=ascii\nwrite op.raw all\n.endc\n.end\n"
        place = self.run(f"op_{vout}", self.circuit("ac") + control, ("op.raw",), vout=vout)
        voltages = read_operating_point(os.path.join(place, "op.raw"))
        # the decks set IBIAS themselves
        lines = [f".nodeset v({node})={value:.9g}" for node, value in voltages.items() if node != "ibias"]
        path = os.path.join(self.folder, f"nodeset_{vout}.spice")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        self.nodesets[vout] = path

    def ac(self, vout):
        return self.run(f"ac_{vout}", self.body("ac"), ("zout.dat", "psrr.dat", "noise.dat"), vout=vout)

    def zout(self, vout):
        """Zout of the ac deck's circuit at each of ZOUT_LOADS."""
        files = {load: f"zout_{load * 1e3:g}ma.dat" for load in ZOUT_LOADS}
        control = ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nsave OUT\n"
        for load, name in files.items():
            control += f"alter ILOAD dc = {load:g}\nac dec 20 1k 1g\nwrdata {name} v(OUT)\n"
        control += ".endc\n.end\n"
        place = self.run(f"zout_{vout}", self.circuit("ac") + control, tuple(files.values()), vout=vout)
        return {load: model.read_response(os.path.join(place, name)) for load, name in files.items()}

    def load_step(self, vout):
        place = self.run(f"loadstep_{vout}", self.body("loadstep"), ("loadstep.dat",), vout=vout)
        table = measure.read_table(os.path.join(place, "loadstep.dat"))
        return measure.column(table, "time"), measure.column(table, "out")

    def offset(self, seed):
        """OUT against the input source at the SAR level, one mismatch seed."""
        header = self.mismatch_header(seed)
        circuit = self.circuit("ac")
        # Newton from the nominal nodesets, and where a sample's operating
        # point lies too far from them, a 4 us transient at 10 ns steps: gmin
        # and source stepping failed there, and the transient that followed
        # them did not end in 15 minutes (ff_cold, seed 7)
        control = (".control\nset num_threads=1\noptran 1 0 0 10n 4u 0\nop\n"
                   "let offset_mv = (v(OUT) - v(in_src)) * 1e3\n"
                   "echo \"offset_mv = $&offset_mv\"\n.endc\n.end\n")
        place = self.run(f"offset_{seed}", circuit + control, (), header=header)
        with open(os.path.join(place, f"offset_{seed}.log")) as log:
            found = re.findall(r"^offset_mv = (\S+)\s*$", log.read(), re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"offset_{seed}: {len(found)} offset lines in the log")
        value = float(found[0])
        if not np.isfinite(value):
            raise BenchError(f"offset_{seed}: offset {found[0]}")
        return value * 1e-3

    def mismatch_header(self, seed):
        """A copy of the corner's header with mismatch on and its own seed."""
        with open(self.header) as handle:
            text = handle.read()
        for pattern, replacement in ((r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1"),
                                     (r"^\.option seed=\d+\s*$", f".option seed={seed}")):
            text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
            if count != 1:
                raise BenchError(f"{self.header}: {count} lines match {pattern}")
        path = os.path.join(self.folder, f"header_seed_{seed}.spice")
        with open(path, "w") as handle:
            handle.write(text)
        return path


def model_inputs(place, zout, offsets=(0.0, 0.0)):
    return model.Inputs(
        zout=zout,
        psrr=model.read_response(os.path.join(place, "psrr.dat")),
        density=model.read_density(os.path.join(place, "noise.dat")),
        offset_mean=offsets[0],
        offset_sigma=offsets[1],
    )


def write_csv(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(",".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")


def emit(name, value):
    if not np.isfinite(value):
        raise BenchError(f"{name} is {value}")
    print(f"{name} = {value:.6g}")


# ---------------------------------------------------------------------------
# Model bench
# ---------------------------------------------------------------------------

def bench_model(runner):
    for vout in LEVELS:
        runner.settle(vout)
    zouts = {vout: runner.zout(vout) for vout in LEVELS}

    # load step, model against transistors
    model_peaks, transistor_peaks = [], []
    grid = model.time_grid(4 * STEP_END)
    for vout in LEVELS:
        predicted = model.load_step_deviation(grid, zouts[vout], STEP_LOW, STEP_HIGH, STEP_RISE, STEP_FALL, STEP_EDGE)
        t, out = runner.load_step(vout)
        if t[-1] < STEP_END - 1e-9:
            raise BenchError(f"load step at {vout} V ends at {t[-1]:g} s")
        edges = [STEP_RISE, STEP_FALL]
        shown = grid <= STEP_END
        model_peak = measure.peak_deviation(grid[shown], predicted[shown], edges, 100e-9)
        transistor_peak = measure.peak_deviation(t, out, edges, 100e-9)
        model_peaks.append(model_peak)
        transistor_peaks.append(transistor_peak)
        label = f"{vout:g}".replace(".", "v")
        emit(f"model_peak_{label}_mv", model_peak * 1e3)
        emit(f"transistor_peak_{label}_mv", transistor_peak * 1e3)
        emit(f"loadstep_error_{label}_pct", model.agreement_pct([model_peak], [transistor_peak]))

        base = measure.window_mean(t, out, STEP_RISE - 100e-9, STEP_RISE)
        axis = np.arange(0, STEP_END, 1e-9)
        write_csv(os.path.join(runner.folder, f"loadstep_{vout}.csv"), {
            "time_us": axis * 1e6,
            "model_mv": np.interp(axis, grid, predicted) * 1e3,
            "transistor_mv": (np.interp(axis, t, out) - base) * 1e3,
        })
    emit("loadstep_error_pct", model.agreement_pct(model_peaks, transistor_peaks))

    # offset under mismatch
    offsets = np.array([runner.offset(seed) for seed in OFFSET_SEEDS])
    mean, sigma = float(np.mean(offsets)), float(np.std(offsets, ddof=1))
    emit("offset_mean_mv", mean * 1e3)
    emit("offset_sigma_mv", sigma * 1e3)

    # SAR kick train with the supply aggressor
    inputs = model_inputs(runner.ac(model.LEVEL), zouts[model.LEVEL], (mean, sigma))
    t, terms = model.sar_error(inputs)
    window = t <= model.TRAIN_SPAN + 1e-6
    for name in ("load", "supply", "noise"):
        emit(f"kick_{name}_peak_mv", float(np.max(np.abs(terms[name][window]))) * 1e3)
    emit("kick_noise_rms_uv", float(np.std(terms["noise"][window])) * 1e6)
    emit("kick_error_mv", model.peak_error(terms, sigma, window) * 1e3)


# ---------------------------------------------------------------------------
# Kick train against transistors
# ---------------------------------------------------------------------------

def trapezoid_pwl(starts, levels, width, edge):
    """PWL of trapezoids as model.trapezoids draws them."""
    times, values = [0.0], [0.0]
    for start, level in zip(starts, levels):
        times += [start - 0.5 * edge, start + 0.5 * edge, start + width - 0.5 * edge, start + width + 0.5 * edge]
        values += [0.0, level, level, 0.0]
    pairs = " ".join(f"{time:.6e} {value:.6e}" for time, value in zip(times, values))
    return f"PWL({pairs})"


def kick_sources(path):
    """The kick current and AVDD ripple of the short train as PWL sources."""
    starts, currents = model.kick_times(SHORT_START, int(round(SHORT_SPAN * model.BIT_RATE)))
    kicks = trapezoid_pwl(starts, currents, model.KICK_WIDTH, model.KICK_EDGE)
    starts = model.aggressor_times(SHORT_START, SHORT_START + SHORT_SPAN)
    ripple = trapezoid_pwl(starts, np.full(len(starts), model.AGGRESSOR_PP), 0.5 / model.AGGRESSOR_FREQ,
                           model.AGGRESSOR_EDGE)
    with open(path, "w") as handle:
        handle.write("* kick train and AVDD ripple, written by benches/model.py\n")
        handle.write(f"IKICK  OUT      0        {kicks}\n")
        handle.write(f"VRIP   AVDD     avdd_dc  {ripple}\n")


def bench_kick_train(runner):
    runner.settle(model.LEVEL)
    inputs = model_inputs(runner.ac(model.LEVEL), runner.zout(model.LEVEL))

    sources = os.path.join(runner.folder, "kick_train", "kick_train.inc")
    os.makedirs(os.path.dirname(sources), exist_ok=True)
    kick_sources(sources)
    place = runner.run("kick_train", runner.body("model_kicks"), ("kick_train.dat",))
    table = measure.read_table(os.path.join(place, "kick_train.dat"))
    t, source, out = (measure.column(table, name) for name in ("time", "in_src", "out"))
    stop = SHORT_START + SHORT_SPAN
    if t[-1] < stop + 0.5e-6 - 1e-12:
        raise BenchError(f"kick train ends at {t[-1]:g} s")
    error = out - source
    base = measure.window_mean(t, error, SHORT_START - 200e-9, SHORT_START - 10e-9)

    grid, terms = model.sar_error(inputs, span=SHORT_SPAN, start=SHORT_START)
    predicted = terms["load"] + terms["supply"]
    axis = np.arange(0, stop + 0.5e-6, 0.5e-9)
    columns = {
        "time_us": axis * 1e6,
        "model_mv": np.interp(axis, grid, predicted) * 1e3,
        "transistor_mv": (np.interp(axis, t, error) - base) * 1e3,
    }
    write_csv(os.path.join(runner.folder, "kick_train.csv"), columns)
    inside = axis >= SHORT_START
    emit("kick_train_model_mv", float(np.max(np.abs(columns["model_mv"][inside]))))
    emit("kick_train_transistor_mv", float(np.max(np.abs(columns["transistor_mv"][inside]))))


def main(argv):
    modes = {"model": bench_model, "kick-train": bench_kick_train}
    mode = argv[1] if len(argv) > 1 else "model"
    if mode not in modes or len(argv) > 2:
        print(f"usage: model.py [{'|'.join(modes)}]", file=sys.stderr)
        return 2
    try:
        runner = Runner(os.getcwd(), os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                        os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"model.py: {missing} is not set", file=sys.stderr)
        return 2
    try:
        modes[mode](runner)
    except (BenchError, measure.MeasureError, model.ModelError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

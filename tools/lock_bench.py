#!/usr/bin/env python3
"""Whole-loop lock runs of fll_top from a supply ramp and enable, and their figures."""

import argparse
import os
import signal
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fll_measure as fm  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "cells", "fll_top.sp")
FIXTURE = os.path.join(ROOT, "benches", "loop_fixture.sp")

T_ENABLE = 2e-6          # EN edge in the fixture
START_ALLOWANCE = 60e-6  # bias start and HOLD, the longest allowed
CF_OVER_C = 70           # settling envelope R*Cf in SC periods, Cf/C at tt and above
R_STEP = 1.01            # transducer step of the second lock
SUPPLY_STEP = 0.15       # AVDD offset each side of the corner supply

# Larger steps let a Newton iterate of the PSP models run away (NaN, then
# "timestep too small"). 1 ns runs through at tt; ss_cold and ff_hot still
# stop at times (doc/failures.md).
MAX_STEP = "1n"

# columns of the wave file ahead of the block currents
WAVES = {
    "clock": "v(xtop.phi2)",
    "avdd_current": "i(VDD)",
    "dvdd_current": "i(VDVDD)",
    "hold": "v(xtop.hold)",
    "vlpf_error": "vlpf_error",
    "bridge_error": "bridge_error",
}

# RUNS OF A MODE
# Each run is (tag, rscale, avdd offset). The envelopes count from the end of the
# start allowance. Two locks that start alike share their settling residue, so
# five envelopes leave the R step within a few 0.01%.
MODES = {
    "lock": {"runs": [("a", 1.0, 0.0), ("b", R_STEP, 0.0)], "envelopes": 5},
    "mismatch": {"runs": [("a", 1.0, 0.0)], "envelopes": 4},
    "supply": {"runs": [("a", 1.0, -SUPPLY_STEP), ("b", 1.0, SUPPLY_STEP)], "envelopes": 5},
}


# DECKS

def probed_top(text):
    """fll_top with a 0 V source in the supply pin of each block, and the block names."""
    lines, blocks = [], []
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) > 2 and tokens[0][0] in "xX" and tokens[1].upper() in ("AVDD", "DVDD"):
            instance = tokens[0].lower()
            pin = f"{tokens[1]}_{instance}"
            block = next(token for token in reversed(tokens) if "=" not in token)
            lines.append(" ".join([tokens[0], pin] + tokens[2:]))
            lines.append(f"Vsupply_{instance} {tokens[1]} {pin} 0")
            blocks.append((block, f"i(v.xtop.vsupply_{instance})"))
        else:
            lines.append(line)
    if not blocks:
        raise fm.MeasureError("no block supply pins found in fll_top")
    return "\n".join(lines), blocks


def control_block(tag, envelopes, vectors):
    waves = " ".join(vectors)
    return f"""
.control
* a short run gives R*C of the instances, which sets the stop time
tran 1n 20n 0 1n uic
let rc = @n.xtop.xbridge.xr.nr1[r_dc]*@c.xtop.xbridge.xc.c1[capacitance]
let tstop_run = {T_ENABLE + START_ALLOWANCE} + {envelopes}*{CF_OVER_C}*rc
set tstopv = "$&tstop_run"
destroy all
reset

tran 2n $tstopv 0 {MAX_STEP} uic
let rdc = @n.xtop.xbridge.xr.nr1[r_dc]
let cap = @c.xtop.xbridge.xc.c1[capacitance]
let vlpf_error = v(xtop.vlpf) - v(xtop.vstart)
let bridge_error = v(xtop.va) - v(xtop.vb)
echo "vdd = $&avdd_value" > fll_params_{tag}.txt
echo "dvdd = $&dvdd" >> fll_params_{tag}.txt
echo "r_dc = $&rdc" >> fll_params_{tag}.txt
echo "cap = $&cap" >> fll_params_{tag}.txt
echo "t_enable = {T_ENABLE}" >> fll_params_{tag}.txt
echo "t_stop = $tstopv" >> fll_params_{tag}.txt
wrdata fll_wave_{tag}.txt {waves}
.endc
"""


def lock_deck(header, netlist, tag, rscale, avdd_offset, envelopes):
    """The deck of one run, and the names of its wave columns."""
    with open(TOP) as handle:
        top, blocks = probed_top(handle.read())
    with open(FIXTURE) as handle:
        fixture = handle.read().replace("$ROOT", ROOT)
    vectors = list(WAVES.values()) + [vector for _, vector in blocks]
    columns = list(WAVES) + [f"current_{block}" for block, _ in blocks]
    lines = [
        f"fll_top lock run {tag}",
        ".options num_threads=1 method=gear klu",
        f".include {header}",
        f".include {netlist}",
        top,
        f".param rscale={rscale}",
        f".param avdd_run={{vdd+{avdd_offset}}}",
        ".csparam avdd_value={avdd_run}",
        ".csparam dvdd={dvdd}",
        fixture,
        ".save " + " ".join(vector for _, vector in blocks),
        control_block(tag, envelopes, vectors),
        ".end",
    ]
    return "\n".join(lines), columns


def run_all(directory, decks):
    """Starts every deck as its own single-thread ngspice and waits for all."""
    processes = []

    # a time limit that stops this script must stop the simulators too
    def stop(signum, frame):
        for _, _, process in processes:
            process.kill()
        sys.exit(1)
    signal.signal(signal.SIGTERM, stop)

    for tag, (text, columns) in decks:
        with open(os.path.join(directory, f"lock_{tag}.sp"), "w") as handle:
            handle.write(text)
        with open(os.path.join(directory, f"fll_columns_{tag}.txt"), "w") as handle:
            handle.write("\n".join(columns) + "\n")
        log = open(os.path.join(directory, f"lock_{tag}.log"), "w")
        processes.append((tag, log, subprocess.Popen(["ngspice", "-b", f"lock_{tag}.sp"], cwd=directory,
                                                      stdout=log, stderr=subprocess.STDOUT)))
    failed = []
    for tag, log, process in processes:
        if process.wait() != 0:
            failed.append(tag)
        log.close()
    if failed:
        raise fm.MeasureError(f"ngspice failed in run {', '.join(failed)}; see lock_{failed[0]}.log")


# FIGURES

def read_run(directory, tag):
    params = fm.read_params(os.path.join(directory, f"fll_params_{tag}.txt"))
    with open(os.path.join(directory, f"fll_columns_{tag}.txt")) as handle:
        columns = handle.read().split()
    time, waves = fm.read_wave(os.path.join(directory, f"fll_wave_{tag}.txt"), len(columns))
    if time[-1] < params["t_stop"] * (1 - 1e-3):
        raise fm.MeasureError(f"run {tag} ends at {time[-1]:.4g} s before its stop time {params['t_stop']:.4g} s")
    waves = dict(zip(columns, waves))
    return params, fm.run_figures(time, waves, params)


def mode_figures(mode, runs):
    """The first run's figures, with the step between the two runs where the mode has two."""
    params_a, figures = runs["a"]
    figures = dict(figures)
    if mode in ("lock", "supply"):
        params_b, figures_b = runs["b"]
        figures.update(fm.step_figures(params_a, figures, params_b, figures_b,
                                       "rstep" if mode == "lock" else "supply"))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--measure-only", action="store_true", help="measure the files of an earlier run")
    args = parser.parse_args(argv)
    settings = MODES[args.mode]

    try:
        directory = os.environ.get("SIGNOFF_DIR") or "."
        if not args.measure_only:
            header = os.environ["SIGNOFF_HEADER"]
            netlist = os.environ["SIGNOFF_NETLIST"]
            decks = [(tag, lock_deck(header, netlist, tag, rscale, offset, settings["envelopes"]))
                     for tag, rscale, offset in settings["runs"]]
            run_all(directory, decks)
        runs = {tag: read_run(directory, tag) for tag, _, _ in settings["runs"]}
        figures = mode_figures(args.mode, runs)
    except (fm.MeasureError, OSError, KeyError, StopIteration) as error:
        print(f"lock_bench: {error}", file=sys.stderr)
        return 1

    fm.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

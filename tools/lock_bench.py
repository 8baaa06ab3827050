#!/usr/bin/env python3
"""Whole-loop lock runs of fll_top from a supply ramp and enable, and their figures."""

import argparse
import os
import re
import signal
import subprocess
import sys
import threading

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fll_measure as fm  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "cells", "fll_top.sp")
FIXTURE = os.path.join(ROOT, "benches", "loop_fixture.sp")

T_ENABLE = 2e-6          # EN edge in the fixture
START_ALLOWANCE = 60e-6  # bias start and HOLD, the longest allowed
SETTLE_ALLOWANCE = 40e-6 # after HOLD, about ten times 1/wc of the loop (3 to 4 us)
R_STEP = 0.01            # transducer step of the second run
TRISE_GUESS = -4.35      # kelvin of the transducer's own temperature, about +1% of R
STEP_TOLERANCE = 1e-4    # the second run's R within 1.01 +- 0.0001 of the first
SUPPLY_STEP = 0.15       # AVDD offset each side of the corner supply
COST_SLICE = 20e-6       # simulated time after HOLD of the cost run

# Larger steps let a Newton iterate of the PSP models run away (NaN, then
# "timestep too small"), so every loop run keeps the 1 ns cap.
MAX_STEP = "1n"

# columns of the wave file ahead of the block currents
WAVES = {
    "clock": "v(xtop.phi2)",
    "avdd_current": "i(VDD)",
    "dvdd_current": "i(VDVDD)",
    "hold": "v(xtop.hold)",
    "vlpf_error": "vlpf_error",
    "bridge_error": "bridge_error",
    "vb": "v(xtop.vb)",
}
CHECK_WAVES = ["v(xtop.phi2)", "v(xtop.hold)", "v(xtop.va)", "v(xtop.vb)"]

# RUNS OF A MODE
# Each run is (tag, relative R step, AVDD offset), and all runs of a mode start
# together from enable as single-thread ngspice processes. Every run is paused
# once a window (fm.WINDOW SC periods) to look at HOLD and the period, and
# stops at the first pause where fm.lock_check holds (stop "locked") or where
# the period has also settled (stop "settled"), or SETTLE_ALLOWANCE after HOLD.
# The R step and the supply runs need both periods settled to a few 0.001%.
MODES = {
    "lock": {"runs": [("a", 0.0, 0.0), ("b", R_STEP, 0.0)], "stop": "settled", "step": "rstep"},
    "mismatch": {"runs": [("a", 0.0, 0.0)], "stop": "locked", "step": None},
    "supply": {"runs": [("a", 0.0, -SUPPLY_STEP), ("b", 0.0, SUPPLY_STEP)], "stop": "settled", "step": "supply"},
    "cost": {"runs": [("a", 0.0, 0.0)], "stop": "cost", "step": None},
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


def lock_deck(header, netlist, tag, avdd_offset):
    """The circuit of one run, and the vectors and names of its wave columns.
    The transducer step is applied by temperature offset in the run itself."""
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
        f".param avdd_run={{vdd+{avdd_offset}}}",
        ".csparam avdd_value={avdd_run}",
        ".csparam dvdd={dvdd}",
        fixture,
        ".save " + " ".join(vector for _, vector in blocks),
        ".end",
    ]
    return "\n".join(lines), vectors, columns


def bridge_devices(netlist_text):
    """Instance names of the transducer (rhigh) and of C (cap_cmim) in the
    bridge subcircuit, schematic or extracted."""
    found = {"rhigh": [], "cap_cmim": []}
    inside = False
    for line in netlist_text.splitlines():
        # an expression in braces may hold spaces
        tokens = re.sub(r"\{[^}]*\}", "0", line).split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            inside = len(tokens) > 1 and tokens[1].lower() == "bridge"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "x":
            model = next((token for token in reversed(tokens[1:]) if "=" not in token), "")
            if model.lower() in found:
                found[model.lower()].append(keyword)
    for model, names in found.items():
        if len(names) != 1:
            raise fm.MeasureError(f"the bridge subcircuit has {len(names)} {model} instances, not one")
    return found["rhigh"][0], found["cap_cmim"][0]


# RUNNING NGSPICE
# Each run is one single-thread ngspice in pipe mode, so the transient can be
# paused, looked at and resumed. A command batch ends with an echo of a marker,
# and values come back through print.

CHILDREN = []
PRINTED = re.compile(r"^(\w+) = (\S+)$")  # a scalar from ngspice's print, numdgt digits


class Simulator:
    def __init__(self, directory, tag):
        self.directory = directory
        self.tag = tag
        self.log = open(os.path.join(directory, f"lock_{tag}.log"), "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"lock_{tag}.sp"], cwd=directory,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        CHILDREN.append(self.process)

    def send(self, *commands):
        """Runs the commands and returns the scalars they print."""
        values = {}
        try:
            for command in commands + ("echo @@end",):
                self.process.stdin.write(command + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise fm.MeasureError(f"ngspice of run {self.tag} has exited; see lock_{self.tag}.log")
        for line in self.process.stdout:
            self.log.write(line)
            text = line.strip()
            if text == "@@end":
                self.log.flush()
                return values
            match = PRINTED.match(text)
            if match:
                values[match.group(1)] = match.group(2)
        raise fm.MeasureError(f"ngspice of run {self.tag} has exited; see lock_{self.tag}.log")

    def cpu_seconds(self):
        """User and system CPU time of the ngspice process so far."""
        with open(f"/proc/{self.process.pid}/stat") as handle:
            fields = handle.read().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def number(self, values, key):
        try:
            return float(values[key])
        except (KeyError, ValueError):
            raise fm.MeasureError(f"run {self.tag}: ngspice gave no number for {key}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()


def transducer_parameters(simulator, resistor, capacitor):
    """R and C of the instances from a short run."""
    values = simulator.send(
        f"tran 1n 20n 0 {MAX_STEP} uic",
        f"let rdc = @n.xtop.xbridge.{resistor}.nr1[r_dc]",
        f"let cap = @c.xtop.xbridge.{capacitor}.c1[capacitance]",
        "let avdd_run = avdd_value", "let dvdd_run = dvdd",
        "print rdc", "print cap", "print avdd_run", "print dvdd_run",
        "destroy all", "reset")
    return {key: simulator.number(values, name)
            for key, name in (("rdc", "rdc"), ("cap", "cap"), ("vdd", "avdd_run"), ("dvdd", "dvdd_run"))}


def step_transducer(simulator, resistor, capacitor, step, base):
    """Raises R by step through the transducer's own temperature offset, since
    an extracted transducer's drawn length is fixed. The offset is found from
    one trial offset by the secant, then checked; reset drops an alter, so it
    is applied again after every reset."""
    alter = f"alter @n.xtop.xbridge.{resistor}.nr1[trise]="
    simulator.send(alter + f"{TRISE_GUESS}")
    trial = transducer_parameters(simulator, resistor, capacitor)
    change = trial["rdc"] / base["rdc"] - 1
    if not change > 0:
        raise fm.MeasureError(f"run {simulator.tag}: a trise of {TRISE_GUESS} K moved R by {change:.3g}")
    trise = TRISE_GUESS * step / change
    simulator.send(alter + f"{trise:.8g}")
    params = transducer_parameters(simulator, resistor, capacitor)
    achieved = params["rdc"] / base["rdc"] - 1
    if abs(achieved - step) > STEP_TOLERANCE:
        raise fm.MeasureError(f"run {simulator.tag}: R moved by {achieved:.5%} for a step of {step:.3%}")
    simulator.send(alter + f"{trise:.8g}")
    params["trise"] = trise
    return params


def simulate(directory, tag, vectors, columns, step, stop_rule, devices):
    """One run from zero: pauses once a window, stops, writes the wave,
    window and parameter files."""
    resistor, capacitor = devices
    simulator = Simulator(directory, tag)
    try:
        params = transducer_parameters(simulator, resistor, capacitor)
        if step:
            params = step_transducer(simulator, resistor, capacitor, step, params)
        rc = params["rdc"] * params["cap"]
        if not rc > 0:
            raise fm.MeasureError(f"run {tag}: R*C is not positive")

        pause = fm.WINDOW * rc
        limit = T_ENABLE + START_ALLOWANCE + SETTLE_ALLOWANCE
        target = T_ENABLE + pause
        command = f"tran 2n {limit:.6g} 0 {MAX_STEP} uic"
        stop = None
        after_hold = None
        check = fm.LockCheck(False, None, None, False)
        while True:
            values = simulator.send(f"stop when time > {target:.6g}", command,
                                    "let tnow = time[length(time)-1]", "print tnow")
            # ngspice may pause a step early
            now = simulator.number(values, "tnow")
            slack = 0.01 * pause
            if now < min(target, limit) - slack:
                raise fm.MeasureError(f"run {tag} stopped at {now:.4g} s before {target:.4g} s; see lock_{tag}.log")
            if now >= limit - slack or (stop is not None and now >= stop - slack):
                break

            simulator.send(f"wrdata check_{tag}.txt " + " ".join(CHECK_WAVES))
            time, waves = fm.read_wave(os.path.join(directory, f"check_{tag}.txt"), len(CHECK_WAVES))
            check = fm.lock_check(time, waves[0], waves[1], waves[2] - waves[3], params["vdd"], T_ENABLE)
            simulator.log.write(f"@@check {now:.6g} {check}\n")
            if check.hold_end is not None and stop is None:
                after_hold = (now, simulator.cpu_seconds())
                stop = now + COST_SLICE if stop_rule == "cost" else check.hold_end + SETTLE_ALLOWANCE
                stop = min(stop, limit)
            if (stop_rule == "locked" and check.locked) or (stop_rule == "settled" and check.settled):
                break
            target = min(now + pause, stop if stop is not None else limit)
            command = "resume"
            simulator.send("delete all")

        simulator.send("let vlpf_error = v(xtop.vlpf) - v(xtop.vstart)",
                       "let bridge_error = v(xtop.va) - v(xtop.vb)",
                       f"wrdata fll_wave_{tag}.txt " + " ".join(vectors), "rusage all")
        cpu_end = simulator.cpu_seconds()
        with open(os.path.join(directory, f"fll_columns_{tag}.txt"), "w") as handle:
            handle.write("\n".join(columns) + "\n")
        with open(os.path.join(directory, f"fll_params_{tag}.txt"), "w") as handle:
            handle.write(f"vdd = {params['vdd']}\ndvdd = {params['dvdd']}\nr_dc = {params['rdc']}\n"
                         f"cap = {params['cap']}\ntrise = {params.get('trise', 0.0)}\n"
                         f"t_enable = {T_ENABLE}\nt_stop = {now}\n")
            if stop_rule in ("locked", "settled"):
                settled = check.locked if stop_rule == "locked" else check.settled
                handle.write(f"stopped_{stop_rule} = {1 if settled else 0}\n")
            if after_hold is not None:
                handle.write(f"time_after_hold = {after_hold[0]}\ncpu_after_hold = {after_hold[1]}\n"
                             f"cpu_end = {cpu_end}\n")
    finally:
        simulator.close()


def run_all(directory, runs):
    """Starts every run as its own single-thread ngspice and waits for all."""
    errors = []

    def work(arguments):
        try:
            simulate(directory, *arguments)
        except (fm.MeasureError, OSError) as error:
            errors.append(str(error))

    # a time limit that stops this script must stop the simulators too
    def stop(signum, frame):
        for process in CHILDREN:
            process.kill()
        sys.exit(1)
    signal.signal(signal.SIGTERM, stop)

    threads = [threading.Thread(target=work, args=(arguments,)) for arguments in runs]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise fm.MeasureError("; ".join(errors))


# FIGURES

def read_run(directory, tag):
    """Parameters and figures of one run; writes its period window by window
    after HOLD to fll_windows_TAG.txt."""
    params = fm.read_params(os.path.join(directory, f"fll_params_{tag}.txt"))
    with open(os.path.join(directory, f"fll_columns_{tag}.txt")) as handle:
        columns = handle.read().split()
    time, waves = fm.read_wave(os.path.join(directory, f"fll_wave_{tag}.txt"), len(columns))
    if time[-1] < params["t_stop"] * (1 - 1e-3):
        raise fm.MeasureError(f"run {tag} ends at {time[-1]:.4g} s before its stop time {params['t_stop']:.4g} s")
    waves = dict(zip(columns, waves))
    figures = fm.run_figures(time, waves, params)
    table = fm.window_table(time, waves["clock"], waves["hold"], params["vdd"], params["t_enable"])
    hold_end = params["t_enable"] + figures["hold_us"] * 1e-6
    final = table[-1][1]
    with open(os.path.join(directory, f"fll_windows_{tag}.txt"), "w") as handle:
        handle.write("# time after HOLD (us), period (ns), against the last window (ppm)\n")
        for end, period in table:
            handle.write(f"{(end - hold_end) * 1e6:.3f} {period * 1e9:.5f} {(period / final - 1) * 1e6:.1f}\n")
    return params, figures


def mode_figures(mode, runs):
    """The first run's figures, with the step between the two runs where the
    mode has two, whether each run stopped on its rule, and the simulated time
    of all runs."""
    settings = MODES[mode]
    params_a, figures = runs["a"]
    figures = dict(figures)
    figures["cost_s_per_us"] = fm.simulation_cost(params_a)
    rule = settings["stop"]
    for tag, (params, _) in runs.items():
        if rule in ("locked", "settled"):
            key = f"stopped_{rule}"
            if key not in params:
                raise fm.MeasureError(f"run {tag} has no {key} record")
            figures[f"{rule}_{tag}"] = int(params[key])
    figures["simulated_us"] = sum(params["t_stop"] for params, _ in runs.values()) * 1e6
    if settings["step"]:
        params_b, figures_b = runs["b"]
        figures.update(fm.step_figures(params_a, figures, params_b, figures_b, settings["step"]))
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
            with open(netlist) as handle:
                devices = bridge_devices(handle.read())
            runs = []
            for tag, step, offset in settings["runs"]:
                text, vectors, columns = lock_deck(header, netlist, tag, offset)
                with open(os.path.join(directory, f"lock_{tag}.sp"), "w") as handle:
                    handle.write(text)
                runs.append((tag, vectors, columns, step, settings["stop"], devices))
            run_all(directory, runs)
        runs = {tag: read_run(directory, tag) for tag, _, _ in settings["runs"]}
        figures = mode_figures(args.mode, runs)
    except (fm.MeasureError, OSError, KeyError, StopIteration) as error:
        print(f"lock_bench: {error}", file=sys.stderr)
        return 1

    fm.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

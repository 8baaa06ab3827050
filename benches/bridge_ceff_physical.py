#!/usr/bin/env python3
"""C_eff of the extracted bridge with the cap_cmim plate terms of a lone probe taken off CT."""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import plate_correction as pc  # noqa: E402

DECK = os.path.join(ROOT, "benches", "bridge_ceff.sp")
PROBE = os.path.join(ROOT, "build", "extracted", "cmim_probe.spice")
MEASURES = ["vdrop", "vaavg", "vbavg"]
FIGURES = ["rc_ns", "c_ff", "ceff_ff", "ceff_error_pct", "va_minus_vb_mv"]
ERROR = re.compile(r"^\s*error|error:|failed|no such vector|not found", re.IGNORECASE)


class BenchError(Exception):
    pass


def compose(deck_text, header, netlist):
    """The bridge_ceff deck with its title replaced and the header and the
    corrected netlist included."""
    lines = deck_text.splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise BenchError("the bridge_ceff deck does not end with .end")
    title = "bridge effective switched capacitance, cap_cmim plate terms taken off CT"
    return "\n".join([title, f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def read_figures(log_text):
    """Every measure and figure of the run, each printed exactly once and finite."""
    for line in log_text.splitlines():
        if ERROR.search(line):
            raise BenchError(f"ngspice: {line.strip()}")
    values = {}
    for name in MEASURES + FIGURES:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log_text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{name} printed {len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError:
            raise BenchError(f"{name} = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} = {found[0]}")
        values[name] = value
    return {name: values[name] for name in FIGURES}


def main():
    try:
        directory = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corrected = os.path.join(directory, "netlist_corrected.spice")
        correction = pc.correct_files(netlist, PROBE, corrected)

        with open(DECK) as handle:
            deck = compose(handle.read(), header, corrected)
        path = os.path.join(directory, "bridge_ceff_physical.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        log = os.path.join(directory, "bridge_ceff_physical.log")
        with open(log, "w") as handle:
            run = subprocess.run(["ngspice", "-b", path], cwd=directory, stdout=handle,
                                 stderr=subprocess.STDOUT)
        with open(log) as handle:
            text = handle.read()
        if run.returncode != 0:
            raise BenchError(f"ngspice exited with {run.returncode} (log in {log})")
        figures = read_figures(text)
    except (KeyError, OSError, pc.CorrectionError, BenchError) as error:
        print(f"bridge_ceff_physical: {error}", file=sys.stderr)
        return 1

    for name in ("plate_substrate_ff", "plate_fringe_ff", "top_to_avss_extracted_ff", "top_to_avss_corrected_ff"):
        print(f"{name} = {correction[name]:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

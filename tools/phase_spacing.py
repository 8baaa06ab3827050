#!/usr/bin/env python3
"""Spacing of the 18 transitions a period of the nine level-down phases."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
from fll_measure import MeasureError, print_figures, read_wave, rising_edges  # noqa: E402


def crossings(time, signal, threshold):
    """Rising and falling crossing instants, merged and sorted."""
    rises = rising_edges(time, signal, threshold)
    falls = rising_edges(time, -signal, -threshold)
    return np.sort(np.concatenate([rises, falls]))


def spacing_figures(time, phases, threshold, start):
    reference = rising_edges(time, phases[0], threshold)
    reference = reference[reference >= start]
    if len(reference) < 2:
        raise MeasureError("fewer than two periods of phase 0 after the start time")
    begin, end = reference[0], reference[1]
    period = end - begin
    instants = []
    for signal in phases:
        found = crossings(time, signal, threshold)
        found = found[(found >= begin) & (found < end)]
        if len(found) != 2:
            raise MeasureError(f"a phase crosses {len(found)} times in one period, not 2")
        instants.extend(found)
    instants = np.sort(np.array(instants))
    gaps = np.diff(np.append(instants, instants[0] + period))
    ideal = period / len(instants)
    return {
        "period_ns": period * 1e9,
        "transitions": len(instants),
        "edge_spread_pct": float(np.max(np.abs(gaps / ideal - 1)) * 100),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--start", type=float, default=3e-6, help="first instant considered (s)")
    parser.add_argument("--threshold", type=float, default=None, help="default: half of SIGNOFF_DVDD")
    args = parser.parse_args(argv)
    try:
        threshold = args.threshold
        if threshold is None:
            threshold = float(os.environ["SIGNOFF_DVDD"]) / 2
        time, phases = read_wave(os.path.join(args.dir, "phases.txt"), 9)
        figures = spacing_figures(time, phases, threshold, args.start)
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"phase_spacing: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

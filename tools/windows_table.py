#!/usr/bin/env python3
"""Markdown table of a lock bench run's period, window by window after HOLD."""

import argparse
import sys
import warnings

import numpy as np


def read_windows(path):
    """Rows of (time after HOLD in us, period in ns, ppm against the last window)."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")  # an empty file is refused below
            rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable: {error}")
    if rows.shape[0] < 1 or rows.shape[1] != 3 or not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: expected rows of three numbers, got {rows.shape}")
    return rows


def table(first, second, rc_ns):
    """The two runs side by side, the period error of each window against R*C
    of the first run, and the step of the second run in percent of the first."""
    lines = [
        "| After HOLD (us) | Period, R (ns) | Error against R·C (%) | Period, R + 1% (ns) | Step (%) |",
        "|---|---|---|---|---|",
    ]
    for k in range(max(len(first), len(second))):
        cells = []
        if k < len(first):
            cells += [f"{first[k, 0]:.1f}", f"{first[k, 1]:.3f}", f"{(first[k, 1] / rc_ns - 1) * 100:+.4f}"]
        else:
            cells += ["", "", ""]
        if k < len(second):
            cells.append(f"{second[k, 1]:.3f}")
            cells.append(f"{(second[k, 1] / first[k, 1] - 1) * 100:.4f}" if k < len(first) else "")
        else:
            cells += ["", ""]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("first", help="fll_windows_a.txt of the run with R")
    parser.add_argument("second", help="fll_windows_b.txt of the run with R + 1%%")
    parser.add_argument("--rc-ns", type=float, required=True, help="R*C of the first run in ns")
    args = parser.parse_args(argv)
    if not args.rc_ns > 0:
        print("windows_table: R*C must be positive", file=sys.stderr)
        return 1
    try:
        text = table(read_windows(args.first), read_windows(args.second), args.rc_ns)
    except ValueError as error:
        print(f"windows_table: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

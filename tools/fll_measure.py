#!/usr/bin/env python3
"""Period, lock and power figures of the frequency-locked loop from an ngspice run."""

import argparse
import math
import os
import sys

import numpy as np

LOCK_TOLERANCE = 1e-3      # lock: the period stays within 0.1% of its final value
CHOPPER_PERIODS = 8        # SC periods in one chopper period
BALANCE_TOLERANCE = 5e-3   # bridge balanced: mean VA - VB within 5 mV


class MeasureError(Exception):
    pass


# INPUTS

def read_params(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line:
                continue
            if "=" not in line:
                raise MeasureError(f"{path}:{number}: no '=' in {line!r}")
            key, text = (part.strip() for part in line.split("=", 1))
            try:
                values[key] = float(text)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {key} is not a number: {text!r}")
            if not math.isfinite(values[key]):
                raise MeasureError(f"{path}:{number}: {key} is not finite")
    return values


def read_wave(path, columns):
    """Reads an ngspice wrdata file: a time column before each vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable: {error}")
    if data.shape[0] < 3 or data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {2 * columns} columns and rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite samples")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


# EDGES AND PERIODS

def rising_edges(time, signal, threshold):
    below = signal[:-1] < threshold
    above = signal[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_period(edges, periods, offset=0):
    """Mean period of `periods` whole periods ending `offset` periods before the last edge."""
    last = len(edges) - 1 - offset
    first = last - periods
    if periods < 1 or first < 0:
        raise MeasureError(f"need {periods + offset + 1} edges, have {len(edges)}")
    return (edges[last] - edges[first]) / periods


def lock_time(edges, final_period, tolerance=LOCK_TOLERANCE, group=CHOPPER_PERIODS):
    """Start of the first chopper-period group after which every group stays in tolerance."""
    groups = (len(edges) - 1) // group
    if groups < 2:
        raise MeasureError("too few edges for a lock time")
    start = len(edges) - 1 - groups * group
    lock = None
    for k in range(groups):
        begin = edges[start + k * group]
        period = (edges[start + (k + 1) * group] - begin) / group
        inside = abs(period / final_period - 1) <= tolerance
        if inside and lock is None:
            lock = begin
        elif not inside:
            lock = None
    return lock


def average_over(time, values, begin, end):
    mask = (time >= begin) & (time <= end)
    if np.count_nonzero(mask) < 2:
        raise MeasureError("no samples in the averaging window")
    return np.trapezoid(values[mask], time[mask]) / (time[mask][-1] - time[mask][0])


# FIGURES

def lock_figures(time, clock, supply_current, params, window):
    threshold = params["vdd"] / 2
    edges = rising_edges(time, clock, threshold)
    period = window_period(edges, window)
    previous = window_period(edges, window, offset=window)
    rc = params["r_dc"] * params["cap"]
    if rc <= 0:
        raise MeasureError("R*C is not positive")
    locked = abs(period / previous - 1) <= LOCK_TOLERANCE
    imbalance = params.get("va_minus_vb")
    if imbalance is not None and abs(imbalance) > BALANCE_TOLERANCE:
        locked = False
    power = -average_over(time, supply_current, edges[-1 - window], edges[-1]) * params["vdd"]
    figures = {
        "period_ns": period * 1e9,
        "rc_ns": rc * 1e9,
        "period_error_pct": (period / rc - 1) * 100,
        "drift_pct": (period / previous - 1) * 100,
        "locked": 1 if locked else 0,
        "analog_power_uw": power * 1e6,
    }
    if imbalance is not None:
        figures["va_minus_vb_mv"] = imbalance * 1e3
    return figures, edges


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["lock", "startup", "rstep", "supply"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--window", type=int, default=64, help="SC periods averaged")
    parser.add_argument("--prefix", default="", help="name prefix of the printed figures")
    args = parser.parse_args(argv)

    try:
        if args.mode in ("rstep", "supply"):
            figures = step_figures(args.dir, args.window, args.mode)
        else:
            params = read_params(os.path.join(args.dir, "fll_params.txt"))
            time, (clock, current) = read_wave(os.path.join(args.dir, "fll_wave.txt"), 2)
            figures, edges = lock_figures(time, clock, current, params, args.window)
            if args.mode == "startup":
                final = window_period(edges, args.window)
                found = lock_time(edges, final)
                figures["lock_time_us"] = (found - params["t_enable"]) * 1e6 if found is not None else -1
                figures["locked"] = 1 if figures["locked"] and found is not None else 0
    except (MeasureError, OSError, KeyError) as error:
        print(f"fll_measure: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{args.prefix}{name} = {value:.6g}")
    return 0


def step_figures(directory, window, mode):
    """Relative period change between two locks, per 1% of R or per volt of AVDD."""
    runs = []
    for tag in ("a", "b"):
        params = read_params(os.path.join(directory, f"fll_params_{tag}.txt"))
        time, (clock, current) = read_wave(os.path.join(directory, f"fll_wave_{tag}.txt"), 2)
        figures, _ = lock_figures(time, clock, current, params, window)
        runs.append((params, figures))
    (params_a, lock_a), (params_b, lock_b) = runs
    period_change = lock_b["period_ns"] / lock_a["period_ns"] - 1
    figures = {
        "period_a_ns": lock_a["period_ns"],
        "period_b_ns": lock_b["period_ns"],
        "period_error_a_pct": lock_a["period_error_pct"],
        "locked": min(lock_a["locked"], lock_b["locked"]),
    }
    if mode == "rstep":
        resistor_change = params_b["r_dc"] / params_a["r_dc"] - 1
        if abs(resistor_change) < 1e-4:
            raise MeasureError("the two runs have the same R")
        figures["r_step_pct"] = resistor_change * 100
        figures["period_step_pct"] = period_change / resistor_change
    else:
        supply_change = params_b["vdd"] - params_a["vdd"]
        if abs(supply_change) < 1e-3:
            raise MeasureError("the two runs have the same AVDD")
        figures["period_ppm_per_v"] = period_change / supply_change * 1e6
    return figures


if __name__ == "__main__":
    sys.exit(main())

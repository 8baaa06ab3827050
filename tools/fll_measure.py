"""Period, lock and power figures of the frequency-locked loop from an ngspice run."""

import math
from collections import namedtuple

import numpy as np

LOCK_TOLERANCE = 1e-3      # lock: the period stays within 0.1% of its final value
CHOPPER_PERIODS = 8        # SC periods in one chopper period
WINDOW = 16                # SC periods in one period measurement, two chopper periods
BALANCE_TOLERANCE = 5e-3   # bridge balanced: mean VA - VB within 5 mV
STOP_DRIFT = 3e-4          # early stop: last window within 0.03% of the one before
SETTLE_DRIFT = 2e-5        # settled: two window-to-window changes within 0.002%

LockCheck = namedtuple("LockCheck", "locked hold_end drift settled")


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

def print_figures(figures):
    """Prints each figure as 'name = value', the form the sign-off reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def falling_edge_after(time, signal, threshold, after):
    edges = rising_edges(time, -signal, -threshold)
    edges = edges[edges > after]
    if len(edges) == 0:
        raise MeasureError("HOLD never falls after enable")
    return edges[0]


def lock_check(time, clock, hold, bridge_error, vdd, t_enable, window=WINDOW, tolerance=STOP_DRIFT,
               settle=SETTLE_DRIFT):
    """Whether a run may stop: three windows after HOLD fell, the last within
    tolerance of the one before and within twice that of the first, and the
    bridge balanced over the last. The first window keeps a slow overshoot peak
    from passing as a lock. Settled asks more of the same three windows: both
    window-to-window changes within settle, which a run needs before its period
    enters a 1% step."""
    try:
        hold_end = falling_edge_after(time, hold, vdd / 2, t_enable)
    except MeasureError:
        return LockCheck(False, None, None, False)
    edges = rising_edges(time, clock, vdd / 2)
    edges = edges[edges > hold_end]
    if len(edges) < 3 * window + 1:
        return LockCheck(False, hold_end, None, False)
    first, previous, last = (window_period(edges, window, offset=k * window) for k in (2, 1, 0))
    drift = float(last / previous - 1)
    imbalance = average_over(time, bridge_error, edges[-1 - window], edges[-1])
    balanced = abs(imbalance) <= BALANCE_TOLERANCE
    locked = bool(abs(drift) <= tolerance and abs(last / first - 1) <= 2 * tolerance and balanced)
    settled = bool(locked and abs(drift) <= settle and abs(previous / first - 1) <= settle)
    return LockCheck(locked, hold_end, drift, settled)


def window_table(time, clock, hold, vdd, t_enable, window=WINDOW):
    """Period of each whole window after HOLD falls, counted from the first
    clock edge after it: rows of (window end time, period)."""
    hold_end = falling_edge_after(time, hold, vdd / 2, t_enable)
    edges = rising_edges(time, clock, vdd / 2)
    edges = edges[edges > hold_end]
    count = (len(edges) - 1) // window
    if count < 1:
        raise MeasureError("no whole window after HOLD falls")
    return [(edges[(k + 1) * window], (edges[(k + 1) * window] - edges[k * window]) / window) for k in range(count)]


def reversals(periods, threshold=SETTLE_DRIFT):
    """Turns of a window period sequence: sign changes between successive moves
    larger than threshold (relative). A settling run has none, a run with one
    overshoot one, and a ringing run more."""
    moves = [b / a - 1 for a, b in zip(periods[:-1], periods[1:])]
    signs = [1 if move > 0 else -1 for move in moves if abs(move) > threshold]
    return sum(1 for a, b in zip(signs[:-1], signs[1:]) if a != b)


def run_figures(time, waves, params, window=WINDOW):
    """Figures of one lock run from enable: waves holds clock, avdd_current,
    dvdd_current, hold, vlpf_error (VLPF - VSTART), bridge_error (VA - VB), vb
    and current_BLOCK, the current into the supply pin of each block."""
    vdd = params["vdd"]
    rc = params["r_dc"] * params["cap"]
    if rc <= 0:
        raise MeasureError("R*C is not positive")
    edges = rising_edges(time, waves["clock"], vdd / 2)
    period = window_period(edges, window)
    previous = window_period(edges, window, offset=window)
    begin, end = edges[-1 - window], edges[-1]

    imbalance = average_over(time, waves["bridge_error"], begin, end)
    drift = period / previous - 1
    found = lock_time(edges, period)
    locked = abs(drift) <= LOCK_TOLERANCE and abs(imbalance) <= BALANCE_TOLERANCE and found is not None

    hold_end = falling_edge_after(time, waves["hold"], vdd / 2, params["t_enable"])
    before = edges[edges < hold_end]
    if len(before) < CHOPPER_PERIODS + 1:
        raise MeasureError("fewer than one chopper period of clock before HOLD falls")
    hold_period = (before[-1] - before[-1 - CHOPPER_PERIODS]) / CHOPPER_PERIODS

    figures = {
        "locked": 1 if locked else 0,
        "period_ns": period * 1e9,
        "rc_ns": rc * 1e9,
        "period_error_pct": (period / rc - 1) * 100,
        "drift_pct": drift * 100,
        "va_minus_vb_mv": imbalance * 1e3,
        "vb_mv": average_over(time, waves["vb"], begin, end) * 1e3,
        "analog_power_uw": -average_over(time, waves["avdd_current"], begin, end) * vdd * 1e6,
        "dvdd_power_uw": -average_over(time, waves["dvdd_current"], begin, end) * params["dvdd"] * 1e6,
        "hold_us": (hold_end - params["t_enable"]) * 1e6,
        "hold_freq_error_pct": (rc / hold_period - 1) * 100,
        "hold_vlpf_error_mv": float(np.interp(hold_end, time, waves["vlpf_error"])) * 1e3,
        "lock_time_us": (found - params["t_enable"]) * 1e6 if found is not None else -1,
    }
    table = window_table(time, waves["clock"], waves["hold"], vdd, params["t_enable"], window)
    figures["period_reversals"] = reversals([period for _, period in table])
    for name in sorted(waves):
        if name.startswith("current_"):
            figures[f"{name}_ua"] = average_over(time, waves[name], begin, end) * 1e6
    return figures


def simulation_cost(params):
    """CPU seconds of the run's ngspice a simulated microsecond, from the first
    pause after HOLD falls to the end of the run."""
    try:
        cpu = params["cpu_end"] - params["cpu_after_hold"]
        span = params["t_stop"] - params["time_after_hold"]
    except KeyError as error:
        raise MeasureError(f"no CPU record {error} in the run's parameters")
    if span <= 0 or cpu <= 0:
        raise MeasureError(f"CPU record spans {span:.3g} s of simulated time and {cpu:.3g} s of CPU")
    return cpu / (span * 1e6)


def step_figures(params_a, run_a, params_b, run_b, mode):
    """Relative period change between two locks, per 1% of R or per volt of AVDD."""
    period_change = run_b["period_ns"] / run_a["period_ns"] - 1
    figures = {
        "period_b_ns": run_b["period_ns"],
        "locked_b": run_b["locked"],
    }
    if mode == "rstep":
        resistor_change = params_b["r_dc"] / params_a["r_dc"] - 1
        if abs(resistor_change) < 1e-4:
            raise MeasureError("the two runs have the same R")
        figures["r_step_pct"] = resistor_change * 100
        figures["period_step_pct"] = period_change / resistor_change
    elif mode == "supply":
        supply_change = params_b["vdd"] - params_a["vdd"]
        if abs(supply_change) < 1e-3:
            raise MeasureError("the two runs have the same AVDD")
        figures["period_a_ns"] = run_a["period_ns"]
        figures["period_ppm_per_v"] = period_change / supply_change * 1e6
    else:
        raise MeasureError(f"unknown step mode {mode!r}")
    figures["locked"] = min(run_a["locked"], run_b["locked"])
    return figures

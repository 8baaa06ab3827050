import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import fll_measure as fm  # noqa: E402

VDD = 3.3


def square(periods, duty=0.5, step=1e-9, edge=3e-9, start=0.0):
    """Clock with ramps, period by period, so the period may change."""
    time = [start]
    value = [0.0]
    now = start
    for period in periods:
        high = duty * period
        for t, v in ((now + edge, VDD), (now + high, VDD), (now + high + edge, 0.0), (now + period, 0.0)):
            time.append(t)
            value.append(v)
        now += period
    grid = np.arange(start, now, step)
    return grid, np.interp(grid, time, value)


def write_run(directory, time, clock, current, params, tag=""):
    suffix = f"_{tag}" if tag else ""
    data = np.column_stack([time, clock, time, current])
    np.savetxt(os.path.join(directory, f"fll_wave{suffix}.txt"), data)
    with open(os.path.join(directory, f"fll_params{suffix}.txt"), "w") as handle:
        for key, value in params.items():
            handle.write(f"{key} = {value}\n")


# KNOWN ANSWERS

def test_period_and_error_of_known_clock():
    time, clock = square([500e-9] * 200)
    current = np.full_like(time, -2e-6)
    params = {"vdd": VDD, "r_dc": 1e6, "cap": 490e-15}
    figures, _ = fm.lock_figures(time, clock, current, params, window=64)
    assert figures["period_ns"] == pytest.approx(500, rel=1e-6)
    assert figures["rc_ns"] == pytest.approx(490, rel=1e-9)
    assert figures["period_error_pct"] == pytest.approx(100 * (500 / 490 - 1), abs=1e-4)
    assert figures["locked"] == 1


def test_period_of_slower_clock_is_not_halved_or_doubled():
    time, clock = square([1e-6] * 140, step=2e-9)
    figures, _ = fm.lock_figures(time, clock, np.zeros_like(time), {"vdd": VDD, "r_dc": 1e6, "cap": 1e-12}, 64)
    assert figures["period_ns"] == pytest.approx(1000, rel=1e-6)
    assert figures["period_error_pct"] == pytest.approx(0, abs=1e-4)


def test_rising_edges_are_rising():
    time, clock = square([400e-9] * 3, duty=0.25, step=0.5e-9, edge=2e-9, start=0.0)
    edges = fm.rising_edges(time, clock, VDD / 2)
    assert edges[0] == pytest.approx(1e-9, abs=1e-12)
    assert edges[1] - edges[0] == pytest.approx(400e-9, abs=1e-12)


def test_power_sign_follows_supply_convention():
    time, clock = square([500e-9] * 140)
    params = {"vdd": VDD, "r_dc": 1e6, "cap": 0.5e-12}
    drawn, _ = fm.lock_figures(time, clock, np.full_like(time, -2e-6), params, 64)
    assert drawn["analog_power_uw"] == pytest.approx(6.6, rel=1e-6)
    returned, _ = fm.lock_figures(time, clock, np.full_like(time, 2e-6), params, 64)
    assert returned["analog_power_uw"] == pytest.approx(-6.6, rel=1e-6)


def test_drifting_clock_is_not_locked():
    periods = list(np.linspace(500e-9, 510e-9, 200))
    time, clock = square(periods)
    figures, _ = fm.lock_figures(time, clock, np.zeros_like(time), {"vdd": VDD, "r_dc": 1e6, "cap": 0.5e-12}, 64)
    assert figures["locked"] == 0
    assert figures["drift_pct"] > 0


@pytest.mark.parametrize("imbalance, locked", [(4e-3, 1), (-4e-3, 1), (6e-3, 0), (-6e-3, 0)])
def test_unbalanced_bridge_is_not_locked(imbalance, locked):
    time, clock = square([500e-9] * 140)
    params = {"vdd": VDD, "r_dc": 1e6, "cap": 0.5e-12, "va_minus_vb": imbalance}
    figures, _ = fm.lock_figures(time, clock, np.zeros_like(time), params, 64)
    assert figures["locked"] == locked
    assert figures["va_minus_vb_mv"] == pytest.approx(imbalance * 1e3)


def test_lock_time_of_settling_clock():
    # error halves every 16 periods from 5%; it stays under 0.1% from period 96 on
    periods = [500e-9 * (1 + 0.05 * 0.5 ** (k / 16)) for k in range(400)]
    time, clock = square(periods)
    edges = fm.rising_edges(time, clock, VDD / 2)
    found = fm.lock_time(edges, fm.window_period(edges, 64))
    settled = next(k for k in range(400) if 0.05 * 0.5 ** (k / 16) < 1e-3)
    assert abs(found - sum(periods[:settled])) < 9 * 500e-9


# BOTH ORDERS

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_step_reports_the_unlocked_run(tmp_path, order):
    locked_time, locked_clock = square([500e-9] * 200)
    drifting_time, drifting_clock = square(list(np.linspace(505e-9, 515e-9, 200)))
    runs = {"locked": (locked_time, locked_clock, 1e6), "drifting": (drifting_time, drifting_clock, 1.01e6)}
    for tag, name in zip(order, ("locked", "drifting")):
        time, clock, resistance = runs[name]
        write_run(tmp_path, time, clock, np.zeros_like(time), {"vdd": VDD, "r_dc": resistance, "cap": 0.5e-12}, tag)
    figures = fm.step_figures(str(tmp_path), 64, "rstep")
    assert figures["locked"] == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_rstep_scales_to_one_percent(tmp_path, sign):
    change = sign * 0.01
    for tag, scale in (("a", 1.0), ("b", 1 + change)):
        time, clock = square([500e-9 * (1 + 0.98 * (scale - 1))] * 200)
        write_run(tmp_path, time, clock, np.zeros_like(time), {"vdd": VDD, "r_dc": 1e6 * scale, "cap": 0.5e-12}, tag)
    figures = fm.step_figures(str(tmp_path), 64, "rstep")
    assert figures["period_step_pct"] == pytest.approx(0.98, abs=1e-3)


def test_supply_sensitivity_sign(tmp_path):
    for tag, vdd, period in (("a", 3.15, 500e-9), ("b", 3.45, 500.15e-9)):
        time, clock = square([period] * 200)
        write_run(tmp_path, time, clock, np.zeros_like(time), {"vdd": vdd, "r_dc": 1e6, "cap": 0.5e-12}, tag)
    figures = fm.step_figures(str(tmp_path), 64, "supply")
    assert figures["period_ppm_per_v"] == pytest.approx(1000, rel=1e-3)


# BAD INPUTS

def test_missing_files_fail(tmp_path, capsys):
    assert fm.main(["lock", "--dir", str(tmp_path)]) == 1


@pytest.mark.parametrize("name, line", [("fll_params.txt", "cap = 0.5p?\n"), ("fll_wave.txt", "1.0e-3 3.3\n")])
def test_garbled_input_fails(tmp_path, name, line):
    time, clock = square([500e-9] * 200)
    write_run(tmp_path, time, clock, np.zeros_like(time), {"vdd": VDD, "r_dc": 1e6, "cap": 0.5e-12})
    with open(tmp_path / name, "a") as handle:
        handle.write(line)
    assert fm.main(["lock", "--dir", str(tmp_path)]) == 1


def test_too_short_run_fails(tmp_path):
    time, clock = square([500e-9] * 20)
    write_run(tmp_path, time, clock, np.zeros_like(time), {"vdd": VDD, "r_dc": 1e6, "cap": 0.5e-12})
    assert fm.main(["lock", "--dir", str(tmp_path)]) == 1


def test_known_run_prints_figures(tmp_path, capsys):
    time, clock = square([500e-9] * 200)
    write_run(tmp_path, time, clock, np.full_like(time, -3e-6), {"vdd": VDD, "r_dc": 1e6, "cap": 0.5e-12})
    assert fm.main(["lock", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["period_error_pct"]) == pytest.approx(0, abs=1e-6)
    assert float(figures["analog_power_uw"]) == pytest.approx(9.9, rel=1e-6)
    assert figures["locked"] == "1"

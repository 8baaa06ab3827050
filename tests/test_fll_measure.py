import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import fll_measure as fm  # noqa: E402
import lock_bench as lb  # noqa: E402

VDD = 3.3
T_ENABLE = 2e-6
PARAMS = {"vdd": VDD, "dvdd": 1.2, "r_dc": 1e6, "cap": 0.5e-12, "t_enable": T_ENABLE}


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


def waves_for(time, clock, hold_end=20e-6, avdd_current=-2e-6, dvdd_current=-1e-6, imbalance=0.0,
              vlpf_error=None):
    hold = np.where((time > T_ENABLE) & (time < hold_end), VDD, 0.0)
    return {
        "clock": clock,
        "avdd_current": np.full_like(time, avdd_current),
        "dvdd_current": np.full_like(time, dvdd_current),
        "hold": hold,
        "vlpf_error": vlpf_error if vlpf_error is not None else np.zeros_like(time),
        "bridge_error": np.full_like(time, imbalance),
        "vb": np.where(time > 50e-6, 1.651, 1.649),
    }


def run(periods, **kwargs):
    time, clock = square(periods)
    params = dict(PARAMS)
    params.update(kwargs.pop("params", {}))
    return params, fm.run_figures(time, waves_for(time, clock, **kwargs), params)


# KNOWN ANSWERS

def test_period_and_error_of_known_clock():
    _, figures = run([500e-9] * 200, params={"cap": 490e-15})
    assert figures["period_ns"] == pytest.approx(500, rel=1e-6)
    assert figures["rc_ns"] == pytest.approx(490, rel=1e-9)
    assert figures["period_error_pct"] == pytest.approx(100 * (500 / 490 - 1), abs=1e-4)
    assert figures["locked"] == 1


def test_period_of_slower_clock_is_not_halved_or_doubled():
    _, figures = run([1e-6] * 140, params={"cap": 1e-12})
    assert figures["period_ns"] == pytest.approx(1000, rel=1e-6)
    assert figures["period_error_pct"] == pytest.approx(0, abs=1e-4)


def test_rising_edges_are_rising():
    time, clock = square([400e-9] * 3, duty=0.25, step=0.5e-9, edge=2e-9, start=0.0)
    edges = fm.rising_edges(time, clock, VDD / 2)
    assert edges[0] == pytest.approx(1e-9, abs=1e-12)
    assert edges[1] - edges[0] == pytest.approx(400e-9, abs=1e-12)


def test_vb_is_taken_over_the_last_window():
    # VB steps from 1.649 to 1.651 V at 50 us, long before the last window
    _, figures = run([500e-9] * 200)
    assert figures["vb_mv"] == pytest.approx(1651, abs=1e-6)


def test_power_sign_follows_supply_convention():
    _, drawn = run([500e-9] * 140, avdd_current=-2e-6, dvdd_current=-1e-6)
    assert drawn["analog_power_uw"] == pytest.approx(6.6, rel=1e-6)
    assert drawn["dvdd_power_uw"] == pytest.approx(1.2, rel=1e-6)
    _, returned = run([500e-9] * 140, avdd_current=2e-6)
    assert returned["analog_power_uw"] == pytest.approx(-6.6, rel=1e-6)


def test_drifting_clock_is_not_locked():
    _, figures = run(list(np.linspace(500e-9, 510e-9, 200)))
    assert figures["locked"] == 0
    assert figures["drift_pct"] > 0


@pytest.mark.parametrize("imbalance, locked", [(4e-3, 1), (-4e-3, 1), (6e-3, 0), (-6e-3, 0)])
def test_unbalanced_bridge_is_not_locked(imbalance, locked):
    _, figures = run([500e-9] * 140, imbalance=imbalance)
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


def test_lock_time_counts_from_enable():
    periods = [500e-9 * (1 + 0.05 * 0.5 ** (k / 16)) for k in range(400)]
    _, figures = run(periods)
    settled = next(k for k in range(400) if 0.05 * 0.5 ** (k / 16) < 1e-3)
    assert figures["lock_time_us"] == pytest.approx((sum(periods[:settled]) - T_ENABLE) * 1e6, abs=4.5)


def test_hold_figures_at_the_falling_edge():
    # 4% slow before HOLD falls at 30 us, then on R*C; VLPF - VSTART ramps 1 mV/us
    periods = [520e-9] * 58 + [500e-9] * 200
    time, clock = square(periods)
    waves = waves_for(time, clock, hold_end=30e-6, vlpf_error=time * 1e3)
    figures = fm.run_figures(time, waves, PARAMS)
    assert figures["hold_us"] == pytest.approx(28, abs=0.01)
    assert figures["hold_freq_error_pct"] == pytest.approx(100 * (500 / 520 - 1), abs=0.01)
    assert figures["hold_vlpf_error_mv"] == pytest.approx(30, abs=0.01)


# EARLY STOP

def check(periods, hold_end=20e-6, imbalance=0.0):
    time, clock = square(periods)
    waves = waves_for(time, clock, hold_end=hold_end, imbalance=imbalance)
    return fm.lock_check(time, waves["clock"], waves["hold"], waves["bridge_error"], VDD, T_ENABLE)


def settling(count, error=0.01, envelope=70, period=500e-9):
    return [period * (1 + error * np.exp(-k / envelope)) for k in range(count)]


def decay(after_hold, error, tau=20, period=500e-9):
    """40 periods on R*C until HOLD falls at 20 us, then an error decaying
    with tau SC periods, as the loop with its zero settles."""
    return [period] * 40 + [period * (1 + error * np.exp(-k / tau)) for k in range(after_hold)]


def window_means(periods, count, window=fm.WINDOW):
    """Mean period of the last `count` whole windows, oldest first, straight
    from the period list. The clock ends on the rising edge of its last
    period, so that period is not whole."""
    whole = len(periods) - 1
    return [np.mean(periods[whole - (k + 1) * window:whole - k * window]) for k in reversed(range(count))]


@pytest.mark.parametrize("sign", [1, -1])
def test_decay_locks_then_settles(sign):
    # 1% at HOLD, decaying over 20 SC periods (1/wc of about 10 us at tt)
    found = {}
    for count in range(3 * fm.WINDOW, 400):
        result = check(decay(count, sign * 0.01))
        for name in ("locked", "settled"):
            if getattr(result, name) and name not in found:
                found[name] = count
        if "settled" in found:
            break
    expected = {}
    for count in range(3 * fm.WINDOW, 400):
        first, previous, last = window_means(decay(count, sign * 0.01), 3)
        if "locked" not in expected and abs(last / previous - 1) <= 3e-4 and abs(last / first - 1) <= 6e-4:
            expected["locked"] = count
        if abs(last / previous - 1) <= 2e-5 and abs(previous / first - 1) <= 2e-5:
            expected["settled"] = count
            break
    assert found == expected
    assert found["locked"] < found["settled"]
    # the error left in the last window when the run settles
    left = abs(window_means(decay(found["settled"], sign * 0.01), 1)[0] / 500e-9 - 1)
    assert 2e-6 < left < 1e-5


def test_settled_needs_the_earlier_window_too():
    # a step of 0.01% between the first and second window, flat after it
    periods = [500e-9] * 40 + [500.05e-9] * 16 + [500e-9] * 33
    result = check(periods)
    assert result.locked is True
    assert result.settled is False


def test_settling_run_stops_once_its_drift_is_small():
    # 1% decaying over 70 periods: the drift a window, 0.2 of the error, falls
    # to 0.03% about 140 periods in
    assert check(settling(120)).locked is False
    result = check(settling(200))
    assert result.locked is True
    assert result.hold_end == pytest.approx(20e-6, abs=1e-9)
    assert 0 < -result.drift <= fm.STOP_DRIFT


def test_no_stop_before_hold_falls():
    result = check([500e-9] * 300, hold_end=1.0)
    assert result.locked is False and result.hold_end is None and result.settled is False


def test_no_stop_with_too_few_windows_after_hold():
    result = check([500e-9] * 80, hold_end=20e-6)
    assert result.locked is False and result.drift is None


def test_overshoot_peak_is_not_a_stop():
    # a slow hump 0.2% high whose top lies between the last two windows: they
    # agree, the first does not
    periods = [500e-9 * (1 + 2e-3 * np.exp(-((k - 84) / 20) ** 2)) for k in range(100)]
    result = check(periods, hold_end=T_ENABLE + 1e-6)
    assert abs(result.drift) <= fm.STOP_DRIFT
    assert result.locked is False


@pytest.mark.parametrize("imbalance", [6e-3, -6e-3])
def test_unbalanced_bridge_is_no_stop(imbalance):
    result = check([500e-9] * 200, imbalance=imbalance)
    assert result.locked is False and result.settled is False


# WINDOWS AFTER HOLD

def test_window_table_gives_each_window_period():
    periods = [500e-9] * 40 + [510e-9] * 16 + [505e-9] * 16 + [500e-9] * 20
    time, clock = square(periods)
    waves = waves_for(time, clock)
    table = fm.window_table(time, clock, waves["hold"], VDD, T_ENABLE)
    assert [round(period * 1e9, 6) for _, period in table] == [510, 505, 500]
    assert table[0][0] == pytest.approx(20e-6 + 16 * 510e-9 + 1.5e-9, abs=1e-12)


def test_window_table_without_a_window_fails():
    time, clock = square([500e-9] * 50)
    waves = waves_for(time, clock)
    with pytest.raises(fm.MeasureError):
        fm.window_table(time, clock, waves["hold"], VDD, T_ENABLE)


@pytest.mark.parametrize("sign", [1, -1])
def test_reversals_of_settling_overshoot_and_ringing(sign):
    steps = np.arange(12)
    settling_run = 500 * (1 + sign * 1e-2 * np.exp(-steps / 2))
    overshoot = 500 * (1 + sign * 1e-2 * np.array([1, -0.2, -0.05, -0.01, 0, 0, 0, 0, 0, 0, 0, 0]))
    ringing = 500 * (1 + sign * 1e-2 * np.exp(-steps / 4) * np.cos(steps * 1.3))
    assert fm.reversals(list(settling_run)) == 0
    assert fm.reversals(list(overshoot)) == 1
    assert fm.reversals(list(ringing)) >= 3


def test_reversals_ignore_moves_below_the_threshold():
    wobble = [500 * (1 + 1e-6 * (-1) ** k) for k in range(10)]
    assert fm.reversals(wobble) == 0
    assert fm.reversals([500 * (1 + 1e-4 * (-1) ** k) for k in range(10)]) == 8


# BOTH ORDERS

@pytest.mark.parametrize("order", [("locked", "drifting"), ("drifting", "locked")])
def test_step_reports_the_unlocked_run(order):
    shapes = {"locked": [500e-9] * 200, "drifting": list(np.linspace(505e-9, 515e-9, 200))}
    (params_a, run_a), (params_b, run_b) = (run(shapes[name], params={"r_dc": r}) for name, r in zip(order, (1e6, 1.01e6)))
    figures = fm.step_figures(params_a, run_a, params_b, run_b, "rstep")
    assert figures["locked"] == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_rstep_scales_to_one_percent(sign):
    change = sign * 0.01
    runs = [run([500e-9 * (1 + 0.98 * (scale - 1))] * 200, params={"r_dc": 1e6 * scale}) for scale in (1.0, 1 + change)]
    figures = fm.step_figures(*runs[0], *runs[1], "rstep")
    assert figures["period_step_pct"] == pytest.approx(0.98, abs=1e-3)
    assert figures["r_step_pct"] == pytest.approx(100 * change)


def test_supply_sensitivity_sign():
    runs = [run([period] * 200, params={"vdd": vdd}) for vdd, period in ((3.15, 500e-9), (3.45, 500.15e-9))]
    figures = fm.step_figures(*runs[0], *runs[1], "supply")
    assert figures["period_ppm_per_v"] == pytest.approx(1000, rel=1e-3)


# BAD INPUTS

def test_same_resistor_fails():
    runs = [run([500e-9] * 200) for _ in range(2)]
    with pytest.raises(fm.MeasureError):
        fm.step_figures(*runs[0], *runs[1], "rstep")


def test_hold_that_never_falls_fails():
    with pytest.raises(fm.MeasureError):
        run([500e-9] * 200, hold_end=1.0)


def test_too_short_run_fails():
    with pytest.raises(fm.MeasureError):
        run([500e-9] * 20)


def write_run(directory, tag, periods, params=None):
    time, clock = square(periods)
    waves = waves_for(time, clock)
    waves["current_vco"] = np.full_like(time, 1.25e-6)
    columns = []
    for name in waves:
        columns += [time, waves[name]]
    np.savetxt(os.path.join(directory, f"fll_wave_{tag}.txt"), np.column_stack(columns))
    with open(os.path.join(directory, f"fll_columns_{tag}.txt"), "w") as handle:
        handle.write("\n".join(waves) + "\n")
    values = dict(PARAMS, t_stop=time[-1], time_after_hold=time[-1] - 20e-6, cpu_after_hold=100.0, cpu_end=300.0,
                  stopped_locked=1, stopped_settled=1)
    values.update(params or {})
    with open(os.path.join(directory, f"fll_params_{tag}.txt"), "w") as handle:
        for key, value in values.items():
            handle.write(f"{key} = {value}\n")


def measure(directory, mode, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(directory))
    return lb.main([mode, "--measure-only"])


def test_missing_files_fail(tmp_path, monkeypatch):
    assert measure(tmp_path, "mismatch", monkeypatch) == 1


@pytest.mark.parametrize("name, line", [("fll_params_a.txt", "cap = 0.5p?\n"), ("fll_wave_a.txt", "1.0e-3 3.3\n")])
def test_garbled_input_fails(tmp_path, monkeypatch, name, line):
    write_run(tmp_path, "a", [500e-9] * 200)
    with open(tmp_path / name, "a") as handle:
        handle.write(line)
    assert measure(tmp_path, "mismatch", monkeypatch) == 1


def test_run_cut_short_fails(tmp_path, monkeypatch):
    write_run(tmp_path, "a", [500e-9] * 200, params={"t_stop": 1e-3})
    assert measure(tmp_path, "mismatch", monkeypatch) == 1


def test_mismatch_prints_figures_without_step(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, "a", [500e-9] * 200)
    assert measure(tmp_path, "mismatch", monkeypatch) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["period_error_pct"]) == pytest.approx(0, abs=1e-6)
    assert float(figures["analog_power_uw"]) == pytest.approx(6.6, rel=1e-6)
    assert float(figures["current_vco_ua"]) == pytest.approx(1.25, rel=1e-6)
    assert figures["locked"] == "1" and figures["locked_a"] == "1"
    assert float(figures["simulated_us"]) == pytest.approx(100, abs=0.01)
    assert "period_step_pct" not in figures


def test_mismatch_prints_its_cost_and_windows(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, "a", [500e-9] * 200)
    assert measure(tmp_path, "mismatch", monkeypatch) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["cost_s_per_us"]) == pytest.approx(10.0, rel=1e-6)
    rows = np.loadtxt(tmp_path / "fll_windows_a.txt", ndmin=2)
    assert rows.shape == (9, 3)
    assert np.allclose(rows[:, 1], 500, atol=1e-4)


def test_run_that_did_not_settle_is_reported(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, "a", [500e-9] * 200, params={"stopped_settled": 0})
    write_run(tmp_path, "b", [505e-9] * 200, params={"r_dc": 1.01e6})
    assert measure(tmp_path, "lock", monkeypatch) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["settled_a"] == "0" and figures["settled_b"] == "1"


def test_cost_is_cpu_over_simulated_time():
    params = {"t_stop": 60e-6, "time_after_hold": 40e-6, "cpu_after_hold": 500.0, "cpu_end": 620.0}
    assert fm.simulation_cost(params) == pytest.approx(6.0, rel=1e-9)


def test_cost_with_times_swapped_fails():
    params = {"t_stop": 40e-6, "time_after_hold": 60e-6, "cpu_after_hold": 500.0, "cpu_end": 620.0}
    with pytest.raises(fm.MeasureError):
        fm.simulation_cost(params)


def test_run_without_cpu_record_fails(tmp_path, monkeypatch):
    write_run(tmp_path, "a", [500e-9] * 200)
    lines = (tmp_path / "fll_params_a.txt").read_text().splitlines()
    (tmp_path / "fll_params_a.txt").write_text("\n".join(line for line in lines if not line.startswith("cpu_end")))
    assert measure(tmp_path, "lock", monkeypatch) == 1


def test_lock_prints_the_step(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, "a", [500e-9] * 200)
    write_run(tmp_path, "b", [505e-9] * 200, params={"r_dc": 1.01e6})
    assert measure(tmp_path, "lock", monkeypatch) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["period_step_pct"]) == pytest.approx(1.0, abs=1e-4)
    assert float(figures["period_error_pct"]) == pytest.approx(0, abs=1e-6)
    assert float(figures["simulated_us"]) == pytest.approx(2 * 100.5, abs=0.1)
    assert figures["locked"] == "1"


def test_lock_without_second_run_fails(tmp_path, monkeypatch):
    write_run(tmp_path, "a", [500e-9] * 200)
    assert measure(tmp_path, "lock", monkeypatch) == 1


def test_run_without_stop_record_fails(tmp_path, monkeypatch):
    write_run(tmp_path, "a", [500e-9] * 200)
    lines = (tmp_path / "fll_params_a.txt").read_text().splitlines()
    (tmp_path / "fll_params_a.txt").write_text("\n".join(line for line in lines if "stopped_locked" not in line))
    assert measure(tmp_path, "mismatch", monkeypatch) == 1


def test_columns_that_do_not_match_the_wave_fail(tmp_path, monkeypatch):
    write_run(tmp_path, "a", [500e-9] * 200)
    with open(tmp_path / "fll_columns_a.txt", "a") as handle:
        handle.write("current_bias\n")
    assert measure(tmp_path, "mismatch", monkeypatch) == 1


def test_supply_pins_get_ammeters():
    top, blocks = lb.probed_top("XVCO AVDD AVSS EN VLPF P0 vco\nXLD DVDD DVSS P0 PH0 level_down\nCW VA AVSS 8f\n"
                                "XBR AVDD AVSS EN VA VB bridge")
    assert blocks == [("vco", "i(v.xtop.vsupply_xvco)"), ("level_down", "i(v.xtop.vsupply_xld)"),
                      ("bridge", "i(v.xtop.vsupply_xbr)")]
    assert "XVCO AVDD_xvco AVSS EN VLPF P0 vco" in top
    assert "Vsupply_xvco AVDD AVDD_xvco 0" in top
    assert "Vsupply_xld DVDD DVDD_xld 0" in top
    assert "CW VA AVSS 8f" in top


def test_bridge_devices_are_found_by_model():
    netlist = (".subckt bridge_cf VA AVSS\nXM AVSS VA AVSS AVSS sg13_hv_nmos w=1u l=1u\n.ends\n"
               ".subckt bridge AVDD AVSS VA\nX38 TOPR VA AVSS rhigh l=139u w=2u b=9\n"
               "X16 CT AVSS cap_cmim l=18u w=18u\nX3 VB N1 AVSS rppd l=143u w=1u\n.ends\n"
               ".subckt vco A B\nXRDEG A B B rhigh w=0.5u l=1760u\n.ends\n")
    assert lb.bridge_devices(netlist) == ("x38", "x16")


def test_bridge_schematic_with_an_expression_is_read():
    netlist = (".subckt bridge AVDD AVSS VA rscale=1\n"
               "XR TOPR VA AVSS rhigh w=2u l={68.415u*rscale + (rscale - 1)*2.184u} b=19\n"
               "XC CT AVSS cap_cmim w=18.26u l=18.26u\n.ends\n")
    assert lb.bridge_devices(netlist) == ("xr", "xc")


def test_bridge_with_two_transducers_fails():
    netlist = ".subckt bridge A B\nXR A B B rhigh l=1u\nXR2 A B B rhigh l=1u\nXC A B cap_cmim\n.ends\n"
    with pytest.raises(fm.MeasureError):
        lb.bridge_devices(netlist)


def test_netlist_without_bridge_fails():
    with pytest.raises(fm.MeasureError):
        lb.bridge_devices(".subckt vco A B\nXR A B B rhigh l=1u\n.ends\n")


def test_top_without_blocks_fails():
    with pytest.raises(fm.MeasureError):
        lb.probed_top("CW VA AVSS 8f")


BRIDGE = ".subckt bridge AVDD AVSS EN HOLD HOLDB PH1 PH1B PH2 PH2B VA VB\n.ends\n"


def test_deck_carries_the_supply_and_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(BRIDGE)
    deck, vectors, columns = lb.lock_deck("/h/header.spice", str(netlist), "b", 0.15)
    assert columns[0] == "clock" and "current_vco" in columns
    assert vectors[0] == "v(xtop.phi2)" and len(vectors) == len(columns)
    assert deck.splitlines()[0].startswith("fll_top lock run b")
    assert f".include {netlist}" in deck
    assert "Vsupply_xbridge AVDD AVDD_xbridge 0" in deck
    assert ".param avdd_run={vdd+0.15}" in deck
    assert "rscale" not in deck
    assert "$ROOT" not in deck
    assert ".control" not in deck


# TRANSDUCER STEP

class FakeSimulator:
    """Answers the lock bench's short runs with R of a resistor whose
    temperature coefficient is tc1 per kelvin and tc2 per kelvin squared."""

    def __init__(self, tc1, tc2=0.0, r0=1e6):
        self.tag = "b"
        self.tc1, self.tc2, self.r0 = tc1, tc2, r0
        self.trise = 0.0
        self.alters = []

    def send(self, *commands):
        values = {}
        for command in commands:
            if command.startswith("alter") and "[trise]=" in command:
                self.trise = float(command.split("=")[1])
                self.alters.append(self.trise)
            elif command == "print rdc":
                values["rdc"] = str(self.r0 * (1 + self.tc1 * self.trise + self.tc2 * self.trise ** 2))
            elif command == "print cap":
                values["cap"] = "5e-13"
            elif command == "print avdd_run":
                values["avdd_run"] = "3.3"
            elif command == "print dvdd_run":
                values["dvdd_run"] = "1.2"
            elif command == "reset":
                pass
        return values

    def number(self, values, key):
        return float(values[key])


@pytest.mark.parametrize("tc1, tc2", [(-2300e-6, 2.1e-6), (-1950e-6, 2.1e-6), (-2500e-6, 0.0)])
def test_transducer_steps_by_one_percent(tc1, tc2):
    simulator = FakeSimulator(tc1, tc2)
    base = lb.transducer_parameters(simulator, "xr", "xc")
    params = lb.step_transducer(simulator, "xr", "xc", lb.R_STEP, base)
    assert params["rdc"] / base["rdc"] - 1 == pytest.approx(0.01, abs=lb.STEP_TOLERANCE)
    assert params["trise"] < 0
    assert simulator.alters[-1] == pytest.approx(params["trise"])


def test_resistor_that_does_not_move_fails():
    simulator = FakeSimulator(0.0)
    base = lb.transducer_parameters(simulator, "xr", "xc")
    with pytest.raises(fm.MeasureError):
        lb.step_transducer(simulator, "xr", "xc", lb.R_STEP, base)


def test_step_that_lands_off_fails():
    # a strongly curved coefficient leaves the secant outside the tolerance
    simulator = FakeSimulator(-2300e-6, 2e-4)
    base = lb.transducer_parameters(simulator, "xr", "xc")
    with pytest.raises(fm.MeasureError):
        lb.step_transducer(simulator, "xr", "xc", lb.R_STEP, base)

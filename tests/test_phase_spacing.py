import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import phase_spacing as ps  # noqa: E402
from fll_measure import MeasureError  # noqa: E402

PERIOD = 540e-9


def ring(shift=0.0, cycles=4, step=0.5e-9, swing=1.2):
    """Nine phases 2T/9 apart (a ring's node order), each high for half a period.

    shift moves every rising edge later and every falling edge earlier by that much.
    """
    time = np.arange(0, cycles * PERIOD, step)
    phases = []
    for k in range(9):
        offset = (2 * k % 9) * PERIOD / 9
        position = np.mod(time - offset, PERIOD)
        high = (position >= shift) & (position < PERIOD / 2 - shift)
        phases.append(np.where(high, swing, 0.0))
    return time, phases


def test_even_ring_has_no_spread():
    time, phases = ring()
    figures = ps.spacing_figures(time, phases, 0.6, PERIOD)
    assert figures["transitions"] == 18
    assert figures["period_ns"] == pytest.approx(540, abs=0.5)
    assert figures["edge_spread_pct"] < 2


def test_paired_edges_give_known_spread():
    # rises 3 ns late and falls 3 ns early: gaps of 30 +- 6 ns, a 20% spread
    time, phases = ring(shift=3e-9)
    figures = ps.spacing_figures(time, phases, 0.6, PERIOD)
    assert figures["edge_spread_pct"] == pytest.approx(20, abs=2)


def test_missing_phase_edge_fails():
    time, phases = ring()
    phases[4] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        ps.spacing_figures(time, phases, 0.6, PERIOD)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "phases.txt").write_text("0 1 2\nnot numbers\n")
    assert ps.main(["--dir", str(tmp_path), "--threshold", "0.6"]) == 1


def test_missing_file_fails(tmp_path):
    assert ps.main(["--dir", str(tmp_path), "--threshold", "0.6"]) == 1

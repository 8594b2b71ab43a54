# ==============================================================================
# test_startup_figures.py  Tests of the start-up comparator and budget figures
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import mvxbench  # noqa: E402
import startup  # noqa: E402


# ------------------------------------------------------------------ RUN_H rises

def pulses(edges, stop_us=100.0):
    """A 3.3 V signal high between each pair of (rise, fall) times in us."""
    time = np.arange(0, stop_us * 1e-6, 10e-9)
    signal = np.zeros_like(time)
    for rise, fall in edges:
        signal[(time >= rise * 1e-6) & (time < fall * 1e-6)] = 3.3
    return time, signal


def test_rises_known_answer():
    time, signal = pulses([(10, 20), (30, 40), (50, 60)])
    assert mvxbench.rises(time, signal, 1.65, 0, 100) == 3


def test_rises_counts_only_the_window():
    time, signal = pulses([(10, 20), (30, 40), (50, 60)])
    assert mvxbench.rises(time, signal, 1.65, 25, 45) == 1


def test_rises_ignores_falling_edges():
    time, signal = pulses([(0, 20), (0, 20)])
    assert mvxbench.rises(time, signal, 1.65, 5, 100) == 0


def test_rises_needs_the_threshold():
    time, signal = pulses([(10, 20)])
    assert mvxbench.rises(time, 0.4 * signal, 1.65, 0, 100) == 0


@pytest.mark.parametrize("counts, worst", [
    ([1, 1, 1], 1), ([0, 1, 1], 0), ([1, 1, 0], 0), ([1, 3, 1], 3), ([2, 1], 2), ([1, 2], 2),
    ([0, 3], 3), ([3, 0], 3)])
def test_worst_count_in_both_orders(counts, worst):
    assert startup.worst_count(counts) == worst


# ------------------------------------------------------------------ point budget

def test_reached_run_passes():
    mvxbench.reached("deck", 133.0, 133.0)


def test_interrupted_run_fails_with_its_time():
    with pytest.raises(mvxbench.BenchError, match=r"deck: point budget spent at 41.2 us of 133 us"):
        mvxbench.reached("deck", 41.2, 133.0)


def test_transient_prints_its_end_and_stop():
    lines = mvxbench.transient("20n", 85.0, "200n", 10000).splitlines()
    assert lines[:3] == ["option klu", "stop after 10000", "tran 20n 85u 0 200n"]
    assert "print tran_end_us" in lines and "print tran_stop_us" in lines

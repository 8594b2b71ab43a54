# ==============================================================================
# test_vddrange_figures.py  Tests of the supply-range figures
# ==============================================================================

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import mvxbench  # noqa: E402
import vddrange  # noqa: E402

CORNER = SimpleNamespace(vdd=1.2, vdda=3.3)


# ------------------------------------------------------------------ a dip after READY

def dipped(ready_low_at=None, ready_rise_at=None, offset=0.0, step=10e-9):
    """READY high from 5 us, VDDA dipping from 3.3 to 2.8 V over 20 to 21 us.

    VDDA - VOUT settles at 0.7 V, and is offset by offset at READY's second rise.
    """
    time = np.arange(0, 100e-6, step)
    vdda = np.interp(time, [0, 20e-6, 21e-6, 26e-6, 27e-6, 1], [3.3, 3.3, 2.8, 2.8, 3.3, 3.3])
    ready = time >= 5e-6
    if ready_low_at is not None:
        ready &= time < ready_low_at
    difference = np.full_like(time, 0.7)
    if ready_rise_at is not None:
        ready |= time >= ready_rise_at
        difference = np.where(time < ready_rise_at + 5e-6, 0.7 + offset, 0.7)
    return {"time": time, "v(vdda)": vdda, "v(vout)": vdda - difference,
            "v(ready)": np.where(ready, CORNER.vdd, 0.0)}


def test_ready_fall_from_the_trip():
    # VDDA crosses 2.97 V 0.66 us into its 1 us edge
    found = vddrange.ready_fall(CORNER, dipped(ready_low_at=22e-6), 19.0, 90.0)
    assert found == pytest.approx(22.0 - 20.66, abs=0.02)


def test_ready_fall_before_the_trip_is_negative():
    found = vddrange.ready_fall(CORNER, dipped(ready_low_at=20.2e-6), 19.0, 90.0)
    assert found == pytest.approx(20.2 - 20.66, abs=0.02)


def test_ready_held_counts_to_the_case_end():
    found = vddrange.ready_fall(CORNER, dipped(), 19.0, 90.0)
    assert found == pytest.approx(90.0 - 20.66, abs=0.02)


def test_ready_low_before_the_dip_fails():
    with pytest.raises(mvxbench.BenchError, match="READY low before"):
        vddrange.ready_fall(CORNER, dipped(ready_low_at=10e-6), 19.0, 90.0)


# ------------------------------------------------------------------ READY against the settled value

def test_case_error_and_lowest_supply():
    data = dipped(ready_low_at=22e-6, ready_rise_at=60e-6, offset=2e-3)
    found = vddrange.case_figures(CORNER, data, 19.0, 90.0)
    assert found["ready_error_mv"] == pytest.approx(2.0, abs=0.01)
    assert found["ready_rises_n"] == 1
    # READY is high down to VDDA at 22 us
    assert found["vdda_ready_min_v"] == pytest.approx(2.8, abs=1e-3)


def test_case_ready_held_through_the_dip():
    found = vddrange.case_figures(CORNER, dipped(), 19.0, 90.0)
    assert "ready_error_mv" not in found
    assert found["vdda_ready_min_v"] == pytest.approx(2.8, abs=1e-6)


def test_case_unsettled_fails():
    data = dipped()
    data["v(vout)"] = data["v(vout)"] - 10e-3 * data["time"] / 1e-4
    with pytest.raises(mvxbench.BenchError, match="not settled"):
        vddrange.case_figures(CORNER, data, 19.0, 90.0)


# ------------------------------------------------------------------ sources

def test_replace_source():
    deck = "vdda vdda 0 pwl(0 0 10u {vdd})\nven en_src 0 pwl(0 0 1u 1.2)\n"
    text = vddrange.replace(deck, "vdda", vddrange.pwl([(0.0, 0.0), (10.0, 3.3), (20.0, 2.4)]))
    assert text.splitlines()[0] == "vdda vdda 0 pwl(0.0000u 0.0000 10.0000u 3.3000 20.0000u 2.4000)"
    assert text.splitlines()[1] == "ven en_src 0 pwl(0 0 1u 1.2)"


def test_replace_missing_source_fails():
    with pytest.raises(mvxbench.BenchError, match="source ven"):
        vddrange.replace("vdda vdda 0 pwl(0 0 10u {vdd})\n", "ven", "0")


def test_dips_on_clk_phases():
    assert vddrange.clk_edge_after(170.0) == pytest.approx(170.5)
    assert vddrange.clk_edge_after(170.5) == pytest.approx(170.5)

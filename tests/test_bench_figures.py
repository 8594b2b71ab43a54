# ==============================================================================
# test_bench_figures.py  Tests of the supply, VDD-loss and kick figures
# ==============================================================================

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import mvxbench  # noqa: E402
import sample  # noqa: E402
import supply  # noqa: E402
import vddphase  # noqa: E402

CORNER = SimpleNamespace(vdd=1.2, vdda=3.3)


# ------------------------------------------------------------------ supply steps

def stepped(sign=1, peak=0.040, tau=1e-6, shift=0.5e-3, settle_from=None):
    """VDDA stepping by 100 mV at 10 us, and VOUT whose difference decays from peak."""
    time = np.arange(0, 60e-6, 10e-9)
    ramp = np.clip((time - 10e-6) / 1e-6, 0, 1)
    vdda = 3.3 + sign * 0.1 * ramp
    late = np.clip(time - 11e-6, 0, None)
    deviation = np.where(time >= 11e-6, peak * np.exp(-late / tau) + shift, peak * ramp)
    if settle_from is not None:
        deviation = np.where(time >= settle_from, deviation, 0.1 * time / time[-1])
    return time, vdda, vdda - (0.7 + deviation)


def test_step_known_answer():
    time, vdda, vout = stepped()
    found = supply.step_figures(time, vdda, vout, 10e-6, 55e-6, 3.4)
    # The peak holds the settled shift as well, 40 + 0.5 mV
    assert found["peak_mv"] == pytest.approx(40.5, rel=0.005)
    # Last outside the band where 40 mV exp(-t / tau) falls to 1 mV, from the ramp's start
    assert found["recovery_us"] == pytest.approx(1.0 + math.log(40.0), rel=0.02)
    assert found["shift_mv"] == pytest.approx(0.5, abs=0.01)


def test_step_keeps_sign():
    time, vdda, vout = stepped(sign=-1, peak=-0.030, shift=-0.4e-3)
    found = supply.step_figures(time, vdda, vout, 10e-6, 55e-6, 3.2)
    assert found["peak_mv"] == pytest.approx(-30.4, rel=0.005)
    assert found["shift_mv"] == pytest.approx(-0.4, abs=0.01)


def test_step_unsettled_fails():
    time, vdda, vout = stepped(tau=20e-6)
    with pytest.raises(mvxbench.BenchError, match="not settled"):
        supply.step_figures(time, vdda, vout, 10e-6, 55e-6, 3.4)


def test_step_unsettled_before_fails():
    time, vdda, vout = stepped(settle_from=9e-6)
    with pytest.raises(mvxbench.BenchError, match="before the step"):
        supply.step_figures(time, vdda, vout, 10e-6, 55e-6, 3.4)


def test_step_wrong_supply_fails():
    time, vdda, vout = stepped()
    with pytest.raises(mvxbench.BenchError, match="VDDA at"):
        supply.step_figures(time, vdda, vout, 10e-6, 55e-6, 3.2)


@pytest.mark.parametrize("order", [1, -1])
def test_step_worst_in_both_orders(order):
    runs = [{"peak_mv": -45.0, "recovery_us": 6.0, "shift_mv": 0.2},
            {"peak_mv": 30.0, "recovery_us": 8.0, "shift_mv": -0.3}][::order]
    assert supply.worst(runs) == {"peak_mv": 45.0, "recovery_us": 8.0, "shift_mv": -0.3}


def test_stepped_source_extends_ramp():
    text = supply.stepped_source("vdda vdda 0 pwl(0 0 10u {vdd})\nvvdd vdd 0 1.2")
    line = text.splitlines()[0]
    assert line.startswith("vdda vdda 0 pwl(0 0 10u {vdd} ")
    assert "{vdd+0.1}" in line and "{vdd-0.1}" in line and line.endswith(")")


def test_stepped_source_missing_fails():
    with pytest.raises(mvxbench.BenchError, match="VDDA source"):
        supply.stepped_source("vsupply vdda 0 3.3")


# ------------------------------------------------------------------ VDD lost in a phase

def lost(levels=(1, 0, 0), grounded_at=14.5e-6, stop=60e-6, step=5e-9, rise_after=None):
    """VDD falling from 10 us over 5 us, the sensor back at VSS at grounded_at."""
    time = np.arange(0, stop, step)
    vdd = 1.2 * np.clip(1 - (time - 10e-6) / 5e-6, 0, 1)
    data = {"time": time, "v(vdd)": vdd}
    for pin, level in zip(vddphase.PINS, levels):
        data[f"v({pin})"] = vdd * level
    if rise_after is not None:
        data[f"v({rise_after})"] = np.where(time > 12e-6, 1.2, data[f"v({rise_after})"])
    data["vddok"] = np.where(time < 13e-6, 3.3, 0.0)
    sensor = 3.3 * np.clip((grounded_at - time) / 0.5e-6, 0, 1) if grounded_at else 0 * time
    for node in ("vs", "vd", "vg"):
        data[node] = sensor
    pulse = (time >= 14e-6) & (time < 14.1e-6)
    data["idda"] = np.where(time < 15e-6, 10e-6, 0.0) + np.where(pulse, 100e-6, 0.0)
    return data


def test_loss_known_answer():
    found = vddphase.loss_figures(CORNER, lost(), 10.0, (1, 0, 0), False)
    assert found["vdd_loss_us"] == pytest.approx(4.0, abs=0.01)
    assert found["vddok_fall_us"] == pytest.approx(2.5, abs=0.01)
    assert found["idda_50ns_ua"] == pytest.approx(110.0, rel=0.01)
    assert found["idda_1us_ua"] == pytest.approx(20.0, rel=0.02)


def test_loss_powerdown_stays_grounded():
    data = lost(levels=(0, 0, 0), grounded_at=None, stop=100e-6, step=20e-9)
    found = vddphase.loss_figures(CORNER, data, 10.0, (0, 0, 0), True)
    assert found["vdd_loss_us"] == 0.0


def test_loss_wrong_phase_fails():
    with pytest.raises(mvxbench.BenchError, match="as VDD falls"):
        vddphase.loss_figures(CORNER, lost(levels=(1, 1, 0)), 10.0, (1, 0, 0), False)


def test_loss_pin_rising_later_fails():
    with pytest.raises(mvxbench.BenchError, match="START rises"):
        vddphase.loss_figures(CORNER, lost(rise_after="start"), 10.0, (1, 0, 0), False)


def test_loss_never_grounded_fails():
    with pytest.raises(mvxbench.BenchError, match="not grounded"):
        vddphase.loss_figures(CORNER, lost(grounded_at=70e-6), 10.0, (1, 0, 0), False)


def test_loss_powerdown_sensor_released_fails():
    data = lost(levels=(0, 0, 0), stop=100e-6, step=20e-9)
    with pytest.raises(mvxbench.BenchError, match="leaves VSS"):
        vddphase.loss_figures(CORNER, data, 10.0, (0, 0, 0), True)


# ------------------------------------------------------------------ ADC kick

KICK_US = 140.0
READY_US = 139.0


def kicked(rising, dip=2.0, overshoot=0.18):
    """VOUT at 2.6 V kicked by dip at KICK_US, a cycle after READY, then past its level by
    overshoot and back."""
    time = np.arange(0, (KICK_US + 40.0) * 1e-6, 10e-9)
    late = time - KICK_US * 1e-6
    shape = np.interp(late, [-1e-9, 0, 0.5e-6, 1.5e-6], [0, dip, -overshoot, 0])
    towards = 1 if rising else -1
    ready = np.where(time >= READY_US * 1e-6, CORNER.vdd, 0.0)
    control = np.interp(late, [-15e-9, 15e-9], [0.0, 1.0])
    return {"time": time, "v(vout)": 2.6 + towards * shape, "isink": np.full_like(time, 0.83e-6),
            "v(ready)": ready, "v(sample_ctl)": control}


@pytest.mark.parametrize("rising", [False, True])
def test_kick_excursion_is_largest_either_way(rising):
    found = sample.figures(CORNER, kicked(rising), rising)
    assert found["excursion_mv"] == pytest.approx(2000.0, rel=0.001)
    assert found["kick_mv"] == pytest.approx(2000.0, rel=0.001)
    assert found["overshoot_mv"] == pytest.approx(180.0, rel=0.001)
    assert found["kick_after_ready_us"] == pytest.approx(1.0, abs=0.02)


def test_kick_excursion_takes_the_overshoot_when_larger():
    found = sample.figures(CORNER, kicked(False, dip=0.1, overshoot=0.5), False)
    assert found["excursion_mv"] == pytest.approx(500.0, rel=0.001)
    assert found["kick_mv"] == pytest.approx(100.0, rel=0.001)


# ------------------------------------------------------------------ garbled input

def test_garbled_table_fails(tmp_path):
    (tmp_path / "supply.txt").write_text("time v(vdda) v(vout)\n0 3.3\n1e-6 3.3 nan\n")
    with pytest.raises((mvxbench.BenchError, ValueError)):
        mvxbench.table(SimpleNamespace(folder=str(tmp_path)), "supply.txt")


def test_missing_table_fails(tmp_path):
    with pytest.raises(mvxbench.BenchError, match="missing"):
        mvxbench.table(SimpleNamespace(folder=str(tmp_path)), "vddphase_start.txt")

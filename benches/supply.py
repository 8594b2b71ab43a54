#----------------------------------------------------------------------
# supply.py  VDDA steps of 100 mV during a settled reading
#----------------------------------------------------------------------
import re

import numpy as np

import mvxbench as bench

#------------------------------------------------------------------ timeline, us
FIRST_STEP = bench.SETTLED_US
RAMP = 1.0
HOLD = 40.0
FLAT_SPAN = 5.0

#------------------------------------------------------------------ levels
STEP_V = 0.1
BAND = 1e-3
FLAT = 0.25e-3

# Point budget of the run, about three times a clean run's points (5901
# at tt, make sim on this release)
POINTS = 20000

# Up from the corner's VDDA and back, then down below it and back. Each step
# is named by its direction and by the side of the corner's VDDA it visits.
STEPS = (("up_high", 1), ("down_high", 0), ("down_low", -1), ("up_low", 0))


def step_times():
    return [FIRST_STEP + index * (RAMP + HOLD) for index in range(len(STEPS))]


def stop_time():
    return step_times()[-1] + RAMP + HOLD


def stepped_source(fixture):
    """The fixture with its VDDA ramp extended by the steps."""
    points = []
    level = 0
    for begin, (_, target) in zip(step_times(), STEPS):
        points += [f"{begin}u {{vdd{level * STEP_V:+g}}}", f"{begin + RAMP}u {{vdd{target * STEP_V:+g}}}"]
        level = target
    text, count = re.subn(r"^(vdda vdda 0 pwl\(.*)\)$", lambda match: f"{match.group(1)} {' '.join(points)})",
                          fixture, flags=re.M)
    if count != 1:
        raise bench.BenchError("VDDA source not found in the macro fixture")
    return text


def average(time, signal, begin, end):
    window = (time >= begin) & (time <= end)
    if np.count_nonzero(window) < 5:
        raise bench.BenchError("window too short")
    return float(np.mean(signal[window])), float(np.ptp(signal[window]))


def step_figures(time, vdda, vout, begin, end, expected):
    """Peak, recovery and shift of VDDA - VOUT for a step that starts at begin.

    The peak is the deviation of largest size from the settled value before
    the step, with its sign. Recovery runs from begin until VDDA - VOUT last
    leaves the 1 mV band around its value at the end of the hold, and the
    shift is that value less the one before. Both ends must be settled.
    """
    difference = vdda - vout
    before, spread_before = average(time, difference, begin - FLAT_SPAN * 1e-6, begin)
    after, spread_after = average(time, difference, end - FLAT_SPAN * 1e-6, end)
    if spread_before > FLAT:
        raise bench.BenchError(f"VDDA - VOUT not settled before the step at {1e6 * begin:.1f} us")
    if spread_after > FLAT:
        raise bench.BenchError(f"VDDA - VOUT not settled {1e6 * (end - begin):.1f} us after the step")
    supply, _ = average(time, vdda, end - FLAT_SPAN * 1e-6, end)
    if abs(supply - expected) > 0.1 * STEP_V:
        raise bench.BenchError(f"VDDA at {supply:.4f} V after the step, not {expected:.4f} V")

    window = (time >= begin) & (time <= end)
    deviation = difference[window] - before
    peak = deviation[np.argmax(np.abs(deviation))]
    recovery = bench.settle_time(time[window], difference[window], begin, (after, BAND))
    return {"peak_mv": 1e3 * peak, "recovery_us": 1e6 * recovery, "shift_mv": 1e3 * (after - before)}


def worst(runs):
    """Largest peak, recovery and shift of a direction, the peak and shift by size."""
    return {"peak_mv": max(abs(run["peak_mv"]) for run in runs),
            "recovery_us": max(run["recovery_us"] for run in runs),
            "shift_mv": max((run["shift_mv"] for run in runs), key=abs)}


def measure(corner):
    body = f"""
.param vdd={corner.vdda} vdd_dig={corner.vdd}
{stepped_source(bench.macro_fixture(corner))}
.control
set wr_singlescale
set wr_vecnames
save v(vdda) v(vout)
{bench.transient("20n", stop_time(), "50n", POINTS)}
wrdata supply.txt v(vdda) v(vout)
.endc
"""
    bench.run(corner, "supply", bench.compose(corner, "* supply", body))
    data = bench.table(corner, "supply.txt")
    time, vdda, vout = data["time"], data["v(vdda)"], data["v(vout)"]

    first = FIRST_STEP * 1e-6
    if np.interp(first, time, vout) < 0.5 * corner.vdda:
        raise bench.BenchError("no reading on VOUT before the first step")

    runs = {}
    for begin, (label, target) in zip(step_times(), STEPS):
        runs[label] = step_figures(time, vdda, vout, begin * 1e-6, (begin + RAMP + HOLD) * 1e-6,
                                   corner.vdda + target * STEP_V)

    for direction in ("up", "down"):
        for name, value in worst([run for label, run in runs.items() if label.startswith(direction)]).items():
            stem, unit = name.rsplit("_", 1)
            bench.emit(f"{stem}_{direction}_{unit}", value)
    bench.emit_runs(runs)


if __name__ == "__main__":
    bench.main(measure)

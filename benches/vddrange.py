#----------------------------------------------------------------------
# vddrange.py  VDDA ramps, dips and a low supply around a reading
#----------------------------------------------------------------------
import re
import sys

import numpy as np

import mvxbench as bench
import vddloss
import wakeup

#------------------------------------------------------------------ levels, V
LOW = 2.4
DIP_BASE = 3.3
COUNT_DIP = 2.6
READY_DIP = 2.8
HELD = 2.9
FLAT = 0.25e-3

# READY's fall is timed from VDDA crossing this level, the highest falling
# trip that the supply monitor's budget allows
TRIP = 2.97

#------------------------------------------------------------------ rates, V/us, and spans, us
FAST_SLOPE = 10e-3
SLOW_SLOPE = 1e-3
DIP_EDGE = 1.0
DIP_FLAT = 5.0
MOVE = 10.0
LOW_HOLD = 30.0
HOLD = 110.0
EN_GAP = 5.0
SETTLED_US = 170.0
SETTLE_SPAN = 10.0

#------------------------------------------------------------------ cases, us
# The dips after READY start this far after a CLK rising edge
DIP_PHASES = (("early", 0.1), ("late", 0.6))
DIP_SPAN = 95.0

# The dips of the settling count start this far after START falls, in a
# reading that EN holds for the span given
COUNT_DIPS = (("count10", 10.0, 140.0), ("count36", 36.0, 150.0))

# Point budgets, about three times a clean run's points (12400 and 20848 at
# ss_cold and 58901 at ff_hot, the most over the corners in signoff sim)
POINTS_DIPS = 40000
POINTS_COUNT = 60000
POINTS_RAMPS = 180000


def pwl(points):
    return "pwl(" + " ".join(f"{time:.4f}u {level:.4f}" for time, level in points) + ")"


def replace(deck, name, source):
    """The deck with one element's source replaced."""
    text, count = re.subn(rf"^{name} (\S+) 0 pwl\(.*\)$", lambda match: f"{name} {match.group(1)} 0 {source}",
                          deck, flags=re.M)
    if count != 1:
        raise bench.BenchError(f"source {name} not found in the wake-up deck")
    return text


def en_pulses(corner, edges):
    points = [(0.0, 0.0)]
    for rise, fall in edges:
        points += [(rise, 0.0), (rise + 0.005, corner.vdd), (fall, corner.vdd), (fall + 0.005, 0.0)]
    return pwl(points)


def dip(points, begin, level, base):
    points += [(begin, base), (begin + DIP_EDGE, level), (begin + DIP_EDGE + DIP_FLAT, level),
               (begin + 2 * DIP_EDGE + DIP_FLAT, base)]


def clk_edge_after(time_us):
    """The first CLK rising edge of the wake-up deck at or after time_us."""
    return wakeup.CLK_FIRST_US + wakeup.CLK_PERIOD_US * np.ceil((time_us - wakeup.CLK_FIRST_US)
                                                                / wakeup.CLK_PERIOD_US)


#------------------------------------------------------------------ runs

def simulate(corner, label, deck, stop, points):
    body = deck + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vdda) v(en) v(ready) v(start) v(aok)
{bench.transient("50n", stop, "200n", points)}
wrdata vddrange_{label}.txt v(vout) v(vdda) v(en) v(ready) v(start) v(aok)
.endc
"""
    bench.run(corner, f"vddrange_{label}", bench.compose(corner, f"* vddrange {label}", body))
    return bench.table(corner, f"vddrange_{label}.txt")


def dips_run(corner):
    """A reading at 3.3 V, then a dip to 2.8 V after READY at two CLK phases."""
    points = [(0.0, 0.0), (bench.VDDA_RAMP_US, DIP_BASE)]
    cases = []
    begin = SETTLED_US
    for label, phase in DIP_PHASES:
        start = clk_edge_after(begin) + phase
        dip(points, start, READY_DIP, DIP_BASE)
        cases.append((f"dip_{label}", start, start + DIP_SPAN))
        begin = start + DIP_SPAN
    stop = begin
    deck = wakeup.deck(corner, 32, en_fall=stop + 50.0, vdd_down=stop + 100.0)
    deck = replace(deck, "vdda", pwl(points))
    data = simulate(corner, "dips", deck, stop, POINTS_DIPS)
    return data, cases


def count_offset(corner, data):
    """START's fall after EN's rise in the first reading of a run."""
    time, half = data["time"], corner.vdd / 2
    t_en = wakeup.crossing(time, data["v(en)"], half, 1e-6 * (wakeup.EN_RISE - 1))
    t_start = wakeup.crossing(time, data["v(start)"], half, t_en)
    return 1e6 * (vddloss.falling(time, data["v(start)"], half, t_start) - t_en)


def count_run(corner, offset):
    """A reading at 3.3 V, then EN low for 5 us and a dip to 2.6 V during the count."""
    points = [(0.0, 0.0), (bench.VDDA_RAMP_US, DIP_BASE)]
    edges = []
    cases = []
    rise = wakeup.EN_RISE
    fall = SETTLED_US + (wakeup.EN_RISE - np.floor(wakeup.EN_RISE))
    for label, delay, span in COUNT_DIPS:
        edges.append((rise, fall))
        rise = fall + EN_GAP
        fall = rise + span
        dip(points, rise + offset + delay, COUNT_DIP, DIP_BASE)
        cases.append((label, rise, fall))
    edges.append((rise, fall))
    stop = fall
    deck = wakeup.deck(corner, 32, en_fall=stop + 50.0, vdd_down=stop + 100.0)
    deck = replace(deck, "vdda", pwl(points))
    deck = replace(deck, "ven", en_pulses(corner, edges))
    return simulate(corner, "count", deck, stop, POINTS_COUNT), cases


def ramps_run(corner):
    """A reading at the corner's VDDA, ramps up from 2.4 V with EN high, then a reading at 2.9 V."""
    nominal = corner.vdda
    points = [(0.0, 0.0), (bench.VDDA_RAMP_US, nominal)]
    cases = []
    time = SETTLED_US
    for label, slope in (("ramp_fast", FAST_SLOPE), ("ramp_slow", SLOW_SLOPE)):
        points += [(time, nominal), (time + MOVE, LOW)]
        begin = time + MOVE + LOW_HOLD
        top = begin + (nominal - LOW) / slope
        points += [(begin, LOW), (top, nominal)]
        time = top + HOLD
        cases.append((label, begin, time))

    # EN falls, VDDA moves to 2.9 V, and EN rises again on the wake-up's CLK phase
    en_fall = time
    points += [(time, nominal), (time + MOVE, HELD)]
    en_rise = np.floor(time + MOVE + LOW_HOLD) + (wakeup.EN_RISE - np.floor(wakeup.EN_RISE))
    stop = en_rise + HOLD
    cases.append(("held", en_rise, stop))

    deck = wakeup.deck(corner, 32, en_fall=stop + 50.0, vdd_down=stop + 100.0)
    deck = replace(deck, "vdda", pwl(points))
    deck = replace(deck, "ven", en_pulses(corner, [(wakeup.EN_RISE, en_fall), (en_rise, stop + 50.0)]))
    return simulate(corner, "ramps", deck, stop, POINTS_RAMPS), cases


#------------------------------------------------------------------ figures

def case_figures(corner, data, begin_us, end_us, reference=None):
    """READY's rises against the settled VDDA - VOUT, and the lowest VDDA with READY high.

    The settled value is the mean of the case's last 10 us, which must be
    flat within 0.25 mV. Where VDDA at READY differs from VDDA at the case's
    end, reference(VDDA) gives the settled value at the VDDA of READY.
    """
    time = data["time"]
    half = corner.vdd / 2
    window = (time >= 1e-6 * begin_us) & (time <= 1e-6 * end_us)
    if np.count_nonzero(window) < 10:
        raise bench.BenchError(f"case at {begin_us:.1f} us too short")
    difference = data["v(vdda)"] - data["v(vout)"]
    tail = window & (time >= 1e-6 * (end_us - SETTLE_SPAN))
    if np.ptp(difference[tail]) > FLAT:
        raise bench.BenchError(f"VDDA - VOUT not settled at the end of the case at {begin_us:.1f} us")
    settled = float(np.mean(difference[tail]))

    result = {}
    ready = data["v(ready)"] > half
    high = window & ready
    if np.any(high):
        result["vdda_ready_min_v"] = float(np.min(data["v(vdda)"][high]))

    errors = []
    index = np.nonzero(window[1:] & window[:-1] & ready[1:] & ~ready[:-1])[0] + 1
    for k in index:
        fraction = (half - data["v(ready)"][k - 1]) / (data["v(ready)"][k] - data["v(ready)"][k - 1])
        at_ready = difference[k - 1] + fraction * (difference[k] - difference[k - 1])
        vdda = data["v(vdda)"][k - 1] + fraction * (data["v(vdda)"][k] - data["v(vdda)"][k - 1])
        errors.append(abs(at_ready - (settled if reference is None else reference(vdda))))
    if errors:
        result["ready_error_mv"] = 1e3 * max(errors)
        result["ready_rises_n"] = float(len(errors))
    return result


def settled_value(data, begin_us, end_us):
    """Mean VDDA - VOUT over a case's last 10 us."""
    time = data["time"]
    tail = (time >= 1e-6 * (end_us - SETTLE_SPAN)) & (time <= 1e-6 * end_us)
    return float(np.mean((data["v(vdda)"] - data["v(vout)"])[tail]))


def ramp_coefficient(corner, data, cases):
    """d(VDDA - VOUT)/dVDDA on the slow ramp with READY high, 0 where READY rose at its top."""
    begin, end = [(begin, end) for label, begin, end in cases if label == "ramp_slow"][0]
    time, vdda = data["time"], data["v(vdda)"]
    on_ramp = ((time >= 1e-6 * begin) & (time <= 1e-6 * end) & (data["v(ready)"] > corner.vdd / 2)
               & (vdda < corner.vdda - 0.005))
    if np.count_nonzero(on_ramp) < 2 or np.ptp(vdda[on_ramp]) < 0.02:
        return 0.0
    return float(np.polyfit(vdda[on_ramp], (vdda - data["v(vout)"])[on_ramp], 1)[0])


def ready_fall(corner, data, begin_us, end_us):
    """VDDA below TRIP to READY low; READY still high at the case's end counts to that end."""
    time = data["time"]
    half = corner.vdd / 2
    begin, end = 1e-6 * begin_us, 1e-6 * end_us
    if np.interp(begin, time, data["v(ready)"]) < half:
        raise bench.BenchError(f"READY low before the dip at {begin_us:.1f} us")
    t_trip = vddloss.falling(time, data["v(vdda)"], TRIP, begin)
    low = np.nonzero((time > begin) & (time <= end) & (data["v(ready)"] < half))[0]
    if len(low) == 0:
        print(f"vddrange: READY still high {1e6 * (end - t_trip):.1f} us after VDDA fell below {TRIP} V",
              file=sys.stderr)
        return 1e6 * (end - t_trip)
    t_low = vddloss.falling(time, data["v(ready)"], half, time[low[0] - 1])
    return 1e6 * (t_low - t_trip)


def measure(corner):
    wakeup.sequencer(corner)
    runs = {}

    data, cases = dips_run(corner)
    for label, begin, end in cases:
        runs[label] = case_figures(corner, data, begin, end)
        runs[label]["ready_fall_us"] = ready_fall(corner, data, begin, end)
    offset = count_offset(corner, data)

    data, cases = count_run(corner, offset)
    for label, begin, end in cases:
        runs[label] = case_figures(corner, data, begin, end)

    # A READY that rises on the slow ramp below the corner's VDDA is judged
    # against the settled value at its own VDDA. The reading's VDDA
    # coefficient is the slope of VDDA - VOUT against VDDA along the rest of
    # that ramp with READY high, where the ramp's lag is constant.
    data, cases = ramps_run(corner)
    coefficient = ramp_coefficient(corner, data, cases)
    end_value = settled_value(data, *[(begin, end) for label, begin, end in cases if label == "ramp_slow"][0])
    reference = lambda vdda: end_value - coefficient * (corner.vdda - vdda)
    for label, begin, end in cases:
        runs[label] = case_figures(corner, data, begin, end, None if label == "held" else reference)

    errors = [run["ready_error_mv"] for run in runs.values() if "ready_error_mv" in run]
    lows = [run["vdda_ready_min_v"] for run in runs.values() if "vdda_ready_min_v" in run]
    if not errors:
        raise bench.BenchError("READY rose in no case")
    bench.emit("ready_error_mv", max(errors))
    bench.emit("vdda_ready_min_v", min(lows))
    bench.emit("ready_fall_us", max(run["ready_fall_us"] for run in runs.values() if "ready_fall_us" in run))
    bench.emit("count_offset_us", offset)
    bench.emit("vdda_coefficient_mv_per_v", 1e3 * coefficient)
    bench.emit_runs(runs)


if __name__ == "__main__":
    bench.main(measure)

#----------------------------------------------------------------------
# startup.py  reference start, restart, recovery and late start
#----------------------------------------------------------------------
import sys

import numpy as np

import mvxbench as bench

START_US = bench.START_US
RESTART_US = START_US + 48.0
STOP_US = RESTART_US + 58.0

# GC is pulled to VDDA through 1 kOhm, which stops the reference
DISTURB_US = START_US + 20.0
DISTURB_LENGTH_US = 1.0
DISTURB_STOP_US = DISTURB_US + 51.0
DISTURB_OHM = 1e3

# DP is pulled to VSS through 1 kOhm, which holds the reference at its zero
# state until 2 us after START ends, so the sink comes up with G still high
LATE_HOLD_US = bench.RELEASE_US - 1.0
LATE_RELEASE_US = START_US + 3.0
LATE_STOP_US = LATE_RELEASE_US + 70.0
LATE_TAIL_US = 10.0

# Point budgets, about five times a clean run's points at tt
POINTS_START = 30000
POINTS_DISTURBED = 20000
POINTS_LATE = 20000


class NotStarted(Exception):
    """The reference carries no current, or still moves, at a window's end."""

    def __init__(self, begin_us, end_us, what):
        super().__init__(f"reference {what} between {begin_us:g} and {end_us:g} us")
        self.window_us = end_us - begin_us


def settled(time, current, begin_us, end_us):
    """Time from begin_us to within 1 % of the mean of the window's last 8 us."""
    window = (time > begin_us * 1e-6) & (time < end_us * 1e-6)
    tail = (time > (end_us - 8.0) * 1e-6) & (time <= end_us * 1e-6)
    final = float(np.mean(current[tail]))
    if final < 1e-7:
        raise NotStarted(begin_us, end_us, "did not start")
    if abs(current[window][-1] - final) > 0.01 * final:
        raise NotStarted(begin_us, end_us, "did not settle to 1 %")
    return bench.settle_time(time[window], current[window], begin_us * 1e-6,
                             (final, 0.01 * final)), final


def worst_count(counts):
    """The count furthest from one, the first of equals."""
    return max(counts, key=lambda count: abs(count - 1))


def start_and_restart(corner):
    body = f"""
.param vdd={corner.vdda} vdd_dig={corner.vdd}
{bench.core_fixture(start_us=START_US, restart_us=RESTART_US)}
.control
set wr_singlescale
set wr_vecnames
save i(vsink) v(run_h)
{bench.transient("20n", STOP_US, "200n", POINTS_START)}
let isink = i(vsink)
let run = v(run_h)
wrdata startup.txt isink run
.endc
"""
    bench.run(corner, "startup", bench.compose(corner, "* startup", body, upper=("mvx_ota", "mvx_core")))
    data = bench.table(corner, "startup.txt")
    time, current = data["time"], data["isink"]
    switches = [bench.rises(time, data["run"], 0.5 * corner.vdda, bench.RELEASE_US, RESTART_US),
                bench.rises(time, data["run"], 0.5 * corner.vdda, RESTART_US, STOP_US)]
    cold = settled(time, current, START_US, RESTART_US - 2.0)
    restart = settled(time, current, RESTART_US + START_US - bench.RELEASE_US, STOP_US)
    return cold, restart, switches


def disturbed(corner):
    # Bench-only switch from VDDA to the self-cascode gate, off before and after
    release_us = DISTURB_US + DISTURB_LENGTH_US
    body = f"""
.param vdd={corner.vdda} vdd_dig={corner.vdd}
{bench.core_fixture(start_us=START_US)}
vdisturb disturb 0 pwl(0 0 {DISTURB_US}u 0 {DISTURB_US + 0.005}u 1 {release_us}u 1 {release_us + 0.005}u 0)
sdisturb vdda xcore.gc disturb 0 pull
.model pull sw vt=0.5 vh=0.1 ron={DISTURB_OHM:g} roff=1e15
.control
set wr_singlescale
set wr_vecnames
save i(vsink) v(xcore.gc) v(run_h)
{bench.transient("20n", DISTURB_STOP_US, "200n", POINTS_DISTURBED)}
let isink = i(vsink)
let gate = v(xcore.gc)
let run = v(run_h)
wrdata disturbed.txt isink gate run
.endc
"""
    bench.run(corner, "startup_disturbed",
              bench.compose(corner, "* startup_disturbed", body, upper=("mvx_ota", "mvx_core")))
    data = bench.table(corner, "disturbed.txt")
    time, current, gate = data["time"], data["isink"], data["gate"]

    # The pull must have reached the gate, or the case proves nothing
    pulled = (time > (DISTURB_US + 0.5) * 1e-6) & (time < release_us * 1e-6)
    if np.min(gate[pulled]) < corner.vdda - 0.05:
        raise bench.BenchError("GC was not pulled to VDDA during the disturbance")
    switches = bench.rises(time, data["run"], 0.5 * corner.vdda, DISTURB_US, DISTURB_STOP_US)
    return settled(time, current, release_us, DISTURB_STOP_US), switches


def late_sink(corner, current):
    # Bench-only switch from the loop mirror's diode to VSS, off after the hold
    body = f"""
.param vdd={corner.vdda} vdd_dig={corner.vdd}
{bench.core_fixture(start_us=START_US)}
vhold hold 0 pwl(0 0 {LATE_HOLD_US}u 0 {LATE_HOLD_US + 0.005}u 1 {LATE_RELEASE_US}u 1 {LATE_RELEASE_US + 0.005}u 0)
shold xcore.dp 0 hold 0 pull
.model pull sw vt=0.5 vh=0.1 ron={DISTURB_OHM:g} roff=1e15
.control
set wr_singlescale
set wr_vecnames
save i(vsink) v(vout) v(d) v(g) v(xcore.vref)
{bench.transient("20n", LATE_STOP_US, "200n", POINTS_LATE)}
let isink = i(vsink)
let output = v(vout)
let drain = v(d)
let gate = v(g)
let vref = v(xcore.vref)
wrdata late.txt isink output drain gate vref
.endc
"""
    bench.run(corner, "startup_late",
              bench.compose(corner, "* startup_late", body, upper=("mvx_ota", "mvx_core")))
    data = bench.table(corner, "late.txt")
    time, drain = data["time"], data["drain"]

    # The sink must still be off once START has ended, or the case proves
    # nothing. START's own edges couple nearly 1 uA into the ammeter.
    holding = (time > (START_US + 1.5) * 1e-6) & (time < LATE_RELEASE_US * 1e-6)
    if np.max(np.abs(data["isink"][holding])) > 0.01 * current:
        raise bench.BenchError("the sink drew current while the reference was held")

    # Recovered: the settled sink current, with D back at VREF
    tail = time > (LATE_STOP_US - LATE_TAIL_US) * 1e-6
    final = float(np.mean(data["output"][tail]))
    sink_error = abs(float(np.mean(data["isink"][tail])) - current)
    drain_error = abs(float(np.mean(drain[tail] - data["vref"][tail])))
    if sink_error > 0.01 * current or drain_error > 0.01:
        raise bench.BenchError(
            f"loop still held {LATE_STOP_US - LATE_RELEASE_US:g} us after the reference was let go:"
            f" D = {drain[-1]:.3f} V, G = {data['gate'][-1]:.3f} V, sink {1e6 * data['isink'][-1]:.3f} uA")
    if np.ptp(data["output"][tail]) > 1e-3:
        raise bench.BenchError(f"VOUT still moves in the last {LATE_TAIL_US:g} us of the late start")

    window = time > LATE_RELEASE_US * 1e-6
    settle = bench.settle_time(time[window], data["output"][window], LATE_RELEASE_US * 1e-6,
                               (final, 1e-3))

    # Time from the first to the last sample with D below half VDDA
    low = np.nonzero(window & (drain < 0.5 * corner.vdda))[0]
    held = time[low[-1]] - time[low[0]] if len(low) else 0.0
    return settle, held


def measure(corner):
    # A reference that never starts, or has not settled by a window's end,
    # is a start-up that fails, not a bench that cannot run: start_us is
    # then the window's length, a lower bound of the start time, and the
    # cases that need a running reference are not run.
    try:
        cold, restart, switches = start_and_restart(corner)
        recovery, switches_disturbed = disturbed(corner)
    except NotStarted as stop:
        print(f"startup: {stop}; start_us is the window's length, a lower bound,"
              " and the late-sink case is not run", file=sys.stderr)
        bench.emit("start_us", stop.window_us)
        bench.emit("started", 0)
        return
    late = late_sink(corner, cold[1])

    # RUN_H must rise exactly once in each start: the cold one, the restart
    # and the restart after the disturbance
    counts = switches + [switches_disturbed]
    bench.emit("start_us", 1e6 * max(cold[0], restart[0], recovery[0]))
    bench.emit("started", 1)
    bench.emit("run_h_rises", worst_count(counts))
    bench.emit("run_h_rises_cold", counts[0])
    bench.emit("run_h_rises_restart", counts[1])
    bench.emit("run_h_rises_disturbed", counts[2])
    bench.emit("start_cold_us", 1e6 * cold[0])
    bench.emit("start_restart_us", 1e6 * restart[0])
    bench.emit("start_disturbed_us", 1e6 * recovery[0])
    bench.emit("isink_ua", 1e6 * cold[1])
    bench.emit("late_sink_us", 1e6 * late[0])
    bench.emit("late_sink_held_us", 1e6 * late[1])


if __name__ == "__main__":
    bench.main(measure)

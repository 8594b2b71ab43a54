#----------------------------------------------------------------------
# startup.py  reference start, restart and recovery from a disturbance
#----------------------------------------------------------------------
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


def settled(time, current, begin_us, end_us):
    """Time from begin_us to within 1 % of the mean of the window's last 8 us."""
    window = (time > begin_us * 1e-6) & (time < end_us * 1e-6)
    tail = (time > (end_us - 8.0) * 1e-6) & (time <= end_us * 1e-6)
    final = float(np.mean(current[tail]))
    if final < 1e-7:
        raise bench.BenchError(f"reference did not start after {begin_us} us")
    return bench.settle_time(time[window], current[window], begin_us * 1e-6,
                             (final, 0.01 * final)), final


def start_and_restart(corner):
    body = f"""
.param vdd={corner.vdda} vdd_dig={corner.vdd}
{bench.core_fixture(start_us=START_US, restart_us=RESTART_US)}
.control
set wr_singlescale
set wr_vecnames
save i(vsink)
tran 20n {STOP_US}u 0 200n
let isink = i(vsink)
wrdata startup.txt isink
.endc
"""
    bench.run(corner, "startup", bench.compose(corner, "* startup", body, upper=("mvx_ota", "mvx_core")))
    data = bench.table(corner, "startup.txt")
    time, current = data["time"], data["isink"]
    cold = settled(time, current, START_US, RESTART_US - 2.0)
    restart = settled(time, current, RESTART_US + START_US - bench.RELEASE_US, STOP_US)
    return cold, restart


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
save i(vsink) v(xcore.gc)
tran 20n {DISTURB_STOP_US}u 0 200n
let isink = i(vsink)
let gate = v(xcore.gc)
wrdata disturbed.txt isink gate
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
    return settled(time, current, release_us, DISTURB_STOP_US)


def measure(corner):
    cold, restart = start_and_restart(corner)
    recovery = disturbed(corner)

    bench.emit("start_us", 1e6 * max(cold[0], restart[0], recovery[0]))
    bench.emit("start_cold_us", 1e6 * cold[0])
    bench.emit("start_restart_us", 1e6 * restart[0])
    bench.emit("start_disturbed_us", 1e6 * recovery[0])
    bench.emit("isink_ua", 1e6 * cold[1])


if __name__ == "__main__":
    bench.main(measure)

#----------------------------------------------------------------------
# startup.py  reference start from power-down and after a restart
#----------------------------------------------------------------------
import numpy as np

import mvxbench as bench

START_US = 4.0
RESTART_US = 52.0
STOP_US = 110.0


def measure(corner):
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

    first = (time > START_US * 1e-6) & (time < (RESTART_US - 2.0) * 1e-6)
    second = time > (RESTART_US + 2.0) * 1e-6
    results = []
    for window, begin_us, end_us in ((first, START_US, RESTART_US - 2.0),
                                     (second, RESTART_US + 2.0, STOP_US)):
        tail = (time > (end_us - 8.0) * 1e-6) & (time <= end_us * 1e-6)
        final = float(np.mean(current[tail]))
        if final < 1e-7:
            raise bench.BenchError(f"reference did not start after {begin_us} us")
        results.append((bench.settle_time(time[window], current[window], begin_us * 1e-6,
                                          (final, 0.01 * final)), final))

    bench.emit("start_us", 1e6 * max(result[0] for result in results))
    bench.emit("start_cold_us", 1e6 * results[0][0])
    bench.emit("start_restart_us", 1e6 * results[1][0])
    bench.emit("isink_ua", 1e6 * results[0][1])


if __name__ == "__main__":
    bench.main(measure)

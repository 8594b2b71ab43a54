#----------------------------------------------------------------------
# vddup.py  VDDA current as VDD comes up and the shifters are freed
#----------------------------------------------------------------------
import numpy as np

import mvxbench as bench

STOP_US = 25.0
STEP_NS = 0.5

# Point budget of the run, about three times a clean run's points (50054
# at tt, make sim on this release)
POINTS = 150000

# Every high trim bit flips one more latch, so code 63 is the worst
CODE = 63


def measure(corner):
    body = f"""
.param vdd={corner.vdda} vdd_dig={corner.vdd}
{bench.macro_fixture(corner, code=CODE)}
.control
set wr_singlescale
set wr_vecnames
save i(vdda) v(xdut.vddok)
{bench.transient("0.1n", STOP_US, f"{STEP_NS}n", POINTS)}
let idda = -i(vdda)
wrdata vddup.txt idda v(xdut.vddok)
.endc
"""
    bench.run(corner, "vddup", bench.compose(corner, "* vddup", body))
    data = bench.table(corner, "vddup.txt")
    time, idda, vddok = data["time"], data["idda"], data["v(xdut.vddok)"]

    # The detector frees the shifters once VDD is up, after the VDDA ramp
    rise = np.nonzero((vddok > corner.vdda / 2) & (time > 1e-6 * bench.VDDA_RAMP_US))[0]
    if len(rise) == 0:
        raise bench.BenchError("VDDOK_H never rises")
    freed = time[rise[0]]
    settled = (time > 1e-6 * (STOP_US - 2)) & (time < 1e-6 * STOP_US)
    base = float(np.mean(idda[settled]))
    excess = np.clip(idda - base, 0, None)

    near = (time > freed - 50e-9) & (time < freed + 50e-9)
    wide = (time > freed - 1e-6) & (time < freed + 1e-6)
    bench.emit("peak_ua", 1e6 * float(np.max(idda[wide])))
    bench.emit("charge_100ns_pc", 1e12 * np.trapezoid(excess[near], time[near]))
    bench.emit("charge_2us_pc", 1e12 * np.trapezoid(excess[wide], time[wide]))
    bench.emit("vddok_rise_us", 1e6 * freed)


if __name__ == "__main__":
    bench.main(measure)

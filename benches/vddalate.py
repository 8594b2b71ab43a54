#----------------------------------------------------------------------
# vddalate.py  VDDA arriving after EN, READY against the settled VOUT
#----------------------------------------------------------------------

import numpy as np

import mvxbench as bench
import wakeup

#------------------------------------------------------------------ timeline, us
EN_RISE = wakeup.EN_RISE
RAMP_US = 10.0
HOLD = 100.0

# Point budget of a run, about three times a clean run's points (11309 at
# most over the corners, sign-off run of commit ac7c965)
POINTS = 35000

# VDDA's 10 us ramp ends 15 us after EN, or about 10 us before READY
# would rise with VDDA up from the start
RAMP_ENDS = (("early", 15.0), ("late", 35.0))


def one_run(corner, label, ramp_end):
    end = EN_RISE + ramp_end
    en_fall = end + 60.0 + 43.0 + HOLD + 10.0
    stop = en_fall + 5.0
    body = wakeup.deck(corner, 32, en_fall=en_fall, vdd_down=stop + 100.0,
                       vdda_ramp=(end - RAMP_US, end)) + f"""
.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vdda) v(en) v(ready) v(start) v(aok)
{bench.transient("50n", stop, "200n", POINTS)}
wrdata vddalate_{label}.txt v(vout) v(vdda) v(en) v(ready) v(start) v(aok)
.endc
"""
    bench.run(corner, f"vddalate_{label}", bench.compose(corner, f"* vddalate {label}", body))
    data = bench.table(corner, f"vddalate_{label}.txt")
    time, vout = data["time"], data["v(vout)"]
    half = corner.vdd / 2

    t_en = wakeup.crossing(time, data["v(en)"], half, 1e-6 * (EN_RISE - 1))
    t_ready = wakeup.crossing(time, data["v(ready)"], half, t_en)
    if t_ready + 1e-6 * HOLD > 1e-6 * en_fall:
        raise bench.BenchError("EN falls before the 100 us hold after READY ends")

    # READY must not rise while VDDA is still below its range
    vdda_at_ready = float(np.interp(t_ready, time, data["v(vdda)"]))
    if vdda_at_ready < corner.vdda - 0.01:
        raise bench.BenchError(f"READY rose with VDDA at {vdda_at_ready:.3f} V")

    end_hold = t_ready + 1e-6 * HOLD
    final = wakeup.average(time, vout, end_hold - 10e-6, end_hold)
    reading = (time >= t_en) & (time <= end_hold)
    t_settle = bench.settle_time(time[reading], vout[reading], t_en, (final, 1e-3))
    return {
        "ready_error_mv": 1e3 * abs(float(np.interp(t_ready, time, vout)) - final),
        "ready_margin_us": 1e6 * (t_ready - t_en - t_settle),
        "t_ready_us": 1e6 * (t_ready - t_en),
        "t_settle_us": 1e6 * t_settle,
    }


def measure(corner):
    wakeup.sequencer(corner)

    runs = {label: one_run(corner, label, ramp_end) for label, ramp_end in RAMP_ENDS}
    bench.emit("ready_error_mv", max(run["ready_error_mv"] for run in runs.values()))
    bench.emit("ready_margin_us", min(run["ready_margin_us"] for run in runs.values()))
    bench.emit_runs(runs)


if __name__ == "__main__":
    bench.main(measure)

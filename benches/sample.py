#----------------------------------------------------------------------
# sample.py  ADC sampling kick on VOUT after READY
#----------------------------------------------------------------------
import numpy as np

import mvxbench as bench

#------------------------------------------------------------------ timeline, us
RELEASE = bench.RELEASE_US
START = bench.START_US
READY = RELEASE + 42.0
KICK = READY + 1.0
STOP = KICK + 40.0
BAND = 1e-3


def kick_run(corner, label, precharge):
    """The ADC's 2 pF, held at the precharge level, closes onto VOUT at KICK.

    The sampling switch is 1 kOhm. The precharge switch opens 10 ns before.
    """
    body = f"""
.param vdd={corner.vdda} vdd_dig={corner.vdd}
{bench.core_fixture(release_us=RELEASE, start_us=START, load=False)}

*------------------------------------------------------------------ ADC input
vsample sample_ctl 0 pwl(0 0 {KICK}u 0 {KICK + 0.005}u 1)
vhold   hold_ctl   0 pwl(0 1 {KICK - 0.015}u 1 {KICK - 0.01}u 0)
ssample vout top sample_ctl 0 adc_switch
shold   top  {precharge} hold_ctl 0 precharge_switch
xsample top 0 cap_cmim w=36.5u l=36.5u
.model adc_switch       sw vt=0.5 vh=0 ron=1k  roff=1e12
.model precharge_switch sw vt=0.5 vh=0 ron=100 roff=1e12

.control
set wr_singlescale
set wr_vecnames
save v(vout) i(vsink)
tran 20n {STOP}u 0 100n
let isink = i(vsink)
wrdata sample_{label}.txt v(vout) isink
.endc
"""
    bench.run(corner, f"sample_{label}", bench.compose(corner, f"* sample {label}", body,
                                                        upper=("mvx_ota", "mvx_core")))
    data = bench.table(corner, f"sample_{label}.txt")
    return figures(data, rising=(precharge != "0"))


def figures(data, rising):
    time, vout, isink = data["time"], data["v(vout)"], data["isink"]
    before = (time >= (KICK - 1.0) * 1e-6) & (time < KICK * 1e-6)
    after = time >= KICK * 1e-6
    if np.count_nonzero(before) < 5:
        raise bench.BenchError("too few points before the kick")
    level = float(np.mean(vout[before]))
    current = float(np.mean(isink[before]))
    if current < 1e-8:
        raise bench.BenchError("sink is off before the kick")

    recovery = bench.settle_time(time[after], vout[after], KICK * 1e-6, (level, BAND))

    # The kick pushes VOUT towards the precharge level; overshoot is the
    # excursion past the old level in the other direction
    excursion = vout[after] - level
    overshoot = -np.min(excursion) if rising else np.max(excursion)
    dip = np.max(excursion) if rising else -np.min(excursion)
    disturbance = np.max(np.abs(isink[after] - current)) / current
    return {"recovery_us": 1e6 * recovery, "overshoot_mv": 1e3 * max(overshoot, 0.0),
            "kick_mv": 1e3 * dip, "excursion_mv": 1e3 * np.max(np.abs(excursion)),
            "isink_ua": 1e6 * current, "isink_change_pct": 100 * disturbance}


def measure(corner):
    runs = {"vss": kick_run(corner, "vss", "0"), "vdda": kick_run(corner, "vdda", "vdda")}
    bench.emit("recovery_us", max(run["recovery_us"] for run in runs.values()))
    bench.emit("overshoot_mv", max(run["overshoot_mv"] for run in runs.values()))
    bench.emit("excursion_mv", max(run["excursion_mv"] for run in runs.values()))
    bench.emit("isink_change_pct", max(run["isink_change_pct"] for run in runs.values()))
    bench.emit_runs(runs)


if __name__ == "__main__":
    bench.main(measure)

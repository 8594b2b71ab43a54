#----------------------------------------------------------------------
# sample.py  ADC sampling kick on VOUT, one CLK cycle after READY
#----------------------------------------------------------------------
import numpy as np

import mvxbench as bench
import wakeup

#------------------------------------------------------------------ timeline, us
# The sequencer gives READY about 48 us after EN; the ADC samples on the
# next CLK rise, and the run ends 40 us after the latest kick expected
STOP = wakeup.EN_RISE + 48.0 + 12.0 + 40.0
BAND = 1e-3

# Point budget of a run, about three times a clean run's points (6965
# at tt, signoff sim of this release)
POINTS = 25000


def kick_run(corner, label, precharge):
    """The ADC's 2 pF, held at the precharge level, closes onto VOUT.

    The whole macro runs with its sequencer, as bench wakeup has it, and
    VOUT carries no ADC capacitor of its own. A flop clocked by CLK takes
    READY, so the kick comes on the first CLK rise after READY rises, as
    the datasheet's timing asks of the ADC. The precharge switch (100 Ohm)
    opens about 15 ns before the sampling switch (1 kOhm) closes.
    """
    body = wakeup.deck(corner, 32, en_fall=STOP + 10.0, vdd_down=STOP + 50.0, load=False) + f"""
*------------------------------------------------------------------ ADC input
akick   ready_d clk_d null null kick_d kickb_d kick_flop
asample [kick_d]  [sample_ctl] sample_drive
ahold   [kickb_d] [hold_ctl]   hold_drive
.model kick_flop    d_dff clk_delay=100p
.model sample_drive dac_bridge out_low=0 out_high=1 t_rise=30n t_fall=30n
.model hold_drive   dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
ssample vout top sample_ctl 0 adc_switch
shold   top  {precharge} hold_ctl 0 precharge_switch
xsample top 0 cap_cmim w=36.5u l=36.5u
.model adc_switch       sw vt=0.5 vh=0 ron=1k  roff=1e12
.model precharge_switch sw vt=0.5 vh=0 ron=100 roff=1e12

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(ready) v(sample_ctl) {bench.SINK}
{bench.transient("20n", STOP, "100n", POINTS)}
let isink = {bench.SINK}
wrdata sample_{label}.txt v(vout) v(ready) v(sample_ctl) isink
.endc
"""
    bench.run(corner, f"sample_{label}", bench.compose(corner, f"* sample {label}", body))
    data = bench.table(corner, f"sample_{label}.txt")
    return figures(corner, data, rising=(precharge != "0"))


def figures(corner, data, rising):
    time, vout, isink = data["time"], data["v(vout)"], data["isink"]
    half = corner.vdd / 2
    t_en = 1e-6 * wakeup.EN_RISE
    t_ready = wakeup.crossing(time, data["v(ready)"], half, t_en)
    t_kick = wakeup.crossing(time, data["v(sample_ctl)"], 0.5, t_ready)
    if time[-1] - t_kick < 30e-6:
        raise bench.BenchError(f"the kick came {1e6 * (t_kick - t_ready):.3g} us after READY,"
                               " too late for the run's end")

    before = (time >= t_kick - 0.5e-6) & (time < t_kick - 0.05e-6)
    after = time >= t_kick
    if np.count_nonzero(before) < 5:
        raise bench.BenchError("too few points before the kick")
    level = float(np.mean(vout[before]))
    current = float(np.mean(isink[before]))
    if current < 1e-8:
        raise bench.BenchError("sink is off before the kick")

    recovery = bench.settle_time(time[after], vout[after], t_kick, (level, BAND))

    # The kick pushes VOUT towards the precharge level; overshoot is the
    # excursion past the old level in the other direction
    excursion = vout[after] - level
    overshoot = -np.min(excursion) if rising else np.max(excursion)
    dip = np.max(excursion) if rising else -np.min(excursion)
    disturbance = np.max(np.abs(isink[after] - current)) / current
    return {"recovery_us": 1e6 * recovery, "overshoot_mv": 1e3 * max(overshoot, 0.0),
            "kick_mv": 1e3 * dip, "excursion_mv": 1e3 * np.max(np.abs(excursion)),
            "isink_ua": 1e6 * current, "isink_change_pct": 100 * disturbance,
            "ready_us": 1e6 * (t_ready - t_en), "kick_after_ready_us": 1e6 * (t_kick - t_ready)}


def measure(corner):
    wakeup.sequencer(corner)
    runs = {"vss": kick_run(corner, "vss", "0"), "vdda": kick_run(corner, "vdda", "vdda")}
    bench.emit("recovery_us", max(run["recovery_us"] for run in runs.values()))
    bench.emit("overshoot_mv", max(run["overshoot_mv"] for run in runs.values()))
    bench.emit("excursion_mv", max(run["excursion_mv"] for run in runs.values()))
    bench.emit("isink_change_pct", max(run["isink_change_pct"] for run in runs.values()))
    bench.emit("kick_after_ready_us", max(run["kick_after_ready_us"] for run in runs.values()))
    bench.emit_runs(runs)


if __name__ == "__main__":
    bench.main(measure)

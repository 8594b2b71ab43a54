#----------------------------------------------------------------------
# vddloss.py  whole macro, VDD lost while released and in power-down
#----------------------------------------------------------------------
import re

import numpy as np

import mvxbench as bench
import wakeup

#------------------------------------------------------------------ timeline, us
VDD_DOWN = 160.0
STOP = 200.0
VDD_LOW = 1.08
GROUNDED = 1e-3
WINDOW = 50e-9
GRID = 5e-9

SENSOR = ("vs", "vd", "vg")

#------------------------------------------------------------------ power-down case, us
PD_VDD_DOWN = 100.0
PD_VDD_FALL = 5.0
PD_STOP = 800.0
PD_SKIP = 5.0
PD_SPAN = 300.0
PD_WINDOW = 50.0
PD_GRID = 0.5
PD_QUIET = 20.0
PD_SETTLE = 50.0

# Point budgets, about three times a clean run's points (6854 and 5901 at
# most over the corners, sign-off run of commit ac7c965)
POINTS = 20000
POINTS_PD = 20000


def one_run(corner, label, vfbo, code):
    alter = "" if vfbo is None else f"alterparam sg13g2_hv_pmos_vfbo = {vfbo}\nreset\n"
    body = wakeup.deck(corner, code, en_fall=STOP + 100.0, vdd_down=VDD_DOWN) + f"""
.control
{alter}set wr_singlescale
set wr_vecnames
save v(vdda) v(vdd) v(en) v(ready) v(xdut.vddok) v(xdut.xcore.s) v(xdut.d) v(xdut.g) i(vdda)
{bench.transient("50n", STOP, "200n", POINTS)}
let idda = -i(vdda)
let vs = v(xdut.xcore.s)
let vd = v(xdut.d)
let vg = v(xdut.g)
let vddok = v(xdut.vddok)
wrdata vddloss_{label}.txt v(vdda) v(vdd) v(en) v(ready) vddok vs vd vg idda
.endc
"""
    bench.run(corner, f"vddloss_{label}", bench.compose(corner, f"* vddloss {label}", body))
    return figures(corner, bench.table(corner, f"vddloss_{label}.txt"))


def falling(time, signal, level, after):
    return wakeup.crossing(time, -signal, -level, after)


def moving_peak(time, signal, begin, end, window=WINDOW, grid_step=GRID):
    """Peak of a window-long moving average, the windows ending between begin and end."""
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (signal[1:] + signal[:-1]) * np.diff(time))))
    grid = np.arange(begin, end + grid_step, grid_step)
    if len(grid) < 2:
        raise bench.BenchError("loss interval too short")
    mean = (np.interp(grid, time, charge) - np.interp(grid - window, time, charge)) / window
    return float(np.max(mean))


def grounded(time, data, after):
    """Time at which every sensor terminal is last below 1 mV."""
    sensor = np.max(np.abs(np.vstack([data[node] for node in SENSOR])), axis=0)
    above = np.nonzero((time >= after) & (sensor >= GROUNDED))[0]
    if len(above) == 0 or above[-1] + 1 >= len(time):
        raise bench.BenchError("sensor not grounded before the run ends")
    k = above[-1]
    fraction = (sensor[k] - GROUNDED) / (sensor[k] - sensor[k + 1])
    return time[k] + fraction * (time[k + 1] - time[k])


def figures(corner, data):
    time = data["time"]
    vdda, vdd, vddok, idda = data["v(vdda)"], data["v(vdd)"], data["vddok"], data["idda"]
    t_en = wakeup.crossing(time, data["v(en)"], corner.vdd / 2, 1e-6 * (wakeup.EN_RISE - 1))
    t_ready = wakeup.crossing(time, data["v(ready)"], corner.vdd / 2, t_en)
    if t_ready + 10e-6 > 1e-6 * VDD_DOWN:
        raise bench.BenchError("READY rises less than 10 us before VDD falls")

    # Loss: VDD below its range until every sensor terminal is grounded
    t_loss = falling(time, vdd, VDD_LOW, 1e-6 * (VDD_DOWN - 1))
    at_loss = np.interp(t_loss, time, data["vs"]) / np.interp(t_loss, time, vdda)
    if at_loss < 0.5:
        raise bench.BenchError("sensor source not released when VDD falls")
    t_grounded = grounded(time, data, t_loss)
    t_vddok = falling(time, vddok, corner.vdda / 2, t_loss - 1e-6)

    # VDDOK_H must rise once at power-up and fall once at the loss
    level = vddok > corner.vdda / 2
    edges = np.count_nonzero(level[1:] != level[:-1])

    return {
        "vdd_loss_us": 1e6 * (t_grounded - t_loss),
        "idda_loss_peak_ua": 1e6 * moving_peak(time, idda, t_loss, t_grounded),
        "idda_crossing_peak_ua": 1e6 * moving_peak(time, idda, t_loss, t_vddok - WINDOW),
        "vddok_fall_us": 1e6 * (t_vddok - t_loss),
        "vdd_at_trip_v": float(np.interp(t_vddok, time, vdd)),
        "idda_active_ua": 1e6 * wakeup.average(time, idda, 1e-6 * (VDD_DOWN - 10), 1e-6 * VDD_DOWN),
        "idda_after_na": 1e9 * wakeup.average(time, idda, 1e-6 * (STOP - 10), 1e-6 * STOP),
        "vddok_edges": float(edges),
    }


#----------------------------------------------------------------------
# VDD lost in power-down
#----------------------------------------------------------------------

def en_held_low(deck):
    """The wake-up deck with its EN source tied low, so RELEASE never rises."""
    text, count = re.subn(r"^ven en_src 0 pwl\(.*$", "ven en_src 0 0", deck, flags=re.M)
    if count != 1:
        raise bench.BenchError("EN source not found in the wake-up deck")
    return text


def pd_run(corner, label, vfbo, code):
    alter = "" if vfbo is None else f"alterparam sg13g2_hv_pmos_vfbo = {vfbo}\nreset\n"

    body = en_held_low(wakeup.deck(corner, code, en_fall=PD_STOP + 100.0, vdd_down=PD_VDD_DOWN)) + f"""
.control
{alter}set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(release) v(xdut.vddok) i(vdda)
{bench.transient("50n", PD_STOP, "200n", POINTS_PD)}
let idda = -i(vdda)
let vddok = v(xdut.vddok)
wrdata vddloss_pd_{label}.txt v(vdd) v(en) v(release) vddok idda
.endc
"""
    bench.run(corner, f"vddloss_pd_{label}", bench.compose(corner, f"* vddloss pd {label}", body))
    return pd_figures(corner, bench.table(corner, f"vddloss_pd_{label}.txt"))


def pd_figures(corner, data):
    time, idda, vddok = data["time"], data["idda"], data["vddok"]
    if np.max(data["v(en)"]) > corner.vdd / 2 or np.max(data["v(release)"]) > corner.vdd / 2:
        raise bench.BenchError("EN or RELEASE rose in the power-down case")

    # VDDOK_H high before the loss, low well before the quiet window
    before = (time > 1e-6 * (PD_VDD_DOWN - 10)) & (time < 1e-6 * PD_VDD_DOWN)
    if np.min(vddok[before]) < corner.vdda / 2:
        raise bench.BenchError("VDDOK_H not high before VDD falls in power-down")
    t_vddok = falling(time, vddok, corner.vdda / 2, 1e-6 * PD_VDD_DOWN)
    quiet = 1e-6 * (PD_STOP - PD_QUIET)
    if t_vddok + 1e-6 * PD_SETTLE > quiet:
        raise bench.BenchError("VDDOK_H falls too late in the power-down case")

    # 50 us windows from PD_SKIP after VDD is off to the run's end
    begin = 1e-6 * (PD_VDD_DOWN + PD_VDD_FALL + PD_SKIP)
    if 1e-6 * PD_STOP - begin < 1e-6 * PD_SPAN:
        raise bench.BenchError("power-down loss interval shorter than 300 us")
    peak = moving_peak(time, idda, begin + 1e-6 * PD_WINDOW, 1e-6 * PD_STOP,
                       window=1e-6 * PD_WINDOW, grid_step=1e-6 * PD_GRID)

    # Charge above the quiescent current of the run's end, from VDD's fall
    quiescent = wakeup.average(time, idda, quiet, 1e-6 * PD_STOP)
    after = time >= 1e-6 * PD_VDD_DOWN
    charge = np.trapezoid(idda[after] - quiescent, time[after])
    return {"idda_pd_vdd_loss_na": 1e9 * peak, "pd_vdd_loss_charge_pc": 1e12 * charge}


def measure(corner, code=32):
    wakeup.sequencer(corner)

    runs = {"fresh": one_run(corner, "fresh", None, code),
            "dosed": one_run(corner, "dosed", bench.VFBO_SHIFTED, code)}
    pd_runs = {"fresh": pd_run(corner, "fresh", None, code),
               "dosed": pd_run(corner, "dosed", bench.VFBO_SHIFTED, code)}

    # Worst of both threshold states
    for name in ("vdd_loss_us", "idda_loss_peak_ua", "idda_crossing_peak_ua", "vddok_fall_us",
                 "idda_after_na", "vddok_edges"):
        bench.emit(name, max(run[name] for run in runs.values()))
    for name in ("idda_pd_vdd_loss_na", "pd_vdd_loss_charge_pc"):
        bench.emit(name, max(run[name] for run in pd_runs.values()))
    bench.emit_runs(runs)
    bench.emit_runs(pd_runs)


if __name__ == "__main__":
    bench.main(measure)

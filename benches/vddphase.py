#----------------------------------------------------------------------
# vddphase.py  whole macro, VDD lost in each phase of a reading
#----------------------------------------------------------------------

import numpy as np

import mvxbench as bench
import vddloss
import wakeup

#------------------------------------------------------------------ timeline, us
REFERENCE_STOP = wakeup.EN_FALL - 10.0
LOSS_DELAY = 0.5
AFTER = vddloss.STOP - vddloss.VDD_DOWN
PD_AFTER = vddloss.PD_STOP - vddloss.PD_VDD_DOWN
PD_SETTLE = vddloss.PD_SETTLE
SHORT_WINDOW = 50e-9
LONG_WINDOW = 1e-6

# Point budgets: the reference reading as bench wakeup's run, a loss as
# bench vddloss's runs
POINTS_REFERENCE = wakeup.POINTS
POINTS_LOSS = vddloss.POINTS

# Each phase with the edge that opens it and the levels of RELEASE, START
# and READY within it. The wake-up deck stops CLK as VDD starts to fall, so
# the sequencer stays in the phase that the loss meets, and VDD falls half
# a cycle after that edge. The power-down case holds EN low and loses VDD
# where EN rose in the reference run.
PHASES = (("powerdown", "en",        (0, 0, 0)),
          ("released",  "release",   (1, 0, 0)),
          ("start",     "start",     (1, 1, 0)),
          ("settling",  "start_end", (1, 0, 0)),
          ("ready",     "ready",     (1, 0, 1)))
PINS = ("release", "start", "ready")


def reference_run(corner, code):
    """A reading with no loss, for the edges that open each phase."""
    body = wakeup.deck(corner, code) + f"""
.control
set wr_singlescale
set wr_vecnames
save v(en) v(release) v(start) v(ready) i(vdda)
{bench.transient("50n", REFERENCE_STOP, "200n", POINTS_REFERENCE)}
let idda = -i(vdda)
wrdata vddphase_reference.txt v(en) v(release) v(start) v(ready) idda
.endc
"""
    bench.run(corner, "vddphase_reference", bench.compose(corner, "* vddphase reference", body))
    return edges(corner, bench.table(corner, "vddphase_reference.txt"))


def edges(corner, data):
    time = data["time"]
    half = corner.vdd / 2
    found = {"en": wakeup.crossing(time, data["v(en)"], half, 1e-6 * (wakeup.EN_RISE - 1))}
    found["release"] = wakeup.crossing(time, data["v(release)"], half, found["en"])
    found["start"] = wakeup.crossing(time, data["v(start)"], half, found["release"])
    found["start_end"] = vddloss.falling(time, data["v(start)"], half, found["start"])
    found["ready"] = wakeup.crossing(time, data["v(ready)"], half, found["start_end"])
    reading = vddloss.moving_peak(time, data["idda"], found["release"] + LONG_WINDOW, found["ready"],
                                  window=LONG_WINDOW)
    return found, reading


def loss_run(corner, label, levels, down, code):
    powerdown = label == "powerdown"
    stop = down + (PD_AFTER if powerdown else AFTER)
    deck = wakeup.deck(corner, code, en_fall=stop + 100.0, vdd_down=down)
    if powerdown:
        deck = vddloss.en_held_low(deck)
    body = deck + f"""
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(release) v(start) v(ready) v(xdut.vddok) v(xdut.xcore.s) v(xdut.d) v(xdut.g) i(vdda)
{bench.transient("50n", stop, "200n", POINTS_LOSS)}
let idda = -i(vdda)
let vs = v(xdut.xcore.s)
let vd = v(xdut.d)
let vg = v(xdut.g)
let vddok = v(xdut.vddok)
wrdata vddphase_{label}.txt v(vdd) v(release) v(start) v(ready) vddok vs vd vg idda
.endc
"""
    bench.run(corner, f"vddphase_{label}", bench.compose(corner, f"* vddphase {label}", body))
    return loss_figures(corner, bench.table(corner, f"vddphase_{label}.txt"), down, levels, powerdown)


def loss_figures(corner, data, down, levels, powerdown):
    time, vdd, idda = data["time"], data["v(vdd)"], data["idda"]
    half = corner.vdd / 2
    t_loss = vddloss.falling(time, vdd, vddloss.VDD_LOW, 1e-6 * (down - 1))

    # The phase must hold from the loss on, with no pin rising after it
    held = tuple(int(np.interp(t_loss, time, data[f"v({pin})"]) > half) for pin in PINS)
    if held != levels:
        raise bench.BenchError(f"RELEASE, START and READY at {held} as VDD falls, not {levels}")
    later = time > t_loss
    for pin, level in zip(PINS, levels):
        if not level and np.max(data[f"v({pin})"][later]) > half:
            raise bench.BenchError(f"{pin.upper()} rises after VDD falls")

    t_vddok = vddloss.falling(time, data["vddok"], corner.vdda / 2, t_loss - 1e-6)
    if powerdown:
        sensor = np.max(np.abs(np.vstack([data[node] for node in vddloss.SENSOR])), axis=0)
        if np.max(sensor[time > 1e-6 * bench.VDDA_RAMP_US]) >= vddloss.GROUNDED:
            raise bench.BenchError("sensor leaves VSS in power-down")
        if t_vddok + 1e-6 * PD_SETTLE > time[-1]:
            raise bench.BenchError("VDDOK_H falls too late in the power-down case")
        t_grounded = t_loss
    else:
        t_grounded = vddloss.grounded(time, data, t_loss)

    return {
        "vdd_loss_us": 1e6 * (t_grounded - t_loss),
        "vddok_fall_us": 1e6 * (t_vddok - t_loss),
        "idda_50ns_ua": 1e6 * vddloss.moving_peak(time, idda, t_loss + SHORT_WINDOW, time[-1],
                                                  window=SHORT_WINDOW),
        "idda_1us_ua": 1e6 * vddloss.moving_peak(time, idda, t_loss + LONG_WINDOW, time[-1],
                                                 window=LONG_WINDOW),
    }


def measure(corner, code=32):
    wakeup.sequencer(corner)

    found, reading = reference_run(corner, code)
    runs = {label: loss_run(corner, label, levels, 1e6 * found[edge] + LOSS_DELAY, code)
            for label, edge, levels in PHASES}

    for name in ("vdd_loss_us", "vddok_fall_us", "idda_50ns_ua", "idda_1us_ua"):
        bench.emit(name, max(run[name] for run in runs.values()))
    bench.emit("idda_1us_reading_ua", 1e6 * reading)
    bench.emit_runs(runs)


if __name__ == "__main__":
    bench.main(measure)

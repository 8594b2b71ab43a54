#----------------------------------------------------------------------
# wakeup.py  whole macro with its sequencer, power-down to reading
#----------------------------------------------------------------------
import os
import shutil

import numpy as np

import mvxbench as bench

#------------------------------------------------------------------ timeline, us
VDDA_UP = 0.0
VDD_UP = 40.0
EN_RISE = 80.3
EN_FALL = 250.0
VDD_DOWN = 295.0
STOP = 330.0
HOLD = 100.0

# CLK: rising edges from CLK_FIRST_US, one each CLK_PERIOD_US
CLK_FIRST_US = VDD_UP + 10.5
CLK_PERIOD_US = 1.0
DISCHARGE = 20.0

# Point budget of a run, about three times a clean run's points (10688 at
# most over the corners, sign-off run of commit ac7c965)
POINTS = 30000

# Power-down windows: VDD off and on before the read, on and off after it
WINDOWS = (("before_vdd_off", 20.0, 40.0), ("before_vdd_on", 55.0, 75.0),
           ("after_vdd_on", EN_FALL + DISCHARGE, EN_FALL + DISCHARGE + 20.0),
           ("after_vdd_off", VDD_DOWN + 15.0, STOP))

VVP = os.path.join(bench.ROOT, "build", "rtl", "mvx_seq.vvp")


def stdcells():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise bench.BenchError("PDK_ROOT is not set")
    path = os.path.join(kit, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                        "sg13g2_stdcell.spice")
    if not os.path.isfile(path):
        raise bench.BenchError("missing " + path)
    return path


def deck(corner, code, en_fall=EN_FALL, vdd_down=VDD_DOWN, vdda_ramp=(VDDA_UP, VDDA_UP + 10.0),
         load=True):
    """mvx_analog and the sequencer in Icarus, with 1.2 V output gates.

    With load, VOUT carries the ADC's 2 pF sampling capacitor for good.
    """
    hold = f"{vdda_ramp[0]}u 0 " if vdda_ramp[0] > 0 else ""
    adc = "xadc vout 0 cap_cmim w=36.5u l=36.5u" if load else "* VOUT carries its wire alone"
    return f"""
.param vdd={corner.vdda} vdd_dig={corner.vdd}
.include {stdcells()}

*------------------------------------------------------------------ supplies
vdda vdda 0 pwl(0 0 {hold}{vdda_ramp[1]}u {{vdd}})
vvdd vdd 0 pwl(0 0 {VDD_UP}u 0 {VDD_UP + 5}u {{vdd_dig}} {vdd_down}u {{vdd_dig}} {vdd_down + 5}u 0)

*------------------------------------------------------------------ EN, CLK and TRIM from the MCU
ven en_src 0 pwl(0 0 {EN_RISE}u 0 {EN_RISE + 0.005}u {{vdd_dig}} {en_fall}u {{vdd_dig}} {en_fall + 0.005}u 0)
ren en_src en 1k
vclk clk_src 0 pulse(0 {{vdd_dig}} {CLK_FIRST_US}u 5n 5n 495n {CLK_PERIOD_US}u {int(vdd_down - CLK_FIRST_US + 0.5)})
rclk clk_src clk 1k
{chr(10).join(f"vt{bit} trim_src{bit} 0 pwl(0 0 {VDD_UP}u 0 {VDD_UP + 5}u {'{vdd_dig}' if level else 0} {vdd_down}u {'{vdd_dig}' if level else 0} {vdd_down + 5}u 0)" + chr(10) + f"rt{bit} trim_src{bit} trim{bit} 1k" for bit, level in enumerate(bench.code_bits(code)))}

*------------------------------------------------------------------ sequencer
xaok     aok_in  aok       vdd 0 sg13g2_buf_1
ainputs [clk en aok_in] [clk_d en_d aok_d] pin_in
aseq    [clk_d en_d aok_d] [release_d start_d ready_d] seq_logic
aflops  [release_d start_d ready_d] [release_q start_q ready_q] flop_out
.model pin_in    adc_bridge in_low={{vdd_dig/2}} in_high={{vdd_dig/2}} rise_delay=10p fall_delay=10p
.model seq_logic d_cosim simulation="ivlng" sim_args=["mvx_seq.vvp"] delay=250p
.model flop_out  dac_bridge out_low=0 out_high={{vdd_dig}} t_rise=100p t_fall=100p
xrelease release release_q vdd 0 sg13g2_buf_1
xstart   start   start_q   vdd 0 sg13g2_buf_1
xready   ready   ready_q   vdd 0 sg13g2_buf_1
xwready  ready 0 cparasitic c=20f

*------------------------------------------------------------------ macro
xdut vdda vdd 0 release start trim0 trim1 trim2 trim3 trim4 trim5 vout aok mvx_analog
{adc}
"""


def one_run(corner, label, vfbo, code):
    alter = "" if vfbo is None else f"alterparam sg13g2_hv_pmos_vfbo = {vfbo}\nreset\n"
    body = deck(corner, code) + f"""
.control
{alter}set wr_singlescale
set wr_vecnames
save v(vout) v(vdda) v(en) v(ready) v(release) v(start) v(clk) v(xdut.xcore.s) v(xdut.d) v(xdut.g) v(xdut.xcore.vref) i(vdda) i(vvdd)
{bench.transient("50n", STOP, "200n", POINTS)}
let idda = -i(vdda)
let idd = -i(vvdd)
let vs = v(xdut.xcore.s)
let vd = v(xdut.d)
let vg = v(xdut.g)
let vref = v(xdut.xcore.vref)
wrdata wakeup_{label}.txt v(vout) v(vdda) v(en) v(ready) v(release) v(start) v(clk) vs vd vg vref idda idd
.endc
"""
    bench.run(corner, f"wakeup_{label}", bench.compose(corner, f"* wakeup {label}", body))
    data = bench.table(corner, f"wakeup_{label}.txt")
    fit = bench.reference_vt(corner, f"wakeup_fit_{label}", vfbo=vfbo)
    return figures(corner, data, fit.vt)


def crossing(time, signal, level, after):
    index = np.nonzero((time > after) & (signal > level))[0]
    if len(index) == 0:
        raise bench.BenchError("edge not found")
    k = index[0]
    fraction = (level - signal[k - 1]) / (signal[k] - signal[k - 1])
    return time[k - 1] + fraction * (time[k] - time[k - 1])


def average(time, signal, begin, end):
    window = (time >= begin) & (time <= end)
    if np.count_nonzero(window) < 5:
        raise bench.BenchError("window too short")
    return float(np.trapezoid(signal[window], time[window]) / (time[window][-1] - time[window][0]))


def figures(corner, data, vt):
    time = data["time"]
    vout, vdda = data["v(vout)"], data["v(vdda)"]
    half = corner.vdd / 2
    t_en = crossing(time, data["v(en)"], half, 1e-6 * (EN_RISE - 1))
    t_ready = crossing(time, data["v(ready)"], half, t_en)
    if t_ready + 1e-6 * HOLD > 1e-6 * EN_FALL:
        raise bench.BenchError("EN falls before the 100 us hold after READY ends")

    # Final value: the last 10 us of the hold after READY
    end = t_ready + 1e-6 * HOLD
    final = average(time, vout, end - 10e-6, end)
    gate_final = average(time, data["vg"], end - 10e-6, end)
    reading = (time >= t_en) & (time <= end)
    t_settle = bench.settle_time(time[reading], vout[reading], t_en, (final, 1e-3))
    t_gate = bench.settle_time(time[reading], data["vg"][reading], t_en, (gate_final, 1e-3))

    at_ready = np.interp(t_ready, time, vdda - vout)
    result = {
        "read_error_mv": 1e3 * (at_ready - vt),
        "final_error_mv": 1e3 * (average(time, vdda, end - 10e-6, end) - final - vt),
        "t_settle_us": 1e6 * t_settle,
        "t_gate_us": 1e6 * t_gate,
        "t_ready_us": 1e6 * (t_ready - t_en),
        "ready_margin_us": 1e6 * (t_ready - t_en - t_settle),
        "idda_active_ua": 1e6 * average(time, data["idda"], t_ready + 10e-6, end),
        "idd_active_ua": 1e6 * average(time, data["idd"], t_ready + 10e-6, end),
    }
    pd_vdd = []
    currents, sensor, vref = [], [], []
    for name, begin, stop in WINDOWS:
        window = (time >= 1e-6 * begin) & (time <= 1e-6 * stop)
        currents.append(average(time, data["idda"], 1e-6 * begin, 1e-6 * stop))
        sensor.append(max(np.max(np.abs(data[node][window])) for node in ("vs", "vd", "vg")))
        vref.append(np.max(np.abs(data["vref"][window])))
        result[f"idda_pd_{name}_na"] = 1e9 * currents[-1]
        pd_vdd.append(average(time, data["idd"], 1e-6 * begin, 1e-6 * stop))
    result["idda_pd_na"] = 1e9 * max(currents)
    result["idd_pd_na"] = 1e9 * max(pd_vdd)
    result["pd_sensor_mv"] = 1e3 * max(sensor)
    result["pd_vref_mv"] = 1e3 * max(vref)
    return result


def sequencer(corner):
    """The compiled sequencer, copied into the corner's folder for d_cosim."""
    if not os.path.isfile(VVP):
        raise bench.BenchError(f"missing {VVP}: run make first")
    shutil.copy(VVP, os.path.join(corner.folder, "mvx_seq.vvp"))


def measure(corner, code=32):
    sequencer(corner)

    runs = {"fresh": one_run(corner, "fresh", None, code),
            "dosed": one_run(corner, "dosed", bench.VFBO_SHIFTED, code)}

    # Worst of both threshold states
    worst = {
        "read_error_mv": max((run["read_error_mv"] for run in runs.values()), key=abs),
        "t_settle_us": max(run["t_settle_us"] for run in runs.values()),
        "ready_margin_us": min(run["ready_margin_us"] for run in runs.values()),
        "idda_active_ua": max(run["idda_active_ua"] for run in runs.values()),
        "idda_pd_na": max(run["idda_pd_na"] for run in runs.values()),
        "idd_active_ua": max(run["idd_active_ua"] for run in runs.values()),
        "idd_pd_na": max(run["idd_pd_na"] for run in runs.values()),
        "pd_sensor_mv": max(run["pd_sensor_mv"] for run in runs.values()),
        "pd_vref_mv": max(run["pd_vref_mv"] for run in runs.values()),
    }
    for name, value in worst.items():
        bench.emit(name, value)
    bench.emit_runs(runs)


if __name__ == "__main__":
    bench.main(measure)

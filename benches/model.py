#----------------------------------------------------------------------
# model.py  real-number model against the transistors over the shift
#----------------------------------------------------------------------
"""The model's parameters come from the 0 and 300 mV runs of the macro at
this corner. Six runs at other shifts, which no parameter was taken from,
are then read on the transistors and on the model in Icarus.
"""
import os
import re
import subprocess

import numpy as np

import mvxbench as bench

# Shifts of the sensor's threshold, mV
FIT_SHIFTS = (0, 300)
CHECK_SHIFTS = (25, 75, 125, 175, 225, 275)

# Power-down window of the fixture: VDD in range, RELEASE still low
PD_WINDOW_US = (20.0, 25.5)
FINAL_US = 10.0
SETTLE_BAND_V = 1e-3

MODEL = os.path.join(bench.ROOT, "model", "mvx_model.sv")
SEQUENCER = os.path.join(bench.ROOT, "rtl", "mvx_seq.sv")
TESTBENCH = os.path.join(bench.ROOT, "benches", "model_tb.sv")


def vfbo(shift_mv):
    """Flat-band factor for a shift, scaled from the 300 mV setting."""
    return 1.0 - (1.0 - bench.VFBO_SHIFTED) * shift_mv / 300.0


#----------------------------------------------------------------------
# transistors
#----------------------------------------------------------------------

def macro_run(corner, shift_mv):
    """Settled VOUT, wake-up time and VDDA currents of mvx_analog."""
    label = f"model_tran_{shift_mv}mv"
    alter = "" if shift_mv == 0 else f"alterparam sg13g2_hv_pmos_vfbo = {vfbo(shift_mv):.6f}\nreset\n"
    body = f"""
.param vdd={corner.vdda} vdd_dig={corner.vdd}
{bench.macro_fixture(corner)}
.control
{alter}set wr_singlescale
set wr_vecnames
save v(vout) i(vdda)
tran 20n {bench.SETTLED_US}u 0 200n
let idda = -i(vdda)
wrdata {label}.txt v(vout) idda
.endc
"""
    bench.run(corner, label, bench.compose(corner, f"* {label}", body))
    data = bench.table(corner, label + ".txt")
    time, vout, idda = data["time"], data["v(vout)"], data["idda"]

    end = 1e-6 * bench.SETTLED_US
    final = window_average(time, vout, end - 1e-6 * FINAL_US, end)
    released = 1e-6 * bench.RELEASE_US
    after = time >= released
    wake = bench.settle_time(time[after], vout[after], released, (final, SETTLE_BAND_V))

    fit = bench.reference_vt(corner, f"model_fit_{shift_mv}mv",
                             vfbo=None if shift_mv == 0 else vfbo(shift_mv))
    return {
        "vt": fit.vt,
        "n": fit.n,
        "vout": final,
        "wake_us": 1e6 * wake,
        "idda_active": window_average(time, idda, end - 1e-6 * FINAL_US, end),
        "idda_pd": window_average(time, idda, 1e-6 * PD_WINDOW_US[0], 1e-6 * PD_WINDOW_US[1]),
    }


def window_average(time, signal, begin, end):
    window = (time >= begin) & (time <= end)
    if np.count_nonzero(window) < 5:
        raise bench.BenchError("averaging window too short")
    return float(np.trapezoid(signal[window], time[window]) / (time[window][-1] - time[window][0]))


#----------------------------------------------------------------------
# model
#----------------------------------------------------------------------

def parameters(corner, fresh, dosed):
    gain = ((corner.vdda - dosed["vout"]) - (corner.vdda - fresh["vout"])) / (dosed["vt"] - fresh["vt"])
    return {
        "VOS_V": (corner.vdda - fresh["vout"]) - gain * fresh["vt"],
        "GAIN": gain,
        "SLOPE_N": fresh["n"],
        "TEMP_C": corner.temp,
        "T_WAKE_US": max(fresh["wake_us"], dosed["wake_us"]),
        "IDDA_ACTIVE_A": max(fresh["idda_active"], dosed["idda_active"]),
        "IDDA_PD_A": max(fresh["idda_pd"], dosed["idda_pd"]),
        "VDDA_V": corner.vdda,
        "VDD_V": corner.vdd,
    }


def compile_model(corner, params):
    """The testbench with this corner's parameters, and the command used."""
    target = os.path.join(corner.folder, "model_tb.vvp")
    command = ["iverilog", "-g2012", "-Wall", "-s", "model_tb", "-o", target]
    for name, value in params.items():
        command.append(f"-Pmodel_tb.{name}={value:.9g}")
    command += [MODEL, SEQUENCER, TESTBENCH]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise bench.BenchError("iverilog failed: " + result.stderr.strip())
    return target, command


def model_readings(corner, vvp, thresholds):
    path = os.path.join(corner.folder, "model_thresholds.txt")
    with open(path, "w") as handle:
        for vt in thresholds:
            handle.write(f"{vt:.9f}\n")
    result = subprocess.run(["vvp", "-n", vvp, f"+thresholds={path}"], cwd=corner.folder,
                            capture_output=True, text=True)
    with open(os.path.join(corner.folder, "model_tb.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "ERROR" in result.stdout:
        raise bench.BenchError(f"model run failed, see {corner.folder}/model_tb.log")
    readings = []
    for line in result.stdout.splitlines():
        match = re.match(r"^reading (\S+) (\S+) (\S+)$", line)
        if match:
            readings.append([float(value) for value in match.groups()])
    if len(readings) != len(thresholds):
        raise bench.BenchError(f"{len(readings)} model readings for {len(thresholds)} thresholds")
    for vt, at_ready, settled in readings:
        if not (np.isfinite(at_ready) and np.isfinite(settled)):
            raise bench.BenchError(f"model reading at {vt:.4f} V is unknown")
    return readings


def write_parameters(corner, params, command, fresh):
    """Parameters as model_tb takes them, the fresh |VT| and the command."""
    path = os.path.join(corner.folder, "model_params.txt")
    with open(path, "w") as handle:
        handle.write(f"# mvx_model parameters at corner {corner.name}, written by benches/model.py\n")
        for name, value in params.items():
            handle.write(f"{name:<14} = {value:.9g}\n")
        handle.write(f"# fresh |VT| of the sensor, V\nVT_FRESH_V     = {fresh['vt']:.9g}\n")
        handle.write("# compiled with\n# " + " ".join(command) + "\n")


def write_sweep(corner, fresh, runs, readings):
    """Every shift with both readings, for the datasheet's plot."""
    path = os.path.join(corner.folder, "model_sweep.txt")
    with open(path, "w") as handle:
        handle.write("shift_mv vt_v vout_transistor_v vout_model_v\n")
        for run, model in zip(runs, readings):
            handle.write(f"{1e3 * (run['vt'] - fresh['vt']):.4f} {run['vt']:.9f} {run['vout']:.9f} "
                         f"{model:.9f}\n")


#----------------------------------------------------------------------
# bench
#----------------------------------------------------------------------

def measure(corner):
    fresh, dosed = (macro_run(corner, shift) for shift in FIT_SHIFTS)
    params = parameters(corner, fresh, dosed)
    checks = [macro_run(corner, shift) for shift in CHECK_SHIFTS]

    vvp, command = compile_model(corner, params)
    write_parameters(corner, params, command, fresh)
    runs = [fresh] + checks + [dosed]
    readings = model_readings(corner, vvp, [run["vt"] for run in runs])
    write_sweep(corner, fresh, runs, [settled for _, _, settled in readings])
    readings = readings[1:-1]

    errors = []
    for shift, check, (_, _, settled) in zip(CHECK_SHIFTS, checks, readings):
        errors.append(1e3 * (settled - check["vout"]))
        bench.emit(f"vout_err_{shift}mv_mv", errors[-1])
        bench.emit(f"shift_{shift}mv_mv", 1e3 * (check["vt"] - fresh["vt"]))
    bench.emit("vout_err_mv", max(abs(error) for error in errors))
    bench.emit("gain", params["GAIN"])
    bench.emit("vos_mv", 1e3 * params["VOS_V"])
    bench.emit("t_wake_us", params["T_WAKE_US"])
    bench.emit("idda_active_ua", 1e6 * params["IDDA_ACTIVE_A"])
    bench.emit("idda_pd_na", 1e9 * params["IDDA_PD_A"])


if __name__ == "__main__":
    bench.main(measure)

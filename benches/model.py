#----------------------------------------------------------------------
# model.py  real-number model against the transistors over the shift
#----------------------------------------------------------------------
"""The model's parameters come from runs of the macro at this corner: the
0 and 300 mV shifts at the corner's VDDA, and the fresh sensor at a second
VDDA. Six runs at other shifts and one at a third VDDA, which no parameter
was taken from, are then read on the transistors and on the model in
Icarus.
"""
import copy
import math
import os
import re
import subprocess

import numpy as np

import mvxbench as bench

# Shifts of the sensor's threshold, mV
FIT_SHIFTS = (0, 300)
CHECK_SHIFTS = (25, 75, 125, 175, 225, 275)
VDDA_CHECK_SHIFT = 150

# VDDA range of the pin table, V
VDDA_LOW = 3.0
VDDA_HIGH = 3.6

# Power-down window of the fixture: VDD in range, RELEASE still low
PD_WINDOW_US = (20.0, 25.5)
FINAL_US = 10.0
SETTLE_BAND_V = 1e-3

# Probe runs hold START from RELEASE + 1 us to their end, so that the sink
# carries the reference's current undisturbed by the loop
PROBE_US = 60.0

# The sequencer samples ANALOG_OK on the next CLK rise, and START falls
# three rises later
CLOCK_US = 1.0
SYNC_RISES = 3
SETTLED_US = 50.0

# Point budget of a run, about three times a clean run's points (3209 at
# most over the corners, sign-off run of commit ac7c965)
POINTS = 10000

# Without an ANALOG_OK output, the analog counts as running once the sink
# current stays within this fraction of its settled value
OK_BAND = 0.10

MODEL = os.path.join(bench.ROOT, "model", "mvx_model.sv")
SEQUENCER = os.path.join(bench.ROOT, "rtl", "mvx_seq.sv")
TESTBENCH = os.path.join(bench.ROOT, "benches", "model_tb.sv")
ANALOG = os.path.join(bench.ROOT, "cells", "mvx_analog.spice")

# Fixture nodes of mvx_analog's ports
NODES = {"VDDA": "vdda", "VDD": "vdd", "VSS": "0", "RELEASE": "rel", "START": "st",
         "VOUT": "vout", "ANALOG_OK": "analog_ok"}
NODES.update({f"TRIM{bit}": f"trim{bit}" for bit in range(6)})

PARAMETERS = ("VOS_V", "GAIN", "K_VDDA", "VDDA_NOM_V", "SLOPE_N", "TEMP_C", "T_OK_US",
              "T_SETTLE_US", "IDDA_ACTIVE_A", "IDDA_PD_A", "VDDA_RISE_V", "VDDA_FALL_V",
              "SLOPE_MV_US")

# The supply monitor's trips and slope threshold are not measured by these
# runs. model/params.py replaces these stand-ins with bench monitor's figures.
MONITOR = {"VDDA_RISE_V": 2.88, "VDDA_FALL_V": 2.84, "SLOPE_MV_US": 1.0}
MONITOR_SOURCE = "stand-ins, not measured by this bench"


def vfbo(shift_mv):
    """Flat-band factor for a shift, scaled from the 300 mV setting."""
    return 1.0 - (1.0 - bench.VFBO_SHIFTED) * shift_mv / 300.0


#----------------------------------------------------------------------
# fixture
#----------------------------------------------------------------------

def analog_ports():
    """Port names of mvx_analog, in order."""
    with open(ANALOG) as handle:
        text = handle.read().replace("\n+", " ")
    match = re.search(r"^\.subckt\s+mvx_analog\s+(.*)$", text, re.M | re.I)
    if not match:
        raise bench.BenchError("no .subckt mvx_analog in " + ANALOG)
    ports = [port.upper() for port in match.group(1).split() if "=" not in port]
    unknown = [port for port in ports if port not in NODES]
    if unknown:
        raise bench.BenchError("mvx_analog ports without a fixture node: " + ", ".join(unknown))
    return ports


def fixture(corner, start_end_us):
    """The macro fixture, mvx_analog connected by port name."""
    ports = analog_ports()
    instance = "xdut " + " ".join(NODES[port] for port in ports) + " mvx_analog"
    lines = bench.macro_fixture(corner, start_end_us=start_end_us).split("\n")
    if sum(line.startswith("xdut ") for line in lines) != 1:
        raise bench.BenchError("the macro fixture holds no single xdut line")
    lines = [instance if line.startswith("xdut ") else line for line in lines]
    if "ANALOG_OK" in ports:
        lines.append("xwok analog_ok 0 cparasitic c=10f")
    return "\n".join(lines)


def at_supply(corner, vdda):
    other = copy.copy(corner)
    other.vdda = vdda
    return other


#----------------------------------------------------------------------
# transistors
#----------------------------------------------------------------------

def transient(corner, label, shift_mv, start_end_us, stop_us, probes=()):
    alter = "" if shift_mv == 0 else f"alterparam sg13g2_hv_pmos_vfbo = {vfbo(shift_mv):.6f}\nreset\n"
    names = ["v(vout)", "v(vdda)", "idda"] + [name for name, _ in probes]
    lets = "".join(f"let {name} = {vector}\n" for name, vector in probes)
    saved = " ".join(vector for _, vector in probes)
    body = f"""
.param vdd={corner.vdda} vdd_dig={corner.vdd}
{fixture(corner, start_end_us)}
.control
{alter}set wr_singlescale
set wr_vecnames
save v(vout) v(vdda) i(vdda) {saved}
{bench.transient("20n", stop_us, "200n", POINTS)}
let idda = -i(vdda)
{lets}wrdata {label}.txt {' '.join(names)}
.endc
"""
    bench.run(corner, label, bench.compose(corner, f"* {label}", body))
    data = bench.table(corner, label + ".txt")
    supply = window_average(data["time"], data["v(vdda)"], 1e-6 * (stop_us - FINAL_US), 1e-6 * stop_us)
    if abs(supply - corner.vdda) > 1e-6:
        raise bench.BenchError(f"{label}: VDDA settled at {supply:.6f} V, not {corner.vdda} V")
    return data


def ok_time(corner, shift_mv):
    """RELEASE to the analog running, from a run with START held."""
    stop = bench.RELEASE_US + PROBE_US
    port = "ANALOG_OK" in analog_ports()
    probes = [("analog_ok", "v(analog_ok)")] if port else [("isink", bench.SINK)]
    data = transient(corner, f"model_ok_{shift_mv}mv", shift_mv, stop, stop, probes)
    time = data["time"]
    released = 1e-6 * bench.RELEASE_US
    after = time >= released
    if port:
        signal = data["analog_ok"]
        if signal[-1] < corner.vdd / 2:
            raise bench.BenchError(f"ANALOG_OK still low {PROBE_US} us after RELEASE")
        level = (corner.vdd, corner.vdd / 2)
    else:
        signal = data["isink"]
        final = window_average(time, signal, 1e-6 * (stop - FINAL_US), 1e-6 * stop)
        level = (final, OK_BAND * abs(final))
    return 1e6 * bench.settle_time(time[after], signal[after], released, level)


def start_fall(t_ok_us):
    """START's fall as the sequencer places it for this ANALOG_OK time."""
    rises = math.ceil(t_ok_us / CLOCK_US) + SYNC_RISES
    return bench.RELEASE_US + CLOCK_US * rises


def macro_run(corner, label, shift_mv, start_end_us):
    """Settled VOUT, settling from START's fall and the VDDA currents."""
    stop = start_end_us + SETTLED_US
    data = transient(corner, label, shift_mv, start_end_us, stop)
    time, vout, idda = data["time"], data["v(vout)"], data["idda"]

    final = window_average(time, vout, 1e-6 * (stop - FINAL_US), 1e-6 * stop)
    fall = 1e-6 * start_end_us
    after = time >= fall
    settle = bench.settle_time(time[after], vout[after], fall, (final, SETTLE_BAND_V))
    if fall + settle > 1e-6 * (stop - FINAL_US):
        raise bench.BenchError(f"{label}: VOUT settles inside the final {FINAL_US} us")

    fit = bench.reference_vt(corner, label.replace("tran", "fit"),
                             vfbo=None if shift_mv == 0 else vfbo(shift_mv))
    return {
        "vt": fit.vt,
        "n": fit.n,
        "vdda": corner.vdda,
        "vout": final,
        "settle_us": 1e6 * settle,
        "idda_active": window_average(time, idda, 1e-6 * (stop - FINAL_US), 1e-6 * stop),
        "idda_pd": window_average(time, idda, 1e-6 * PD_WINDOW_US[0], 1e-6 * PD_WINDOW_US[1]),
    }


def window_average(time, signal, begin, end):
    window = (time >= begin) & (time <= end)
    if np.count_nonzero(window) < 5:
        raise bench.BenchError("averaging window too short")
    return float(np.trapezoid(signal[window], time[window]) / (time[window][-1] - time[window][0]))


def second_supplies(vdda):
    """VDDA of the K_VDDA run, the range's end farther from the corner's,
    and VDDA of the check, the other end or else the middle."""
    fit = VDDA_HIGH if vdda - VDDA_LOW <= VDDA_HIGH - vdda else VDDA_LOW
    other = VDDA_LOW if fit == VDDA_HIGH else VDDA_HIGH
    check = other if abs(other - vdda) > 0.05 else 0.5 * (VDDA_LOW + VDDA_HIGH)
    return fit, check


#----------------------------------------------------------------------
# model
#----------------------------------------------------------------------

def parameters(corner, fresh, dosed, supply, t_ok_us):
    gain = ((corner.vdda - dosed["vout"]) - (corner.vdda - fresh["vout"])) / (dosed["vt"] - fresh["vt"])
    k_vdda = (((supply["vdda"] - supply["vout"]) - (corner.vdda - fresh["vout"])
               - gain * (supply["vt"] - fresh["vt"])) / (supply["vdda"] - corner.vdda))
    return {
        "VOS_V": (corner.vdda - fresh["vout"]) - gain * fresh["vt"],
        "GAIN": gain,
        "K_VDDA": k_vdda,
        "VDDA_NOM_V": corner.vdda,
        "SLOPE_N": fresh["n"],
        "TEMP_C": corner.temp,
        "T_OK_US": t_ok_us,
        "T_SETTLE_US": max(fresh["settle_us"], dosed["settle_us"]),
        "IDDA_ACTIVE_A": max(fresh["idda_active"], dosed["idda_active"]),
        "IDDA_PD_A": max(fresh["idda_pd"], dosed["idda_pd"]),
        **MONITOR,
    }


def write_parameters(corner, params, ok_source):
    """The corner's parameter file, as mvx_model reads it."""
    path = os.path.join(corner.folder, "model_params.txt")
    with open(path, "w") as handle:
        handle.write("# generated by benches/model.py (bench model) from transistor runs of mvx_analog,"
                     " for mvx_model +mvx_params=FILE\n")
        handle.write(f"# corner {corner.name}: VDDA {corner.vdda} V, VDD {corner.vdd} V,"
                     f" {corner.temp} C\n")
        handle.write(f"# T_OK_US: {ok_source}\n")
        handle.write(f"# {', '.join(MONITOR)}: {MONITOR_SOURCE}\n")
        for name in PARAMETERS:
            handle.write(f"{name:<14}= {params[name]:.9g}\n")
    return path


def compile_model(corner):
    target = os.path.join(corner.folder, "model_tb.vvp")
    command = ["iverilog", "-g2012", "-Wall", "-s", "model_tb", "-o", target,
               MODEL, SEQUENCER, TESTBENCH]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise bench.BenchError("iverilog failed: " + result.stderr.strip())
    return target


def model_readings(corner, vvp, params_path, points):
    """Settled model readings for (|VT|, VDDA) pairs."""
    path = os.path.join(corner.folder, "model_thresholds.txt")
    with open(path, "w") as handle:
        for vt, vdda in points:
            handle.write(f"{vt:.9f} {vdda:.6f}\n")
    command = ["vvp", "-n", vvp, f"+mvx_params={params_path}", f"+thresholds={path}"]
    result = subprocess.run(command, cwd=corner.folder, capture_output=True, text=True)
    with open(os.path.join(corner.folder, "model_tb.log"), "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^(ERROR|WARNING|FATAL)", result.stdout, re.M):
        raise bench.BenchError(f"model run failed, see {corner.folder}/model_tb.log")
    readings = []
    for line in result.stdout.splitlines():
        match = re.match(r"^reading (\S+) (\S+) (\S+) (\S+)$", line)
        if match:
            readings.append([float(value) for value in match.groups()])
    if len(readings) != len(points):
        raise bench.BenchError(f"{len(readings)} model readings for {len(points)} points")
    for vt, vdda, at_ready, settled in readings:
        if not (np.isfinite(at_ready) and np.isfinite(settled)):
            raise bench.BenchError(f"model reading at {vt:.4f} V and VDDA {vdda} V is unknown")
    return [settled for _, _, _, settled in readings]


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
    t_ok = max(ok_time(corner, shift) for shift in FIT_SHIFTS)
    fall = start_fall(t_ok)
    if "ANALOG_OK" in analog_ports():
        ok_source = "RELEASE to ANALOG_OK above VDD / 2 for good"
    else:
        ok_source = (f"RELEASE to the sink current within {100 * OK_BAND:.0f} % of its settled"
                     " value for good, since mvx_analog has no ANALOG_OK output")

    fresh, dosed = (macro_run(corner, f"model_tran_{shift}mv", shift, fall) for shift in FIT_SHIFTS)
    vdda_fit, vdda_check = second_supplies(corner.vdda)
    supply = macro_run(at_supply(corner, vdda_fit), "model_tran_0mv_vdda", 0, fall)
    params = parameters(corner, fresh, dosed, supply, t_ok)
    params_path = write_parameters(corner, params, ok_source)

    checks = [macro_run(corner, f"model_tran_{shift}mv", shift, fall) for shift in CHECK_SHIFTS]
    other = macro_run(at_supply(corner, vdda_check), f"model_tran_{VDDA_CHECK_SHIFT}mv_vdda",
                      VDDA_CHECK_SHIFT, fall)

    vvp = compile_model(corner)
    runs = [fresh] + checks + [dosed]
    readings = model_readings(corner, vvp, params_path,
                              [(run["vt"], run["vdda"]) for run in runs + [other]])
    write_sweep(corner, fresh, runs, readings[:len(runs)])

    errors = []
    for shift, check, settled in zip(CHECK_SHIFTS, checks, readings[1:len(runs) - 1]):
        errors.append(1e3 * (settled - check["vout"]))
        bench.emit(f"vout_err_{shift}mv_mv", errors[-1])
        bench.emit(f"shift_{shift}mv_mv", 1e3 * (check["vt"] - fresh["vt"]))
    bench.emit("vout_err_mv", max(abs(error) for error in errors))
    bench.emit("vout_err_vdda_mv", abs(1e3 * (readings[-1] - other["vout"])))
    bench.emit("vdda_check_v", vdda_check)
    bench.emit("gain", params["GAIN"])
    bench.emit("vos_mv", 1e3 * params["VOS_V"])
    bench.emit("k_vdda_mv_per_v", 1e3 * params["K_VDDA"])
    bench.emit("t_ok_us", params["T_OK_US"])
    bench.emit("t_settle_us", params["T_SETTLE_US"])
    bench.emit("idda_active_ua", 1e6 * params["IDDA_ACTIVE_A"])
    bench.emit("idda_pd_na", 1e9 * params["IDDA_PD_A"])


if __name__ == "__main__":
    bench.main(measure)

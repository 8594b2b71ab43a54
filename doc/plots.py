#----------------------------------------------------------------------
# plots.py  datasheet curves from the typical-corner bench runs
#----------------------------------------------------------------------
"""Writes the datasheet's curves at tt into doc/.

Run by make plots after its `signoff sim` of benches wakeup, model and
supply at tt (or after make sim), whose run folders hold the waveforms,
the sweep of the reference sensor and the readings over the shift. The
PNG files are generated; this script is their source.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from measure.uicm import fit_file  # noqa: E402
import mvxbench  # noqa: E402
import supply as supply_bench  # noqa: E402

# make sim and make plots both run into this folder
SIM = os.path.join(ROOT, "build", "signoff", "majvtx.sim", "spec")
RUN = os.path.join(SIM, "wakeup", "tt")
MODEL_RUN = os.path.join(SIM, "model", "tt")
SUPPLY_RUN = os.path.join(SIM, "supply", "tt")


def load(name, run=RUN):
    path = os.path.join(run, name)
    if not os.path.isfile(path):
        sys.exit(f"plots: missing {path}; run its bench at tt first")
    with open(path) as handle:
        head = handle.readline().split()
        data = np.loadtxt(handle)
    return {key: data[:, index] for index, key in enumerate(head)}


def wakeup():
    data = load("wakeup_fresh.txt")
    time = 1e6 * data["time"]
    window = (time > 75) & (time < 240)
    figure, axes = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    axes[0].plot(time[window], data["v(vout)"][window], label="VOUT")
    axes[0].plot(time[window], data["vg"][window], "--", label="sensor gate")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="lower right")
    axes[1].plot(time[window], data["v(en)"][window], label="EN")
    axes[1].plot(time[window], data["v(ready)"][window], label="READY")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(loc="center right")
    figure.suptitle("Wake-up at tt, 3.3 V, 27 C (extracted core)")
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "wakeup_tt.png"), dpi=90)


def uicm():
    path = os.path.join(RUN, "wakeup_fit_fresh.uicm")
    fit = fit_file(path)
    data = load("wakeup_fit_fresh.txt")
    vsg = -data["vgs_v"]
    current = -data["id_a"]
    keep = current > mvxbench.SWEEP_FLOOR_A
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.semilogy(vsg[keep], current[keep], label="sensor, VSD = phit")
    axis.axvline(fit.vt, color="gray", linestyle="--", label=f"|VT| = {fit.vt:.4f} V")
    axis.axhline(1.54 * fit.is_, color="gray", linestyle=":", label="1.54 IS")
    axis.set_xlabel("VSG (V)")
    axis.set_ylabel("|ID| (A)")
    axis.legend(loc="lower right")
    axis.set_title(f"UICM fit at tt: n = {fit.n:.3f}, IS = {fit.is_ * 1e6:.3f} uA")
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "uicm_fit_tt.png"), dpi=90)


def edge(time, signal, level, after=0.0):
    index = np.nonzero((time > after) & (signal > level))[0]
    if len(index) == 0:
        sys.exit("plots: edge not found")
    return time[index[0]]


def settling():
    """VDDA - VOUT - |VT| over the first 50 us after EN, with the 1 mV band."""
    data = load("wakeup_fresh.txt")
    fit = fit_file(os.path.join(RUN, "wakeup_fit_fresh.uicm"))
    time = 1e6 * data["time"]
    t_en = edge(time, data["v(en)"], 0.6, 70.0)
    t_ready = edge(time, data["v(ready)"], 0.6, t_en)
    window = (time >= t_en - 2) & (time <= t_en + 50)
    error = 1e3 * (data["v(vdda)"] - data["v(vout)"] - fit.vt)
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for axis in axes:
        axis.plot(time[window] - t_en, error[window])
        axis.axvline(t_ready - t_en, color="gray", linestyle="--", label="READY")
    axes[0].set_ylabel("mV")
    axes[0].legend(loc="upper right")
    axes[1].axhspan(-1, 1, color="green", alpha=0.15, label="1 mV band")
    axes[1].set_ylim(-5, 5)
    axes[1].set_ylabel("mV")
    axes[1].set_xlabel("time after EN (us)")
    axes[1].legend(loc="upper right")
    figure.suptitle("VDDA - VOUT - |VT| after EN at tt (extracted core)")
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "settling_tt.png"), dpi=90)


def timing():
    """EN, CLK, RELEASE, START, READY and VOUT from the same run."""
    data = load("wakeup_fresh.txt")
    time = 1e6 * data["time"]
    t_en = edge(time, data["v(en)"], 0.6, 70.0)
    window = (time >= t_en - 3) & (time <= t_en + 70)
    rows = [("EN", "v(en)"), ("CLK", "v(clk)"), ("RELEASE", "v(release)"),
            ("START", "v(start)"), ("READY", "v(ready)")]
    figure, axis = plt.subplots(figsize=(7, 3.8))
    for index, (label, key) in enumerate(rows):
        offset = 1.6 * (len(rows) - index)
        axis.plot(time[window] - t_en, offset + data[key][window], linewidth=1)
        axis.text(-3.5, offset + 0.3, label, ha="right", fontsize=8)
    axis.plot(time[window] - t_en, data["v(vout)"][window] / 3.3 * 1.2 - 0.2, linewidth=1)
    axis.text(-3.5, 0.2, "VOUT", ha="right", fontsize=8)
    axis.set_yticks([])
    axis.set_xlim(-3, 70)
    axis.set_xlabel("time after EN (us), CLK 1 MHz")
    axis.set_title("Wake-up timing at tt (VOUT scaled, 0 to VDDA)")
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "timing_tt.png"), dpi=90)


def transfer():
    """VOUT and its error against the shift, transistors and model."""
    path = os.path.join(MODEL_RUN, "model_sweep.txt")
    if not os.path.isfile(path):
        sys.exit(f"plots: missing {path}; run the model bench at tt first")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    shift, vt, transistors, model = data.T
    vdda = 3.3
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    axes[0].plot(shift, transistors, "o", label="transistors")
    axes[0].plot(shift, model, "-", label="model")
    axes[0].set_ylabel("VOUT (V)")
    axes[0].legend(loc="upper right")
    axes[1].plot(shift, 1e3 * (vdda - transistors - vt), "o", label="transistors")
    axes[1].plot(shift, 1e3 * (vdda - model - vt), "-", label="model")
    axes[1].set_ylabel("VDDA - VOUT - |VT| (mV)")
    axes[1].set_xlabel("|VT| shift (mV)")
    axes[1].legend(loc="lower left")
    figure.suptitle("Transfer at tt: transistors (extracted core) and model")
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "transfer_tt.png"), dpi=90)


def supply():
    """VDDA and VDDA - VOUT through the four steps of bench supply."""
    data = load("supply.txt", SUPPLY_RUN)
    time = 1e6 * data["time"]
    first = supply_bench.step_times()[0]
    window = time >= first - 5
    before = (time >= first - 5) & (time < first)
    difference = 1e3 * (data["v(vdda)"] - data["v(vout)"])
    deviation = difference - np.mean(difference[before])
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    axes[0].plot(time[window] - first, data["v(vdda)"][window])
    axes[0].set_ylabel("VDDA (V)")
    axes[1].plot(time[window] - first, deviation[window])
    axes[1].axhline(0, color="gray", linewidth=0.5)
    axes[1].set_ylabel("VDDA - VOUT change (mV)")
    axes[1].set_xlabel("time after the first step (us)")
    figure.suptitle("VDDA steps of 100 mV in 1 us at tt (extracted core)")
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "supply_tt.png"), dpi=90)


if __name__ == "__main__":
    wakeup()
    uicm()
    settling()
    timing()
    transfer()
    supply()

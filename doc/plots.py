#----------------------------------------------------------------------
# plots.py  datasheet curves from the typical-corner bench runs
#----------------------------------------------------------------------
"""Writes doc/wakeup_tt.png and doc/uicm_fit_tt.png.

Run after `signoff sim signoff/majvtx.toml wakeup --corner tt`, whose
run folder holds the waveforms and the sweep of the reference sensor.
The PNG files are generated; this script is their source.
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

RUN = os.path.join(ROOT, "build", "signoff", "majvtx.sim.wakeup", "spec", "wakeup", "tt")


def load(name):
    path = os.path.join(RUN, name)
    if not os.path.isfile(path):
        sys.exit(f"plots: missing {path}; run the wakeup bench at tt first")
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


if __name__ == "__main__":
    wakeup()
    uicm()

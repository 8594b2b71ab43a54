#----------------------------------------------------------------------
# pm.py  phase margin of both loops by Tian's method
#----------------------------------------------------------------------
import re
import sys

import numpy as np

import mvxbench as bench

SETTLE_US = bench.SETTLED_US

# Operating-point solvers, in order, and the match to the settled transient
OP_SOLVERS = ("", "klu", "gminsteps=0 srcsteps=0")
OP_MATCH = 0.005

# Point budget of the settling run, about three times a clean run's points
# (2922 at most over the corners, sign-off run of commit ac7c965)
POINTS_SETTLE = 10000


def nodesets(corner, name):
    """Every node voltage at the end of the settled transient."""
    data = bench.table(corner, name)
    lines = []
    for key, column in data.items():
        if key in ("time", "isink", "tran_end_us", "tran_stop_us") or "#" in key:
            continue
        node = re.fullmatch(r"v\((.+)\)", key)
        lines.append(f".nodeset v({node.group(1) if node else key})={column[-1]:.9g}")
    if len(lines) < 20:
        raise bench.BenchError("too few nodes to pin the operating point")
    return "\n".join(lines), float(data["isink"][-1])


def margin(frequency, loop):
    """Phase margin at the first unity-gain crossing of a positive loop gain."""
    magnitude = np.abs(loop)
    if loop[0].real <= 0:
        raise bench.BenchError("loop gain is not negative feedback at the lowest frequency")
    if magnitude[0] < 10:
        raise bench.BenchError(f"loop gain of {magnitude[0]:.3g} at the lowest frequency")
    below = np.nonzero(magnitude < 1.0)[0]
    if len(below) == 0:
        raise bench.BenchError("loop gain never falls to 1")
    k = below[0]
    fraction = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    phase = np.unwrap(np.angle(loop))
    crossing = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    unity = np.exp(np.log(frequency[k - 1]) + fraction *
                   (np.log(frequency[k]) - np.log(frequency[k - 1])))
    return 180.0 + np.degrees(crossing), unity, magnitude[0]


def loops(corner, label, vfbo):
    alter = "" if vfbo is None else f"alterparam sg13g2_hv_pmos_vfbo = {vfbo}\nreset\n"
    settle = f"""
.param vdd={corner.vdda} vdd_dig={corner.vdd}
{bench.core_fixture(probes=True)}
.control
{alter}set wr_singlescale
set wr_vecnames
{bench.transient("20n", SETTLE_US, "200n", POINTS_SETTLE)}
let isink = i(vsink)
wrdata pm_settle_{label}.txt all isink
.endc
"""
    bench.run(corner, f"pm_settle_{label}", bench.compose(corner, "* pm settle", settle,
                                                          upper=("mvx_ota", "mvx_core")))
    pinned, isink_tran = nodesets(corner, f"pm_settle_{label}.txt")

    analysis = f"""
.param vdd={corner.vdda} vdd_dig={corner.vdd}
{bench.core_fixture(probes=True, steady=True)}
{pinned}
* Newton needs far more than its default 100 iterations to hold the extracted
* reference at its nodesets, and otherwise falls back to the zero state
.option itl1=5000 {{solver}}
.control
{alter}set wr_singlescale
set wr_vecnames
op
let isink_op = i(vsink)
print isink_op
alter vinj_loop acmag=1
ac dec 40 0.01 100meg
alter vinj_loop acmag=0
alter iinj_loop acmag=1
ac dec 40 0.01 100meg
alter iinj_loop acmag=0
alter vinj_buf acmag=1
ac dec 40 0.01 100meg
alter vinj_buf acmag=0
alter iinj_buf acmag=1
ac dec 40 0.01 100meg
let tv_loop = -ac1.v(g_amp)/ac1.v(g)
let ti_loop = -ac2.i(vinj_loop)/(1 + ac2.i(vinj_loop))
let t_loop = (tv_loop*ti_loop - 1)/(tv_loop + ti_loop + 2)
let tv_buf = -ac3.v(vout)/ac3.v(vout_fb)
let ti_buf = -ac4.i(vinj_buf)/(1 + ac4.i(vinj_buf))
let t_buf = (tv_buf*ti_buf - 1)/(tv_buf + ti_buf + 2)
let t_loop_re = real(t_loop)
let t_loop_im = imag(t_loop)
let t_buf_re = real(t_buf)
let t_buf_im = imag(t_buf)
wrdata pm_loops_{label}.txt t_loop_re t_loop_im t_buf_re t_buf_im
.endc
"""
    # Where Newton still misses the nodesets, the stepping that follows can
    # land on another operating point, with the loop latched (seen at tt
    # once the detector's trigger held its state by feedback), or fail
    # (sf_cold, once the start-up comparator latched). The solver is then
    # changed, and the point kept is the first within 0.5 % of the settled
    # sink current.
    name = f"pm_ac_{label}"
    solved = None
    for solver in OP_SOLVERS:
        text = bench.compose(corner, "* pm ac", analysis.replace("{solver}", solver),
                             upper=("mvx_ota", "mvx_core"))
        output = bench.run_once(corner, f"{name}_{solver.split('=')[0] or 'default'}", text)
        failed = bench.FATAL.search(output)
        if failed:
            print(f"{name}: '{failed.group(0).strip()}' with '{solver}', solved again", file=sys.stderr)
            continue
        isink_op = bench.values(output, ["isink_op"])["isink_op"]
        solved = bench.table(corner, f"pm_loops_{label}.txt")
        if abs(isink_op / isink_tran - 1) <= OP_MATCH:
            break
        print(f"{name}: operating point {100 * (isink_op / isink_tran - 1):.2f} % off the"
              f" settled sink current with '{solver}', solved again", file=sys.stderr)
    if solved is None:
        raise bench.BenchError(f"{name}: the operating point failed with every solver")
    data = solved
    frequency = data["frequency"]
    results = {}
    for name in ("loop", "buf"):
        loop = data[f"t_{name}_re"] + 1j * data[f"t_{name}_im"]
        results[name] = margin(frequency, loop)

    return results, isink_op, isink_tran


def measure(corner):
    fresh, isink_op, isink_tran = loops(corner, "fresh", None)
    dosed, _, _ = loops(corner, "dosed", bench.VFBO_SHIFTED)

    bench.emit("pm_loop_deg", fresh["loop"][0])
    bench.emit("pm_buffer_deg", fresh["buf"][0])
    bench.emit("pm_loop_dosed_deg", dosed["loop"][0])
    bench.emit("pm_buffer_dosed_deg", dosed["buf"][0])
    bench.emit("unity_loop_khz", 1e-3 * fresh["loop"][1])
    bench.emit("unity_buffer_khz", 1e-3 * fresh["buf"][1])
    bench.emit("dc_gain_loop_db", 20 * np.log10(fresh["loop"][2]))
    bench.emit("dc_gain_buffer_db", 20 * np.log10(fresh["buf"][2]))
    bench.emit("iref_ua", 1e6 * isink_op)
    bench.emit("iref_tran_ua", 1e6 * isink_tran)
    bench.emit("iref_error_pct", 100 * (isink_op / isink_tran - 1))


if __name__ == "__main__":
    bench.main(measure)

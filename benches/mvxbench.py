#----------------------------------------------------------------------
# mvxbench.py  shared set-up for the majvtx command benches
#----------------------------------------------------------------------
"""Decks, runs and figures shared by the majvtx command benches.

A bench runs under signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST and the corner's SIGNOFF_TEMP, SIGNOFF_VDD and
SIGNOFF_VDD_DIG. Every failure raises BenchError, and main() turns it
into a non-zero exit, so no figure is printed from a broken run.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from measure.uicm import FitError, fit_file  # noqa: E402

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Dose emulation: the kit's hv PMOS flat-band factor, 1.0 at every corner
VFBO_NOMINAL = 1.0
VFBO_SHIFTED = 0.7201

# Sweep of the reference sensor for the UICM fit
SWEEP_SPAN_V = 1.8
SWEEP_STEP_V = 0.005
SWEEP_FLOOR_A = 1e-10

# Errors printed by ngspice that void a run
FATAL = re.compile(
    r"^\s*(error|fatal)|timestep too small|no such vector|"
    r"measure .* failed|unable to open|could not find|unknown subckt|"
    r"simulation\(s\) aborted",
    re.IGNORECASE | re.MULTILINE,
)


# Power-up of the fixtures: VDDA, then VDD, then RELEASE 11 us after VDD is
# in range and START a cycle later, as the pin rules of the datasheet ask
VDDA_RAMP_US = 10.0
VDD_RAMP_US = (10.0, 15.0)
RELEASE_US = 26.0
START_US = 27.0
SETTLED_US = START_US + 58.0

# Point budget of a settled reading, about three times a clean run's
# points (2959 at most over the corners, sign-off run of commit ac7c965)
POINTS_SETTLED = 10000

class BenchError(Exception):
    pass


#----------------------------------------------------------------------
# corner
#----------------------------------------------------------------------

class Corner:
    def __init__(self):
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                 "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDD_DIG"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError("not run by signoff: missing " + ", ".join(missing))
        self.folder = os.environ["SIGNOFF_DIR"]
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.name = os.environ.get("SIGNOFF_CORNER", "corner")
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.vdda = float(os.environ["SIGNOFF_VDD"])
        self.vdd = float(os.environ["SIGNOFF_VDD_DIG"])
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise BenchError("missing " + path)


def phit(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


#----------------------------------------------------------------------
# decks
#----------------------------------------------------------------------

def compose(corner, title, body, temp=None, upper=("mvx_ota", "mvx_core", "mvx_analog")):
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
    for cell in upper:
        lines.append(f".include {ROOT}/cells/{cell}.spice")
    if temp is not None:
        lines.append(f".temp {temp}")
    lines.append(body.strip())
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run(corner, name, text):
    """Run one deck in the corner's folder and return its log.

    A transient runs once. A stall ("timestep too small") or any other
    fatal message fails the bench, and so does a transient of transient()
    that its point budget stopped before its end.
    """
    output = run_once(corner, name, text)
    match = FATAL.search(output)
    if match:
        raise BenchError(f"{name}: '{match.group(0).strip()}' in {corner.folder}/{name}.log")
    if "stop after" in text:
        ends = values(output, ["tran_end_us", "tran_stop_us"])
        reached(name, ends["tran_end_us"], ends["tran_stop_us"])
    return output


def run_once(corner, name, text):
    deck = os.path.join(corner.folder, name + ".sp")
    log = os.path.join(corner.folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=corner.folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        output = handle.read()
    if result.returncode != 0 and not FATAL.search(output):
        raise BenchError(f"{name}: ngspice exited {result.returncode}, see {log}")
    return output


def values(output, names):
    """Figures printed as 'name = number' by print or meas."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(\s|$)", line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("not printed: " + ", ".join(missing))
    return found


def table(corner, name):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = os.path.join(corner.folder, name)
    if not os.path.isfile(path):
        raise BenchError("missing " + path)
    with open(path) as handle:
        head = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(head):
        raise BenchError("garbled " + path)
    if not np.all(np.isfinite(data)):
        raise BenchError("non-finite values in " + path)
    return {key: data[:, index] for index, key in enumerate(head)}


def emit(name, value, digits=6):
    if value is None or not math.isfinite(value):
        raise BenchError(f"{name} is not a number")
    print(f"{name} = {value:.{digits}g}", flush=True)


def emit_runs(runs):
    """Every figure of each labelled run, as STEM_LABEL_UNIT."""
    for label, run in runs.items():
        for name, value in run.items():
            stem, unit = name.rsplit("_", 1)
            emit(f"{stem}_{label}_{unit}", value)


def main(bench):
    try:
        bench(Corner())
    except (BenchError, FitError) as error:
        print(f"bench error: {error}", file=sys.stderr)
        sys.exit(1)


#----------------------------------------------------------------------
# macro fixture
#----------------------------------------------------------------------

def supplies():
    """VDDA and VDD ramps from zero, so the first operating point is trivial.

    Supplies that ramped together in 1 us, with RELEASE 1 us after VDD,
    made the level shifters' enable and the VDD detector's trigger snap
    within one time step and stalled the transient (design failure notes).
    """
    return [f"vdda vdda 0 pwl(0 0 {VDDA_RAMP_US}u {{vdd}})",
            f"vvdd vdd 0 pwl(0 0 {VDD_RAMP_US[0]}u 0 {VDD_RAMP_US[1]}u {{vdd_dig}})"]


def with_vdd(level):
    """A static input that follows VDD up, since its driver sits on VDD."""
    if not level:
        return "0"
    return f"pwl(0 0 {VDD_RAMP_US[0]}u 0 {VDD_RAMP_US[1]}u {{vdd_dig}})"


def code_bits(code):
    if not 0 <= code <= 63:
        raise BenchError(f"trim code {code} out of range")
    return [(code >> bit) & 1 for bit in range(6)]


def macro_fixture(corner, code=32, release_us=RELEASE_US, start_us=START_US, load=True,
                  start_end_us=None):
    """mvx_analog driven as the sequencer drives it, without the sequencer.

    RELEASE, START and TRIM come from 1.2 V drivers of 1 kOhm with 5 ns
    edges, and the output carries the 2 pF ADC sampling capacitor. START
    lasts one cycle unless start_end_us is given.
    """
    start_end_us = start_us + 1 if start_end_us is None else start_end_us
    lines = supplies() + [
        f"vrel rel_src 0 pwl(0 0 {release_us}u 0 {release_us + 0.005}u {{vdd_dig}})",
        "rrel rel_src rel 1k",
        f"vst st_src 0 pwl(0 0 {start_us}u 0 {start_us + 0.005}u {{vdd_dig}}"
        f" {start_end_us}u {{vdd_dig}} {start_end_us + 0.005}u 0)",
        "rst st_src st 1k",
    ]
    for bit, level in enumerate(code_bits(code)):
        lines.append(f"vt{bit} trim_src{bit} 0 {with_vdd(level)}")
        lines.append(f"rt{bit} trim_src{bit} trim{bit} 1k")
    lines.append("xdut vdda vdd 0 rel st trim0 trim1 trim2 trim3 trim4 trim5 vout aok mvx_analog")
    lines.append("xwaok aok 0 cparasitic c=5f")
    if load:
        lines.append("xadc vout 0 cap_cmim w=36.5u l=36.5u")
    return "\n".join(lines)


PAIR = "xdut.xcore.xloop.xpair"

# The sink's cascode carries the whole sink current, and mvx_ref is never
# extracted, so its device keeps this name
SINK = "@n.xdut.xcore.xref.xkc.nsg13_hv_nmos[ids]"


def pair_devices(corner):
    """Instance names of the pair's devices, from the netlist simulated.

    An extracted mvx_pair has other names and splits each device in two.
    Each is returned with the loop amplifier's node on its drain side.
    """
    with open(corner.netlist) as handle:
        text = handle.read().lower()
    match = re.search(r"^\.subckt mvx_pair (.*?)^\.ends", text, re.M | re.S)
    if not match:
        raise BenchError("mvx_pair not found in " + corner.netlist)
    drains = {"inp": ("dp", "db"), "inn": ("dn", "da")}
    devices = []
    for line in match.group(1).replace("\n+", " ").splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].startswith("x") or fields[2] not in drains:
            continue
        pin, node = drains[fields[2]]
        if pin in (fields[1], fields[3]):
            devices.append((fields[0], node))
    if sorted({node for _, node in devices}) != ["da", "db"]:
        raise BenchError("pair devices not found in mvx_pair")
    return devices


def settled_reading(corner, name, temp=None, code=32, vfbo=None, stop_us=SETTLED_US, headroom=False):
    """VDDA - VOUT and the sensor's operating point after a settled wake-up.

    With headroom, the loop pair's VDS less its saturation voltage, the
    worse of its two devices.
    """
    extra_save = ""
    extra_meas = ""
    names = ["vout_end", "vdda_end", "vs_end", "vd_end", "vref_end", "vg_end", "isink_end"]
    if headroom:
        for index, (device, drain) in enumerate(pair_devices(corner)):
            probe = f"@n.{PAIR}.{device}.nsg13_hv_nmos[vdss]"
            extra_save += f" {probe} v(xdut.xcore.xloop.{drain}) v(xdut.xcore.xloop.tail)"
            extra_meas += (f"let room_{index} = v(xdut.xcore.xloop.{drain}) - v(xdut.xcore.xloop.tail)"
                           f" - {probe}\n"
                           f"meas tran room_{index}_end avg room_{index} from={stop_us - 10}u to={stop_us}u\n")
            names.append(f"room_{index}_end")
    alter = ""
    if vfbo is not None:
        alter = f"alterparam sg13g2_hv_pmos_vfbo = {vfbo}\nreset\n"
    body = f"""
.param vdd={corner.vdda} vdd_dig={corner.vdd}
{macro_fixture(corner, code=code)}
.control
{alter}save v(vout) v(vdda) v(xdut.xcore.s) v(xdut.d) v(xdut.xcore.vref) v(xdut.g) {SINK}{extra_save}
{transient("20n", stop_us, "200n", POINTS_SETTLED)}
{extra_meas}
meas tran vout_end avg v(vout) from={stop_us - 10}u to={stop_us}u
meas tran vdda_end avg v(vdda) from={stop_us - 10}u to={stop_us}u
meas tran vs_end avg v(xdut.xcore.s) from={stop_us - 10}u to={stop_us}u
meas tran vd_end avg v(xdut.d) from={stop_us - 10}u to={stop_us}u
meas tran vref_end avg v(xdut.xcore.vref) from={stop_us - 10}u to={stop_us}u
meas tran vg_end avg v(xdut.g) from={stop_us - 10}u to={stop_us}u
meas tran isink_end avg {SINK} from={stop_us - 10}u to={stop_us}u
.endc
"""
    output = run(corner, name, compose(corner, f"* {name}", body, temp=temp))
    found = values(output, names)
    if headroom:
        found["headroom"] = min(value for key, value in found.items() if key.startswith("room_"))
    return found


#----------------------------------------------------------------------
# UICM reference
#----------------------------------------------------------------------

def reference_vt(corner, name, temp=None, vfbo=None):
    """Fit UICM to a second mvx_array whose sensor is swept alone.

    Its source and well sit at VDDA and its drain one phit below, and its
    reference units are parked with every terminal at VDDA.
    """
    temp_c = corner.temp if temp is None else temp
    drop = phit(temp_c)
    alter = ""
    if vfbo is not None:
        alter = f"alterparam sg13g2_hv_pmos_vfbo = {vfbo}\nreset\n"
    body = f"""
.param vdd={corner.vdda}
vsrc fs 0 {{vdd}}
vdrn fd 0 {{vdd - {drop:.9f}}}
vgate fg 0 {{vdd}}
xfit fs fd fg fs 0 fs fs fs fs fs mvx_array
.control
{alter}set wr_singlescale
set wr_vecnames
dc vgate {corner.vdda} {corner.vdda - SWEEP_SPAN_V:.4f} -{SWEEP_STEP_V}
let vgs_v = v(fg) - v(fs)
let id_a = -i(vdrn)
wrdata {name}.txt vgs_v id_a
.endc
"""
    run(corner, name, compose(corner, f"* {name}", body, temp=temp, upper=()))
    data = table(corner, name + ".txt")

    # The simulator's node shunt (33 fA) outweighs the sensor's own current
    # near VGS = 0 when cold. Those rows lie decades below the fit window.
    keep = data["id_a"] < -SWEEP_FLOOR_A
    path = os.path.join(corner.folder, name + ".uicm")
    with open(path, "w") as handle:
        handle.write("# type = pmos\n")
        handle.write(f"# temp_c = {temp_c}\n")
        handle.write(f"# vds_v = {-drop:.9f}\n")
        handle.write("vgs_v id_a\n")
        for vgs, current in zip(data["vgs_v"][keep], data["id_a"][keep]):
            handle.write(f"{vgs:.6f} {current:.6e}\n")
    return fit_file(path)


#----------------------------------------------------------------------
# core fixture
#----------------------------------------------------------------------

def core_fixture(code=32, release_us=RELEASE_US, start_us=START_US, restart_us=None, probes=False,
                 steady=False, load=True):
    """mvx_core behind its VDD detector and level shifters, as in mvx_analog.

    RELEASE, START and TRIM come from 1.2 V drivers of 1 kOhm with 5 ns
    edges. An ammeter (vsink) sits between the sink and the sensor's drain.
    With restart_us, RELEASE falls 2 us before it and rises again there,
    and START follows as after the first release. With probes, a 0 V source and a 0 A
    source break each loop for Tian's method: the loop amplifier's output
    from the sensor gate, and the buffer's output from its inverting input.
    With steady, every supply and control sits at its released level.
    Without load, VOUT carries its wire alone and no ADC capacitor.
    """
    def pulses(name, edges):
        points = ["0 0"]
        for rise, fall in edges:
            points += [f"{rise}u 0", f"{rise + 0.005}u {{vdd_dig}}"]
            if fall is not None:
                points += [f"{fall}u {{vdd_dig}}", f"{fall + 0.005}u 0"]
        return f"v{name} {name}_src 0 pwl({' '.join(points)})\nr{name} {name}_src {name} 1k"

    if steady:
        lines = ["vdda vdda 0 {vdd}", "vvdd vdd 0 {vdd_dig}",
                 "vrelease release_src 0 {vdd_dig}", "rrelease release_src release 1k",
                 "vstart start_src 0 0", "rstart start_src start 1k"]
    else:
        release = [(release_us, None)]
        start = [(start_us, start_us + 1.0)]
        if restart_us is not None:
            release = [(release_us, restart_us - 2.0), (restart_us, None)]
            start.append((restart_us + start_us - release_us, restart_us + start_us - release_us + 1.0))
        lines = supplies() + [pulses("release", release), pulses("start", start)]
    for bit, level in enumerate(code_bits(code)):
        source = ("{vdd_dig}" if level else "0") if steady else with_vdd(level)
        lines.append(f"vtrim{bit} trim_src{bit} 0 {source}")
        lines.append(f"rtrim{bit} trim_src{bit} trim{bit} 1k")

    gate_out = "g_amp" if probes else "g"
    buffer_in = "vout_fb" if probes else "vout"
    lines += [
        "xok   vdd vdda 0 rel_h vddok mvx_vddok",
        "xlrel vdd vdda 0 release rel_h   relb_h   vddok mvx_ls",
        "xlst  vdd vdda 0 start   start_h startb_h vddok mvx_ls",
    ]
    for bit in range(6):
        lines.append(f"xlt{bit}  vdd vdda 0 trim{bit} trim_h{bit} trimb{bit} vddok mvx_ls")
    lines += [
        "xcore vdda 0 rel_h relb_h start_h startb_h trim_h0 trim_h1 trim_h2 trim_h3 trim_h4"
        f" trim_h5 g {gate_out} d sink vout {buffer_in} run_h ib_aok mvx_core",
        "xaok  vdd vdda 0 rel_h relb_h run_h ib_aok aok mvx_aok",
        "xwaok aok 0 cparasitic c=5f",
        "vsink d sink 0",
    ]
    if load:
        lines.append("xadc vout 0 cap_cmim w=36.5u l=36.5u")
    if probes:
        lines += [
            "vinj_loop g_amp g dc 0 ac 0",
            "iinj_loop 0 g dc 0 ac 0",
            "vinj_buf vout vout_fb dc 0 ac 0",
            "iinj_buf 0 vout_fb dc 0 ac 0",
        ]
    return "\n".join(lines)


def transient(step, stop_us, max_step, points):
    """The transient of a deck's .control block, on KLU, with its point budget.

    KLU ran the macro's transients 3 to 7 times as fast as the default
    sparse solver on the same points. With the default truncation
    tolerance it stalled four decks of a sign-off run; with the sign-off's
    truncation tolerance of 1 it stalled none (design failure notes,
    sections 37 and 38). ngspice interrupts the run once it has taken
    `points` time points, so a circuit that oscillates or a step that
    collapses ends the run; the deck then prints the time it reached, and
    run() fails the bench. .noise refuses KLU, and no deck runs it after
    this.
    """
    return ("option klu\n"
            f"stop after {points}\n"
            f"tran {step} {stop_us:g}u 0 {max_step}\n"
            f"let tran_end_us = 1e6 * time[length(time) - 1]\n"
            f"let tran_stop_us = {stop_us:g}\n"
            f"print tran_end_us\n"
            f"print tran_stop_us")


def reached(name, end_us, stop_us):
    """Fail a transient that its point budget stopped before its end."""
    if end_us < stop_us - 1e-3:
        raise BenchError(f"{name}: point budget spent at {end_us:.4g} us of {stop_us:g} us")


def rises(time, signal, threshold, begin_us, end_us):
    """Rising crossings of threshold between begin_us and end_us."""
    window = (time >= begin_us * 1e-6) & (time <= end_us * 1e-6)
    high = signal[window] > threshold
    return int(np.count_nonzero(high[1:] & ~high[:-1]))


def settle_time(time, signal, begin, level):
    """Time from begin until signal last leaves final +- level."""
    outside = np.nonzero(np.abs(signal - level[0]) > level[1])[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time):
        raise BenchError("signal never settles inside the window")
    return time[last + 1] - begin

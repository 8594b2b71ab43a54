#----------------------------------------------------------------------
# noise.py  output noise of the settled core into 2 pF
#----------------------------------------------------------------------
import math
import os

import numpy as np

import mvxbench as bench
from pm import nodesets

SETTLE_US = bench.SETTLED_US
POINTS_PER_DECADE = 20
LOW_HZ = 1.0
UPPER_BAND_HZ = 100.0
HIGH_HZ = 10e6
DENSITY_HZ = 1e3
TOP = 5
IREF_LIMIT_PCT = 2.0
TOTAL_MATCH = 0.01
NULLING = ("xcore.xloop.xrz.", "xcore.xbuf.xrz.")

# Point budget of the settling run, as bench pm's
POINTS_SETTLE = 10000


def settle(corner):
    body = f"""
.param vdd={corner.vdda} vdd_dig={corner.vdd}
{bench.core_fixture()}
.control
set wr_singlescale
set wr_vecnames
{bench.transient("20n", SETTLE_US, "200n", POINTS_SETTLE)}
let isink = i(vsink)
wrdata noise_settle.txt all isink
.endc
"""
    bench.run(corner, "noise_settle", bench.compose(corner, "* noise settle", body,
                                                    upper=("mvx_ota", "mvx_core")))
    return nodesets(corner, "noise_settle.txt")


def analysis(corner, pinned):
    """Output noise density of every source at the pinned operating point.

    ngspice refuses .noise under KLU. The deck asks for the sparse solver
    and goes through run_once with the sparse solver.
    """
    body = f"""
.param vdd={corner.vdda} vdd_dig={corner.vdd}
{bench.core_fixture(steady=True)}
{pinned}
.option sparse
.option itl1=5000
.control
set sqrnoise
op
let isink_op = i(vsink)
print isink_op
alter vdda acmag=1
noise v(vout) vdda dec {POINTS_PER_DECADE} {LOW_HZ:g} {HIGH_HZ:g} 1
setplot noise2
print onoise_total
setplot noise1
set filetype=ascii
write noise_spectra.raw all
.endc
"""
    text = bench.compose(corner, "* noise", body, upper=("mvx_ota", "mvx_core"))
    output = bench.run_once(corner, "noise", text)
    match = bench.FATAL.search(output)
    if match:
        raise bench.BenchError(f"noise: '{match.group(0).strip()}' in {corner.folder}/noise.log")
    return output


#----------------------------------------------------------------------
# spectra
#----------------------------------------------------------------------

def spectra(corner, name):
    """Vectors of an ASCII raw file, by name, in their order."""
    path = os.path.join(corner.folder, name)
    if not os.path.isfile(path):
        raise bench.BenchError("missing " + path)
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(count)]
        begin = next(index for index, line in enumerate(lines) if line.startswith("Values:")) + 1
        numbers = [float(line.split()[-1]) for line in lines[begin:] if line.strip()]
    except (StopIteration, ValueError, IndexError):
        raise bench.BenchError("garbled " + path)
    if len(numbers) != count * points or names[0] != "frequency":
        raise bench.BenchError("garbled " + path)
    data = np.array(numbers).reshape(points, count)
    return names, data


def band_power(frequency, density, low, high):
    """Integral of a density that follows a power law between points, as ngspice does."""
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    f, s = frequency[inside], density[inside]
    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        ratio = f2 / f1
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(ratio)
        else:
            total += s1 * f1 / (slope + 1) * (ratio ** (slope + 1) - 1)
    return total


def block(device):
    """Instance two levels deep that holds a device (xcore.xbuf for n.xcore.xbuf.xrz.nr1)."""
    fields = device.split(".")
    path = fields[1:-2] if len(fields) > 3 else fields[1:2] if len(fields) > 1 else fields
    return ".".join(path[:2])


def devices(names):
    """Per-device output vectors, without their sources (NAME_thermal and so on)."""
    vectors = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(vectors)
    result = []
    for name in dict.fromkeys(vectors):
        parts = name.split("_")
        if not any("_".join(parts[:cut]) in known for cut in range(2, len(parts))):
            result.append(name)
    return result


#----------------------------------------------------------------------
# bench
#----------------------------------------------------------------------

def measure(corner):
    pinned, isink_tran = settle(corner)
    output = analysis(corner, pinned)
    printed = bench.values(output, ["isink_op", "onoise_total"])

    iref_error = 100 * (printed["isink_op"] / isink_tran - 1)
    if abs(iref_error) > IREF_LIMIT_PCT:
        raise bench.BenchError(f"operating point misses the settled reference current by {iref_error:.3g} %")

    names, data = spectra(corner, "noise_spectra.raw")
    frequency = data[:, 0]
    decades = math.log10(frequency[-1] / frequency[0])
    if len(frequency) < 10 * decades or frequency[0] > LOW_HZ * 1.001 or frequency[-1] < HIGH_HZ * 0.999:
        raise bench.BenchError("noise sweep does not cover its band")

    # A fully-on switch can give a source of negative thermal noise, which
    # lowers the total or turns it to NaN, so every source is checked
    sources = data[:, 1:]
    bad = [names[1 + index] for index in range(sources.shape[1])
           if not np.all(np.isfinite(sources[:, index])) or np.min(sources[:, index]) < 0]
    if bad:
        raise bench.BenchError("negative or non-finite noise in " + ", ".join(sorted(set(bad))[:10]))

    column = {}
    for index, name in enumerate(names):
        column.setdefault(name, index)
    output_density = data[:, column["onoise_spectrum"]]
    total = band_power(frequency, output_density, LOW_HZ, HIGH_HZ)
    upper = band_power(frequency, output_density, UPPER_BAND_HZ, HIGH_HZ)

    # ngspice 45 prints wrong per-device totals in noise2 for the OSDI
    # devices (PSP and the r3 resistors), so each device's total is
    # integrated here from its noise1 density. The sum must give ngspice's
    # own total.
    shares = {name[len("onoise_"):]: band_power(frequency, data[:, column[name]], LOW_HZ, HIGH_HZ)
              for name in devices(names)}
    if abs(total / printed["onoise_total"] - 1) > TOTAL_MATCH:
        raise bench.BenchError(f"integrated {total:.4g} V2 against ngspice's {printed['onoise_total']:.4g} V2")
    if abs(sum(shares.values()) / total - 1) > TOTAL_MATCH:
        raise bench.BenchError("the devices' noise does not add up to the total")

    nulling = []
    for prefix in NULLING:
        found = [power for device, power in shares.items() if device.split(".", 1)[-1].startswith(prefix)]
        if not found or sum(found) <= 0:
            raise bench.BenchError(f"no noise from the nulling resistor {prefix.rstrip('.')}")
        nulling.append(sum(found))

    density = np.exp(np.interp(math.log(DENSITY_HZ), np.log(frequency), np.log(output_density)))

    bench.emit("vout_noise_uv", 1e6 * math.sqrt(total))
    bench.emit("vout_noise_100hz_uv", 1e6 * math.sqrt(upper))
    bench.emit("vout_density_1khz_nv", 1e9 * math.sqrt(density))
    bench.emit("rz_loop_noise_uv", 1e6 * math.sqrt(nulling[0]))
    bench.emit("rz_buffer_noise_uv", 1e6 * math.sqrt(nulling[1]))
    bench.emit("iref_error_pct", iref_error)
    ranked = sorted(shares.items(), key=lambda item: -item[1])[:TOP]
    for device, power in ranked:
        print(f"contributor {device} {1e6 * math.sqrt(power):.4g} {100 * power / total:.3g}%", flush=True)
    bench.emit("top_share_pct", 100 * sum(power for _, power in ranked) / total)

    blocks = {}
    for device, power in shares.items():
        blocks[block(device)] = blocks.get(block(device), 0.0) + power
    for name, power in sorted(blocks.items(), key=lambda item: -item[1])[:TOP]:
        print(f"block {name} {1e6 * math.sqrt(power):.4g} {100 * power / total:.3g}%", flush=True)


if __name__ == "__main__":
    bench.main(measure)

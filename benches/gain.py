#----------------------------------------------------------------------
# gain.py  VOUT against an imposed 300 mV threshold shift
#----------------------------------------------------------------------
import mvxbench as bench


def measure(corner):
    readings, fits = [], []
    for label, vfbo in (("fresh", bench.VFBO_NOMINAL), ("dosed", bench.VFBO_SHIFTED)):
        readings.append(bench.settled_reading(corner, f"gain_tran_{label}", vfbo=vfbo,
                                              headroom=True))
        fits.append(bench.reference_vt(corner, f"gain_fit_{label}", vfbo=vfbo))

    shift = fits[1].vt - fits[0].vt
    if shift < 0.2:
        raise bench.BenchError(f"imposed shift of {shift * 1e3:.1f} mV is too small")
    moved = readings[0]["vout_end"] - readings[1]["vout_end"]
    bench.emit("gain", moved / shift)
    bench.emit("shift_mv", 1e3 * shift)
    for label, reading in zip(("fresh", "dosed"), readings):
        bench.emit(f"pair_headroom_{label}_mv", 1e3 * reading["headroom"])
    bench.emit("pair_headroom_mv", 1e3 * min(reading["headroom"] for reading in readings))


if __name__ == "__main__":
    bench.main(measure)

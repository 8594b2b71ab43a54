#----------------------------------------------------------------------
# error.py  extraction error against the UICM reference
#----------------------------------------------------------------------
import mvxbench as bench


def measure(corner):
    reading = bench.settled_reading(corner, "error_tran")
    fit = bench.reference_vt(corner, "error_fit")

    extracted = reading["vdda_end"] - reading["vout_end"]
    drop = bench.phit(corner.temp)
    bench.emit("error_mv", 1e3 * (extracted - fit.vt))
    bench.emit("vt_v", fit.vt)
    bench.emit("n", fit.n)
    bench.emit("vds_over_phit", (reading["vs_end"] - reading["vd_end"]) / drop)
    bench.emit("vref_over_phit", (reading["vdda_end"] - reading["vref_end"]) / drop)
    bench.emit("buffer_offset_mv", 1e3 * (reading["vout_end"] - reading["vg_end"]))
    bench.emit("isink_over_is", reading["isink_end"] / fit.is_)


if __name__ == "__main__":
    bench.main(measure)

#----------------------------------------------------------------------
# drift.py  extraction error over temperature, box method
#----------------------------------------------------------------------
import mvxbench as bench

TEMPERATURES = (-20.0, 0.0, 27.0, 55.0, 85.0)


def measure(corner):
    errors = []
    for temp in TEMPERATURES:
        label = f"{temp:+.0f}c".replace("+", "p").replace("-", "m")
        reading = bench.settled_reading(corner, f"drift_tran_{label}", temp=temp)
        fit = bench.reference_vt(corner, f"drift_fit_{label}", temp=temp)
        errors.append(1e3 * (reading["vdda_end"] - reading["vout_end"] - fit.vt))
        bench.emit(f"error_{label}_mv", errors[-1])
    span = TEMPERATURES[-1] - TEMPERATURES[0]
    bench.emit("drift_mv_per_c", (max(errors) - min(errors)) / span)


if __name__ == "__main__":
    bench.main(measure)

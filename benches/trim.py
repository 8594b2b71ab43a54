#----------------------------------------------------------------------
# trim.py  one-point trim at 27 C, error at the corner's temperature
#----------------------------------------------------------------------
import mvxbench as bench

TRIM_TEMP = 27.0


def error_at(corner, fit, code, temp, label):
    reading = bench.settled_reading(corner, f"trim_{label}_{code}", temp=temp, code=code)
    return 1e3 * (reading["vdda_end"] - reading["vout_end"] - fit.vt)


def measure(corner):
    fit = bench.reference_vt(corner, "trim_fit_27c", temp=TRIM_TEMP)

    # The error rises with the code, since more sink current lowers the gate
    low, high = 0, 63
    errors = {}
    while high - low > 1:
        middle = (low + high) // 2
        errors[middle] = error_at(corner, fit, middle, TRIM_TEMP, "search")
        if errors[middle] > 0:
            high = middle
        else:
            low = middle
    for code in (low, high):
        if code not in errors:
            errors[code] = error_at(corner, fit, code, TRIM_TEMP, "search")
    code = min((low, high), key=lambda candidate: abs(errors[candidate]))

    if corner.temp == TRIM_TEMP:
        trimmed = errors[code]
    else:
        hot_fit = bench.reference_vt(corner, "trim_fit_corner")
        trimmed = error_at(corner, hot_fit, code, None, "corner")
    bench.emit("error_mv", trimmed)
    bench.emit("code", code)
    bench.emit("error_27c_mv", errors[code])
    bench.emit("step_mv", abs(errors[high] - errors[low]))


if __name__ == "__main__":
    bench.main(measure)

#----------------------------------------------------------------------
# wakeup_codes.py  wake-up at the lowest and highest trim codes
#----------------------------------------------------------------------

import mvxbench as bench
import wakeup


def measure(corner):
    wakeup.sequencer(corner)

    runs = {code: wakeup.one_run(corner, f"code{code}", None, code) for code in (0, 63)}
    bench.emit("ready_margin_us", min(run["ready_margin_us"] for run in runs.values()))
    bench.emit("t_settle_us", max(run["t_settle_us"] for run in runs.values()))
    for code, run in runs.items():
        bench.emit(f"ready_margin_code{code}_us", run["ready_margin_us"])
        bench.emit(f"read_error_code{code}_mv", run["read_error_mv"])


if __name__ == "__main__":
    bench.main(measure)

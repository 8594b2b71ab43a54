#----------------------------------------------------------------------
# seq.py  sequencer bench and reset test on the model, in Icarus
#----------------------------------------------------------------------
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = [os.path.join(ROOT, "model", "mvx_model.sv"),
          os.path.join(ROOT, "rtl", "mvx_seq.sv")]

# Testbench top, its file and the figures it must print
RUNS = (
    ("seq_tb", "benches/seq_tb.sv", ("failures", "checks")),
    ("seq_reset_tb", "benches/seq_reset_tb.sv", ("unknown_outputs",)),
)

FIGURE = re.compile(r"^(\w+) = (\d+)$")
FAIL = re.compile(r"^FAIL \S+us \S+ \S.*$")
EXPECT = re.compile(r"^expect (error|warning): \S.*$")

# The model's $error and $warning as Icarus prints them, each followed by
# a line with the time and scope
FLAG = re.compile(r"^(ERROR|WARNING): \S*mvx_model\.sv:\d+: -?\d+\.\d+ us: \S.*, so (.*)$")
SCOPE = re.compile(r"^\s+Time: \d+\s+Scope: [\w.$]+$")
OUTCOME = {
    "ERROR": ("VOUT and READY are invalid until EN falls with both supplies in range",),
    "WARNING": ("VOUT is invalid until VDDA is back in its range",
                "the model reads its unknown bits as 0",
                "VOUT moves while READY stays high"),
}


class BenchError(Exception):
    pass


def compile_bench(folder, top, testbench):
    target = os.path.join(folder, top + ".vvp")
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", target,
               *DESIGN, os.path.join(ROOT, testbench)]
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(folder, top + "_compile.log"), "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {top}: {result.stderr.strip()}")
    return target


def run_bench(folder, top, vvp):
    result = subprocess.run(["vvp", "-n", vvp], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, top + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on {top} with status {result.returncode}, "
                         f"see {folder}/{top}.log")
    return result.stdout.splitlines()


def parse(top, lines, names):
    """Figures, FAIL lines and the count of flags that the model missed or added."""
    figures = {}
    fails = 0
    flag_errors = 0
    waiting = None
    index = 0

    while index < len(lines):
        line = lines[index]
        number = index + 1
        index += 1
        match = FIGURE.match(line)
        flag = FLAG.match(line)
        expect = EXPECT.match(line)
        if match:
            if match.group(1) not in names or match.group(1) in figures:
                raise BenchError(f"{top} line {number}: unexpected figure: {line}")
            figures[match.group(1)] = int(match.group(2))
        elif FAIL.match(line):
            fails += 1
        elif expect:
            if waiting is not None:
                print(f"{top}: no model flag after '{waiting.group(0)}'", file=sys.stderr)
                flag_errors += 1
            waiting = expect
        elif flag and flag.group(2) in OUTCOME[flag.group(1)]:
            if index >= len(lines) or not SCOPE.match(lines[index]):
                raise BenchError(f"{top} line {number}: model flag without its scope line: {line}")
            index += 1
            if waiting is None:
                print(f"{top}: model flag that no step provoked: {line}", file=sys.stderr)
                flag_errors += 1
            elif waiting.group(1) != flag.group(1).lower():
                print(f"{top}: '{waiting.group(0)}' answered by a {flag.group(1).lower()}: {line}",
                      file=sys.stderr)
                flag_errors += 1
            waiting = None
        else:
            raise BenchError(f"{top} line {number}: cannot parse: {line}")

    if waiting is not None:
        print(f"{top}: no model flag after '{waiting.group(0)}'", file=sys.stderr)
        flag_errors += 1

    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{top} printed no {', '.join(missing)}")
    return figures, fails, flag_errors


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise BenchError("SIGNOFF_DIR is not set to a folder")

    results = {}
    for top, testbench, names in RUNS:
        vvp = compile_bench(folder, top, testbench)
        results[top] = parse(top, run_bench(folder, top, vvp), names)

    figures, fails, flag_errors = results["seq_tb"]
    if figures["checks"] == 0:
        raise BenchError("seq_tb made no checks")
    if fails != figures["failures"]:
        raise BenchError(f"seq_tb printed {fails} FAIL lines for failures = {figures['failures']}")

    reset, reset_fails, reset_flag_errors = results["seq_reset_tb"]
    if reset_fails != reset["unknown_outputs"]:
        raise BenchError(f"seq_reset_tb printed {reset_fails} FAIL lines "
                         f"for unknown_outputs = {reset['unknown_outputs']}")

    # A flag that the model missed or added is a failure of the logic
    print(f"failures = {figures['failures'] + flag_errors + reset_flag_errors}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"bench error: {error}", file=sys.stderr)
        sys.exit(1)

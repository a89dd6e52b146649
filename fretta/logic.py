# ----------------------------------------------------------------------------
# logic.py : logic bench around the model and reset test, in Icarus
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess
import sys

from fretta.model import SOURCES as MODEL_SOURCES
from fretta.results import ResultError

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = "rtl/fretta_sar.sv"
RESET_TEST = "tests/logic/reset_test.sv"
LOGIC_BENCH = "tests/logic/logic_bench.sv"
BUILD = ROOT / "build" / "logic"

# Ideal parameter sets, each with the stride of its ramp. The offset sets
# push stage-1 decisions into the redundancy, so a fifth of the codes is
# enough there and keeps the three runs near 20 CPU seconds.
BENCH_RUNS = (
    ("tests/cases/model_ideal.txt",       1),
    ("tests/cases/model_offset_high.txt", 5),
    ("tests/cases/model_offset_low.txt",  5),
)

# Icarus can run for minutes on a broken loop; the longest run takes seconds
TIMEOUT_S = 120

_COUNT = re.compile(r"^failures = (\d+)\s*$")
_SUMMARIES = {
    "reset_test": re.compile(r"^reset_test: (\d+) samples over (\d+) conversions"),
    "logic_bench": re.compile(r"^logic_bench: (\d+) codes and (\d+) phase samples checked"),
}


# ----------------------------------------------------------------------------
# Log reader
# ----------------------------------------------------------------------------

def _summary(line):
    for name, pattern in _SUMMARIES.items():
        match = pattern.match(line)
        if match:
            return name, int(match.group(1))
    return None, 0


def failures_from_log(text, expected):
    """Sum of the failure counts in a log of the tests named in expected.

    Every count must stand on the line after its test's closing summary,
    and the log must hold exactly the tests of expected, in any order.
    """
    lines = text.splitlines()
    found = []
    total = 0
    for index, line in enumerate(lines):
        if line.startswith("failures"):
            if not _COUNT.match(line):
                raise ResultError(f"garbled failure count {line!r}")
            if index == 0 or _summary(lines[index - 1])[0] is None:
                raise ResultError("failure count without a closing summary before it")
        name, checked = _summary(line)
        if name is None:
            continue
        if checked == 0:
            raise ResultError(f"{name} checked nothing")
        count = _COUNT.match(lines[index + 1]) if index + 1 < len(lines) else None
        if not count:
            raise ResultError(f"{name} summary without a failure count after it")
        found.append(name)
        total += int(count.group(1))
    if sorted(found) != sorted(expected):
        raise ResultError(f"log holds {', '.join(found) or 'no test'}, "
                          f"expected {', '.join(expected)}")
    return total


def reset_failures_from_log(text):
    """Failure count of a reset test log; a log that did not finish is an error."""
    return failures_from_log(text, ["reset_test"])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def _run(command):
    try:
        result = subprocess.run(command, capture_output=True, text=True,
                                timeout=TIMEOUT_S, cwd=ROOT)
    except FileNotFoundError as error:
        raise ResultError(f"{command[0]} not found") from error
    except subprocess.TimeoutExpired as error:
        raise ResultError(f"{command[0]} ran over {TIMEOUT_S} s") from error
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output:
        raise ResultError(f"{' '.join(command[:2])} exited with {result.returncode}: "
                          f"{output.strip()[-400:]}")
    return output


def run_tests(folder=BUILD):
    """Compile and run the reset test and the logic bench; return the log."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    reset_image = folder / "reset_test.vvp"
    bench_image = folder / "logic_bench.vvp"
    bench_sources = [source for source in MODEL_SOURCES if not source.endswith("model_bench.sv")]
    if RTL not in bench_sources:
        raise ResultError(f"the model's sources do not hold {RTL}")

    log = ""
    try:
        _run(["iverilog", "-g2012", "-o", str(reset_image), RESET_TEST, RTL])
        log += _run(["vvp", "-n", str(reset_image)])
        _run(["iverilog", "-g2012", "-o", str(bench_image), LOGIC_BENCH] + bench_sources)
        for params, stride in BENCH_RUNS:
            log += _run(["vvp", "-n", str(bench_image), f"+params={params}", f"+stride={stride}"])
    finally:
        (folder / "logic.log").write_text(log)
    return log


def main():
    folder = os.environ.get("SIGNOFF_DIR") or BUILD
    expected = ["reset_test"] + ["logic_bench"] * len(BENCH_RUNS)
    try:
        log = run_tests(folder)
        failures = failures_from_log(log, expected)
    except (OSError, ResultError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    shown = [line for line in log.splitlines() if "FAIL" in line or "unknown" in line]
    for line in shown[:20]:
        print(line, file=sys.stderr)
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

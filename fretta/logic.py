# ----------------------------------------------------------------------------
# logic.py : Icarus reset test of the SAR logic
# ----------------------------------------------------------------------------

import pathlib
import re
import subprocess
import sys

from fretta.results import ResultError

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "fretta_sar.sv"
RESET_TEST = ROOT / "tests" / "logic" / "reset_test.sv"
BUILD = ROOT / "build" / "logic"

# Icarus can run for minutes on a broken loop; the test takes under a second
TIMEOUT_S = 120

_FAILURES = re.compile(r"^failures = (\d+)\s*$", re.MULTILINE)
_DONE = re.compile(r"^reset_test: (\d+) samples over (\d+) conversions", re.MULTILINE)


def reset_failures_from_log(text):
    """Failure count of a reset test log; a log that did not finish is an error."""
    counts = _FAILURES.findall(text)
    if len(counts) != 1:
        raise ResultError(f"reset test log has {len(counts)} failure counts, expected one")
    done = _DONE.search(text)
    if not done:
        raise ResultError("reset test log has no closing summary")
    if int(done.group(1)) == 0:
        raise ResultError("reset test took no samples")
    return int(counts[0])


def run_reset_test(rtl=RTL, build=BUILD):
    """Compile and run the reset test, and return its failure count."""
    build = pathlib.Path(build)
    build.mkdir(parents=True, exist_ok=True)
    image = build / "reset_test.vvp"
    log = build / "reset_test.log"

    steps = [
        ["iverilog", "-g2012", "-o", str(image), str(RESET_TEST), str(rtl)],
        ["vvp", "-n", str(image)],
    ]
    output = ""
    for command in steps:
        try:
            result = subprocess.run(command, capture_output=True, text=True,
                                    timeout=TIMEOUT_S, cwd=ROOT)
        except FileNotFoundError as error:
            raise ResultError(f"{command[0]} not found") from error
        except subprocess.TimeoutExpired as error:
            raise ResultError(f"{command[0]} ran over {TIMEOUT_S} s") from error
        output += result.stdout + result.stderr
        if result.returncode != 0:
            log.write_text(output)
            raise ResultError(f"{command[0]} exited with {result.returncode}, see {log}")

    log.write_text(output)
    return reset_failures_from_log(output)


def main():
    try:
        failures = run_reset_test()
    except ResultError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

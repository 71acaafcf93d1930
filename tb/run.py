"""Trim sequencer bench: cocotb tests and the reset test on Icarus Verilog"""

import os
import re
import subprocess
import sys
from pathlib import Path

from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_sequencer.sv"
RESET_TEST = ROOT / "tb" / "reset_test.sv"

# The default build, and a short one without a settling wait
BUILDS = [
    {"VOTES": 5, "SETTLE": 20},
    {"VOTES": 3, "SETTLE": 0},
]


def run_cocotb(work, parameters):
    """Build and run every cocotb test at one set of parameters; returns (tests, failures)."""
    name = "votes%d_settle%d" % (parameters["VOTES"], parameters["SETTLE"])
    build_dir = work / name
    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel="trim_sequencer", parameters=parameters,
                 build_dir=build_dir, timescale=("1ns", "1ps"), always=True)
    environment = {
        "SEQUENCER_VOTES": str(parameters["VOTES"]),
        "SEQUENCER_SETTLE": str(parameters["SETTLE"]),
    }
    results = runner.test(test_module="tb.test_trim_sequencer", hdl_toplevel="trim_sequencer",
                          build_dir=build_dir, test_dir=build_dir, extra_env=environment,
                          results_xml=str(build_dir / "results.xml"), seed=1)
    if not Path(results).is_file():
        raise RuntimeError("no results from the cocotb run %s" % name)
    tests, failures = get_results(Path(results))
    if tests == 0:
        raise RuntimeError("the cocotb run %s ran no test" % name)
    print("%s: %d tests, %d failed" % (name, tests, failures), flush=True)
    return tests, failures


def run_reset_test(work):
    """Compile and run the reset test; returns the count of unknown output bits."""
    image = work / "reset_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RESET_TEST), str(RTL)], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    print(result.stdout, end="", flush=True)
    if result.returncode != 0:
        raise RuntimeError("the reset test exited with %d:\n%s" % (result.returncode, result.stderr))
    return unknown_bits(result.stdout)


def unknown_bits(text):
    """The count of unknown output bits that the reset test printed, exactly once."""
    found = re.findall(r"^unknown output bits after reset: (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError("the reset test printed %d counts of unknown bits, not one" % len(found))
    return int(found[0])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequencer").resolve()
    work.mkdir(parents=True, exist_ok=True)
    os.environ.setdefault("TMPDIR", "/tmp")
    sys.path.insert(0, str(ROOT))

    total = failed = 0
    for parameters in BUILDS:
        print("== cocotb, VOTES = %d, SETTLE = %d" % (parameters["VOTES"], parameters["SETTLE"]), flush=True)
        tests, failures = run_cocotb(work, parameters)
        total += tests
        failed += failures

    print("== reset test", flush=True)
    unknown = run_reset_test(work)

    print("tests = %d" % total)
    print("failures = %d" % failed)
    print("reset_unknown = %d" % unknown)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, subprocess.CalledProcessError) as error:
        sys.exit("sequencer bench failed: %s" % error)

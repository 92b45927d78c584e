"""Reset test of hasp_ctrl in Icarus"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "hasp_ctrl.sv"
TESTBENCH = ROOT / "tests" / "logic" / "reset_tb.sv"
FIGURES = ("unknown_after_reset", "unknown_after_cycles", "unknown_bits")


class ResetTestError(RuntimeError):
    pass


def parse_unknown(text):
    """Unknown output bits from the testbench's printout, or ResetTestError."""
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ResetTestError(f"expected one line '{name} = N' in the simulator output, found {len(found)}")
        if not re.fullmatch(r"\d+", found[0]):
            raise ResetTestError(f"{name} is not a count: {found[0]!r}")
        values[name] = int(found[0])
    if values["unknown_bits"] != values["unknown_after_reset"] + values["unknown_after_cycles"]:
        raise ResetTestError("unknown_bits is not the sum of its two parts")
    return values["unknown_bits"]


def run_tool(command, cwd):
    print("running", " ".join(str(part) for part in command), flush=True)
    try:
        result = subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ResetTestError(f"{command[0]} not found") from error
    if result.returncode != 0:
        raise ResetTestError(f"{Path(str(command[0])).name} exit {result.returncode}\n{result.stdout}{result.stderr}")
    return result.stdout + result.stderr


def reset_unknown(build_dir, rtl=RTL, testbench=TESTBENCH, iverilog="iverilog", vvp="vvp"):
    """Compile and run the reset testbench, and return its count of unknown output bits."""
    build = Path(build_dir).resolve()
    build.mkdir(parents=True, exist_ok=True)
    for source in (rtl, testbench):
        if not Path(source).is_file():
            raise ResetTestError(f"no source {source}")

    # compile and simulate
    image = build / "reset_tb.vvp"
    image.unlink(missing_ok=True)
    run_tool([iverilog, "-g2012", "-s", "reset_tb", "-o", image, testbench, rtl], build)
    if not image.is_file():
        raise ResetTestError("iverilog wrote no image")
    output = run_tool([vvp, "-n", image], build)
    (build / "reset_tb.log").write_text(output)

    # read the count; the testbench's own lines are echoed as comments, not figures
    for line in output.splitlines():
        print(f"# reset test: {line}", flush=True)
    return parse_unknown(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build_dir", nargs="?", default=ROOT / "build" / "logic_reset")
    args = parser.parse_args()
    try:
        unknown = reset_unknown(args.build_dir)
    except ResetTestError as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknown = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

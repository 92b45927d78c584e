"""Icarus runs of the logic cases"""

import json
import pickle
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
RTL = ROOT / "rtl" / "hasp_ctrl.sv"
TOP = "hasp_ctrl"
TIMESCALE = ("1ps", "1ps")

# The simulator's Python takes its path from ours, so the harness and the model package
# must both be on it.
for folder in (HERE, ROOT):
    while str(folder) in sys.path:
        sys.path.remove(str(folder))
    sys.path.insert(0, str(folder))

from figures import parse_result  # noqa: E402


class CaseCrash(RuntimeError):
    """A case could not run to a verdict."""


def check_tools():
    """Raise CaseCrash unless Icarus, cocotb, the RTL and the loop model are all here."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CaseCrash(f"{tool} not found")
    if not RTL.is_file():
        raise CaseCrash(f"{RTL.relative_to(ROOT)} not found")
    try:
        import cocotb_tools.runner  # noqa: F401
        from model.loop import Loop, Params  # noqa: F401
    except ImportError as error:
        raise CaseCrash(f"cannot import {error.name}") from error


def build(folder):
    """Compile hasp_ctrl for cocotb in folder/sim_build and return the runner."""
    from cocotb_tools.runner import get_runner

    check_tools()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel=TOP, build_dir=folder / "sim_build", timescale=TIMESCALE,
                     always=True, log_file=folder / "build.log")
    except RuntimeError as error:
        raise CaseCrash(f"hasp_ctrl does not compile, see {folder / 'build.log'}") from error
    return runner


def run_case(runner, folder, label, case, params, args=None):
    """Run one case in folder/label and return (case, verdict, reason, figures)."""
    work = Path(folder).resolve() / label
    work.mkdir(parents=True, exist_ok=True)
    result = work / "result.txt"
    result.unlink(missing_ok=True)
    with open(work / "params.pickle", "wb") as handle:
        pickle.dump(params, handle)
    # fix cocotb's own seed as well, though the cases draw only from the model's seeded generators
    env = {
        "COCOTB_RANDOM_SEED": "1",
        "LOGIC_CASE": case,
        "LOGIC_ARGS": json.dumps(args or {}),
        "LOGIC_PARAMS": str(work / "params.pickle"),
        "LOGIC_RESULT": str(result),
    }
    try:
        runner.test(test_module="cases", hdl_toplevel=TOP, build_dir=runner.build_dir, test_dir=work,
                    extra_env=env, results_xml=str(work / "results.xml"), log_file=work / "sim.log")
    except (RuntimeError, SystemExit) as error:
        raise CaseCrash(f"{label}: simulation failed, see {work / 'sim.log'}") from error
    if not result.is_file():
        raise CaseCrash(f"{label}: no verdict, see {work / 'sim.log'}")
    try:
        outcome = parse_result(result.read_text())
    except ValueError as error:
        raise CaseCrash(f"{label}: {error}") from error
    if outcome[0] != case:
        raise CaseCrash(f"{label}: result names case {outcome[0]}")
    return outcome

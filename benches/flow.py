"""Flow bench"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
from corner_runs import cpu_seconds  # noqa: E402

WORK = ROOT / "build" / "flow"
RUN = Path("hasp_ctrl") / "base"
LIBERTY = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CORNERS = {
    "slow": {"cold": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "hot": "sky130_fd_sc_hd__ss_100C_1v60.lib"},
    "fast": {"cold": "sky130_fd_sc_hd__ff_n40C_1v95.lib", "hot": "sky130_fd_sc_hd__ff_100C_1v95.lib"},
}
SECTIONS = ("setup", "hold", "worst", "checks", "netlist", "end")
SLACK_TOLERANCE_NS = 2e-3

ROW = re.compile(r"^(\S+) \(([^()]*)\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (.+)$")
WARNING = re.compile(r"^Warning: There (?:is|are) (\d+) (.+)\.$")


class FlowError(RuntimeError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"{what} is not finite: {text!r}")
    return value


def count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{what} is not a count: {text!r}")
    return int(text)


def split_sections(text):
    """Return the report's sections as {name: [lines]}, with the lines ahead of the first under ''."""
    sections = {"": []}
    name = ""
    for line in text.splitlines():
        found = re.fullmatch(r"== (\w+)", line.strip())
        if found:
            name = found.group(1)
            if name in sections:
                raise FlowError(f"section {name} appears twice")
            sections[name] = []
        else:
            sections[name].append(line)
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise FlowError(f"report has no section {', '.join(missing)}")
    return sections


def worst_endpoint_slack(lines, kind):
    """Least slack of the endpoint rows of a setup or hold section of report_checks -format end."""
    heading = "max_delay/setup" if kind == "setup" else "min_delay/hold"
    slacks = []
    group = None
    for line in lines:
        text = line.strip()
        if not text or set(text) == {"-"} or text.startswith(("Required", "Endpoint")):
            continue
        found = GROUP.match(text)
        if found:
            if found.group(1) != heading:
                raise FlowError(f"{kind} section holds a {found.group(1)} group")
            group = found.group(2)
            continue
        found = ROW.match(text)
        if not found or group is None:
            raise FlowError(f"unreadable line in the {kind} section: {text!r}")
        required = number(found.group(3), "required time")
        actual = number(found.group(4), "arrival time")
        slack = number(found.group(5), "slack")

        # a setup slack is required less arrival, and a hold slack the other way round
        expected = required - actual if kind == "setup" else actual - required
        if abs(expected - slack) > SLACK_TOLERANCE_NS:
            raise FlowError(f"{kind} slack {slack} of {found.group(1)} does not follow from its times")
        if (slack < 0) != (found.group(6) == "VIOLATED"):
            raise FlowError(f"{kind} slack {slack} of {found.group(1)} is marked {found.group(6)}")
        slacks.append(slack)
    if not slacks:
        raise FlowError(f"the {kind} section has no endpoint")
    return min(slacks)


def reported_worst(lines):
    """The 'worst slack max' and 'worst slack min' lines as (setup, hold)."""
    values = {}
    for line in lines:
        text = line.strip()
        if not text:
            continue
        found = re.fullmatch(r"worst slack (max|min) (\S+)", text)
        if not found or found.group(1) in values:
            raise FlowError(f"unreadable line in the worst section: {text!r}")
        values[found.group(1)] = number(found.group(2), "worst slack")
    if set(values) != {"max", "min"}:
        raise FlowError("the worst section needs one max and one min line")
    return values["max"], values["min"]


def check_counts(lines):
    """Constraint warnings of check_setup, and the slew and capacitance violations."""
    warnings = 0
    values = {}
    listing = False
    for line in lines:
        if not line.strip():
            continue
        found = WARNING.match(line.strip())
        if found:
            warnings += int(found.group(1))
            listing = True
            continue
        if listing and line[:1].isspace():
            continue
        listing = False
        found = re.fullmatch(r"(max_slew_violations|max_capacitance_violations) (\S+)", line.strip())
        if not found or found.group(1) in values:
            raise FlowError(f"unreadable line in the checks section: {line.strip()!r}")
        values[found.group(1)] = count(found.group(2), found.group(1))
    if len(values) != 2:
        raise FlowError("the checks section needs its slew and capacitance counts")
    return warnings, values["max_slew_violations"] + values["max_capacitance_violations"]


def netlist_size(lines):
    values = {}
    for line in lines:
        text = line.strip()
        if not text:
            continue
        found = re.fullmatch(r"(area_um2|cells) (\S+)", text)
        if not found or found.group(1) in values:
            raise FlowError(f"unreadable line in the netlist section: {text!r}")
        values[found.group(1)] = found.group(2)
    if set(values) != {"area_um2", "cells"}:
        raise FlowError("the netlist section needs area_um2 and cells")
    area = number(values["area_um2"], "area")
    cells = count(values["cells"], "cell count")
    if area <= 0 or cells == 0:
        raise FlowError("the netlist is empty")
    return area, cells


def parse_timing(text, corner):
    """Figures of one corner's timing report, as a dict."""
    sections = split_sections(text)

    # only the corner's own lines may come ahead of the report, so a warning from reading the
    # netlist, parasitics or constraints fails it
    heading = [line.strip() for line in sections[""] if line.strip()]
    if not heading or heading[0] != f"corner {corner}" or len(heading) != 2 or not heading[1].startswith("liberty "):
        raise FlowError(f"unexpected lines ahead of the {corner} report: {heading[:4]}")
    if any(line.strip() for line in sections["end"]):
        raise FlowError("lines after the end of the report")
    setup = worst_endpoint_slack(sections["setup"], "setup")
    hold = worst_endpoint_slack(sections["hold"], "hold")

    # the endpoint rows must agree with the timer's own worst slack
    worst_setup, worst_hold = reported_worst(sections["worst"])
    if abs(worst_setup - setup) > SLACK_TOLERANCE_NS or abs(worst_hold - hold) > SLACK_TOLERANCE_NS:
        raise FlowError(f"worst slack {worst_setup}, {worst_hold} differs from the endpoints' {setup}, {hold}")
    warnings, electrical = check_counts(sections["checks"])
    area, cells = netlist_size(sections["netlist"])
    return {"setup": setup, "hold": hold, "constraint_warnings": warnings, "slew_cap": electrical,
            "area_um2": area, "cells": cells}


def corner_slacks(timing):
    """Each corner's setup and hold slack, the worse of its cold and hot libraries."""
    figures = {}
    for corner, libraries in CORNERS.items():
        runs = [f"{corner}_{temperature}" for temperature in libraries]
        missing = [run for run in runs if run not in timing]
        if missing:
            raise FlowError(f"no timing of {', '.join(missing)}")
        for kind in ("setup", "hold"):
            figures[f"{kind}_slack_{corner}_ns"] = min(timing[run][kind] for run in runs)
    return figures


def route_drc_count(report, metrics):
    """Violations in the router's DRC report, checked against the router's own count."""
    if not Path(report).is_file():
        raise FlowError(f"no routing DRC report {report}")
    listed = sum(1 for line in Path(report).read_text().splitlines() if line.startswith("violation type:"))
    counted = metric(metrics, "detailedroute__route__drc_errors")
    if listed != counted:
        raise FlowError(f"routing DRC report lists {listed} violations, the router counted {counted}")
    return listed


def antenna_count(text):
    """Net and pin violations of check_antennas."""
    values = {}
    for kind, code in (("net", "ANT-0002"), ("pin", "ANT-0001")):
        found = re.findall(rf"\[INFO {code}\] Found (\S+) {kind} violations\.", text)
        if len(found) != 1:
            raise FlowError(f"expected one {code} line from check_antennas, found {len(found)}")
        values[kind] = count(found[0], f"antenna {kind} violations")
    return values["net"] + values["pin"]


def metric(path, key):
    if not Path(path).is_file():
        raise FlowError(f"no metrics file {path}")
    try:
        data = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable metrics file {path}: {error}") from None
    if key not in data:
        raise FlowError(f"{path} has no {key}")
    value = data[key]
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"{key} in {path} is not a count: {value!r}")
    return value


def flow_drv_count(metrics):
    """The flow's own final slew, capacitance and fanout checks."""
    keys = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout")
    return sum(metric(metrics, key) for key in keys)


def run_tool(command, log, env=None):
    print("flow bench: running", " ".join(str(part) for part in command), flush=True)
    try:
        with open(log, "w") as output:
            result = subprocess.run([str(part) for part in command], cwd=ROOT, stdout=output,
                                    stderr=subprocess.STDOUT, env=env)
    except FileNotFoundError:
        raise FlowError(f"{command[0]} not found") from None
    text = Path(log).read_text()
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-30:])
        raise FlowError(f"{Path(str(command[0])).name} exit {result.returncode}, see {log}\n{tail}")
    return text


def main():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FlowError("PDK_ROOT is not set")

    # whole flow from an empty build/flow
    log = ROOT / "build" / "flow.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    print(f"flow bench: the flow's log is {log}", flush=True)
    run_tool(["make", "flow"], log)
    results = WORK / "results" / "sky130hd" / RUN
    logs = WORK / "logs" / "sky130hd" / RUN
    reports = WORK / "reports" / "sky130hd" / RUN
    for name in ("6_final.v", "6_final.spef", "6_final.odb"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")

    # Each corner is timed alone, with the final parasitics, at -40 and 100 C. At 1.60 V the cold
    # library is the slower one for some paths and the hot one for others, so a corner's figure
    # is the worse of the two.
    timing = {}
    folder = WORK / "timing"
    folder.mkdir(exist_ok=True)
    for corner, libraries in CORNERS.items():
        for temperature, liberty in libraries.items():
            run = f"{corner}_{temperature}"
            env = dict(os.environ, HASP_CORNER=run, HASP_LIBERTY=str(Path(pdk) / LIBERTY / liberty),
                       HASP_NETLIST=str(results / "6_final.v"), HASP_SPEF=str(results / "6_final.spef"),
                       HASP_SDC=str(ROOT / "flow" / "hasp_ctrl.sdc"), HASP_PATHS=str(folder / f"{run}_paths.rpt"))
            text = run_tool(["sta", "-no_init", "-no_splash", "-exit", ROOT / "flow" / "timing.tcl"],
                            folder / f"{run}.rpt", env)
            timing[run] = parse_timing(text, run)
            print(f"flow bench: {corner} corner, {liberty}: setup {timing[run]['setup']:.3f} ns, "
                  f"hold {timing[run]['hold']:.3f} ns", flush=True)
    sizes = {(figures["area_um2"], figures["cells"]) for figures in timing.values()}
    if len(sizes) != 1:
        raise FlowError(f"the corners read different netlists: {sorted(sizes)}")
    area, cells = sizes.pop()

    # routing, antenna and the flow's own checks
    env = dict(os.environ, HASP_ODB=str(results / "6_final.odb"))
    antenna_text = run_tool(["openroad", "-no_init", "-no_splash", "-exit", ROOT / "flow" / "antennas.tcl"],
                            WORK / "antennas.log", env)
    parts = {
        "routing_drc": route_drc_count(reports / "5_route_drc.rpt", logs / "5_2_route.json"),
        "antenna": antenna_count(antenna_text),
        "flow_drv": flow_drv_count(logs / "6_report.json"),
        "constraint_warnings": max(figures["constraint_warnings"] for figures in timing.values()),
        "corner_slew_cap": sum(figures["slew_cap"] for figures in timing.values()),
    }

    print(f"flow bench: {cpu_seconds():.0f} s CPU in all")
    for name, value in parts.items():
        print(f"violations_{name} = {value}")
    print(f"violations = {sum(parts.values())}")
    for name, value in corner_slacks(timing).items():
        print(f"{name} = {value:.4f}")
    print(f"area_um2 = {area:.1f}")
    print(f"cells = {cells}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

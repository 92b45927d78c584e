#!/usr/bin/env python3
"""Block benches at the range crossings"""

import csv
import io
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/hasp.toml")
FOLDER = Path("build/crossings")
PARALLEL = 2

BENCHES = ["bias", "outbuf", "sampler", "prescaler", "refloss", "pumps", "kickback", "startpoint", "ring"]

# Passives go against the transistors: res and cap low with the slow process, high with the fast.
CROSSINGS = [
    {"name": "ss_cold_1v71", "process": "ss", "vdd": 1.71, "temp": -40, "res": "low", "cap": "low"},
    {"name": "ss_cold_1v89", "process": "ss", "vdd": 1.89, "temp": -40, "res": "low", "cap": "low"},
    {"name": "ff_hot_1v71", "process": "ff", "vdd": 1.71, "temp": 105, "res": "high", "cap": "high"},
    {"name": "ff_hot_1v89", "process": "ff", "vdd": 1.89, "temp": 105, "res": "high", "cap": "high"},
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"([A-Za-z_]\w*)=({NUMBER})(?:\.\.({NUMBER}))?")
MORE = re.compile(r"\s+and (\d+) more$")


class CrossingError(Exception):
    pass


def log(message):
    print(f"# crossings: {message}", flush=True)


# Limits

def read_rows(paths):
    """Return {figure: [row, ...]} from the [[spec]] entries of the given configuration files.

    A row is a dict with name, figure, min and max (None where absent), unit, corners and stretch."""
    rows = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise CrossingError(f"{path}: missing")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise CrossingError(f"{path}: {error}") from None
        specs = data.get("spec", [])
        if not isinstance(specs, list):
            raise CrossingError(f"{path}: spec is not a list of tables")
        for spec in specs:
            name = spec.get("name")
            figure = spec.get("figure")
            if not isinstance(name, str) or not isinstance(figure, str) or figure.count(".") != 1:
                raise CrossingError(f"{path}: row {name!r} has no figure of the form bench.name")
            limits = {key: spec.get(key) for key in ("min", "max")}
            for key, value in limits.items():
                if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                          or not math.isfinite(value)):
                    raise CrossingError(f"{path}: row {name} has a {key} that is not a number")
            if limits["min"] is None and limits["max"] is None:
                raise CrossingError(f"{path}: row {name} has neither min nor max")
            rows.setdefault(figure, []).append({
                "name": name, "figure": figure, "min": limits["min"], "max": limits["max"],
                "unit": spec.get("unit", ""), "corners": spec.get("corners"),
                "stretch": bool(spec.get("stretch", False))})
    return rows


def limit_text(row):
    unit = f" {row['unit']}" if row["unit"] else ""
    if row["min"] is not None and row["max"] is not None:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif row["min"] is not None:
        text = f"at least {row['min']:g}{unit}"
    else:
        text = f"at most {row['max']:g}{unit}"
    if row["stretch"]:
        text += " (stretch)"
    if row["corners"]:
        text += f" (row held at {', '.join(row['corners'])})"
    return text


def holds(row, values):
    """True when every value lies inside the row's limits."""
    return all((row["min"] is None or value >= row["min"]) and (row["max"] is None or value <= row["max"])
               for value in values)


# Figures

def read_figures(output, bench, corner):
    """Return ({name: (low, high)}, hidden) from the line that signoff sim prints for one bench at one corner.

    A figure printed once has low == high. The line may end in "and N more", for N figures it did not show.
    Any other item that is not name=number or name=low..high fails."""
    prefix = f"{bench} {corner}:"
    lines = [line.strip() for line in output.splitlines() if line.strip().startswith(prefix)]
    if len(lines) != 1:
        raise CrossingError(f"{len(lines)} figure lines, one expected")
    body = lines[0][len(prefix):].strip()
    hidden = 0
    more = MORE.search(body)
    if more:
        hidden = int(more.group(1))
        body = body[:more.start()]
    if not body:
        raise CrossingError("no figures")
    figures = {}
    for item in body.split(", "):
        match = FIGURE.fullmatch(item.strip())
        if not match:
            raise CrossingError(f"cannot read '{item}'")
        name, low, high = match.group(1), float(match.group(2)), match.group(3)
        high = float(high) if high is not None else low
        if not (math.isfinite(low) and math.isfinite(high)) or high < low:
            raise CrossingError(f"{name} is not a finite value or range")
        if name in figures:
            raise CrossingError(f"{name} printed twice")
        figures[name] = (low, high)
    return figures, hidden


def read_row_values(text, corner):
    """Return {row: value} from the values.csv that signoff sim leaves for one corner."""
    lines = list(csv.reader(io.StringIO(text)))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise CrossingError("values.csv has no row, where, value header")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) < 3 or fields[1] != corner:
            raise CrossingError(f"values.csv line {number} is not a row at {corner}")
        try:
            value = float(fields[2])
        except ValueError:
            raise CrossingError(f"values.csv line {number} holds no number") from None
        if not math.isfinite(value) or fields[0] in values:
            raise CrossingError(f"values.csv line {number} is not finite or repeats its row")
        values[fields[0]] = value
    return values


def collect(bench, corner, rows):
    """Return (figures or None, error text, CPU seconds) from one run's folder.

    Figures come from the sim line. A row's figure that the line left out is taken from values.csv."""
    base = FOLDER / "runs" / f"{bench}.{corner}"
    try:
        usage = Path(f"{base}.cpu").read_text().split()
        cpu = float(usage[0])
        exit_code = int(usage[1]) if len(usage) > 1 else 0
        output = Path(f"{base}.log").read_text(errors="replace")
    except (OSError, ValueError, IndexError):
        return None, "no log or CPU time of the run", 0.0
    try:
        figures, hidden = read_figures(output, bench, corner)
        if hidden:
            values = read_row_values((base / "spec" / "values.csv").read_text(), corner)
            for figure, entries in rows.items():
                name = figure.split(".", 1)
                if name[0] == bench and name[1] not in figures:
                    found = [values[row["name"]] for row in entries if row["name"] in values]
                    if found:
                        figures[name[1]] = (min(found), max(found))
        return figures, f"signoff sim exited {exit_code}" if exit_code else "", cpu
    except (CrossingError, OSError) as failure:
        tail = " / ".join(line.strip() for line in output.splitlines()[-3:] if line.strip())
        return None, f"{failure} ({tail})", cpu


def value_text(low, high):
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


# Runs

def configuration():
    """Write the project's configuration with the crossings as corners; return its path."""
    text = (ROOT / CONFIG).read_text().rstrip("\n") + "\n\n# crossings of the specification's ranges\n"
    for crossing in CROSSINGS:
        text += "\n[[corner]]\n"
        for key, value in crossing.items():
            text += f'{key} = "{value}"\n' if isinstance(value, str) else f"{key} = {value}\n"
    path = FOLDER / "hasp.toml"
    path.write_text(text)
    return path


def run(config, bench, corner):
    """Run one bench at one crossing, keeping its output and its CPU seconds and exit code."""
    base = FOLDER / "runs" / f"{bench}.{corner}"
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0",
               "-j", "1", "--out", str(base)]
    log(f"{bench} at {corner}: started")
    base.parent.mkdir(parents=True, exist_ok=True)
    with open(f"{base}.log", "w") as stream:
        process = subprocess.Popen(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)

        # Reap the child here rather than with wait(), so that its CPU time and its
        # own children's come back with it.
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    exit_code = os.waitstatus_to_exitcode(status)
    Path(f"{base}.cpu").write_text(f"{cpu:.1f} {exit_code}\n")
    log(f"{bench} at {corner}: exit {exit_code} after {cpu:.0f} s of CPU")


# Table

def table(results, rows):
    """Return the markdown results table and the list of misses and failures."""
    names = [crossing["name"] for crossing in CROSSINGS]
    lines = ["| Bench | Figure | Limit | " + " | ".join(names) + " |",
             "|---|---|---|" + "---|" * len(names)]
    misses = []
    for bench in BENCHES:
        judged = [figure.split(".", 1)[1] for figure in rows if figure.split(".", 1)[0] == bench]
        others = []
        for name in names:
            figures = results[bench, name][0] or {}
            others += [figure for figure in figures if figure not in judged + others]

        for figure in judged + others:
            for row in rows.get(f"{bench}.{figure}", [None]):
                cells = []
                for name in names:
                    figures, error, _ = results[bench, name]
                    if figures is None:
                        cells.append("run failed")
                        continue
                    if figure not in figures:
                        cells.append("not printed")
                        if row is not None:
                            misses.append(f"{bench}.{figure} at {name}: not printed")
                        continue
                    low, high = figures[figure]
                    text = value_text(low, high)
                    if row is not None and not holds(row, (low, high)):
                        text = f"**{text}** missed"
                        misses.append(f"{bench}.{figure} at {name}: {value_text(low, high)} "
                                      f"against {limit_text(row)} (row {row['name']})")
                    cells.append(text)
                limit = limit_text(row) if row is not None else "no row"
                lines.append(f"| {bench} | {figure} | {limit} | " + " | ".join(cells) + " |")
    for bench in BENCHES:
        for name in names:
            figures, error, _ = results[bench, name]
            if error:
                misses.append(f"{bench} at {name}: {error}")
    return "\n".join(lines), misses


def report(results, rows, config):
    names = [crossing["name"] for crossing in CROSSINGS]
    body, misses = table(results, rows)
    corners = ["| Corner | Process | Supply (V) | Temperature (C) | Resistors | Capacitors |",
               "|---|---|---|---|---|---|"]
    for crossing in CROSSINGS:
        corners.append(f"| {crossing['name']} | {crossing['process']} | {crossing['vdd']} | "
                       f"{crossing['temp']} | {crossing['res']} | {crossing['cap']} |")
    cpu = ["| Bench | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for bench in BENCHES:
        cpu.append(f"| {bench} | " + " | ".join(f"{results[bench, name][2]:.0f}" for name in names) + " |")
    total = sum(result[2] for result in results.values())
    text = [
        "# Block benches at the crossings", "",
        f"Each block's short bench ran once at every crossing of the specification's process, supply "
        f"and temperature ranges, with the passives set against the transistors, through `signoff sim "
        f"{config} BENCH --corner CORNER`. Rows are those of the project's configuration and the "
        f"specification's limits. A figure outside its row is marked missed.", "",
        "## Corners", "", *corners, "",
        "## Figures", "", body, "",
        "## Misses and failures", "",
        *([f"- {miss}" for miss in misses] or ["None."]), "",
        "## CPU time (s)", "", *cpu, "",
        f"Total CPU time {total:.0f} s, at most {PARALLEL} runs at once.", ""]
    return "\n".join(text), misses


def main():
    os.chdir(ROOT)
    FOLDER.mkdir(parents=True, exist_ok=True)
    try:
        rows = read_rows([Path("signoff/hasp.limits.toml"), CONFIG])
    except CrossingError as error:
        raise SystemExit(f"crossings: {error}")
    config = FOLDER / "hasp.toml"
    if "--collect" not in sys.argv[1:]:
        config = configuration()
        log(f"configuration with {len(CROSSINGS)} crossings written to {config}")

        # run the longest benches first so that the two slots stay busy
        jobs = [(bench, crossing["name"]) for bench in ("kickback", "ring", "pumps", "startpoint", "refloss",
                                                        "sampler", "prescaler", "bias", "outbuf")
                for crossing in CROSSINGS]
        if sorted({bench for bench, _ in jobs}) != sorted(BENCHES):
            raise SystemExit("crossings: the run order does not list every bench")
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            for future in [pool.submit(run, config, *job) for job in jobs]:
                future.result()

    results = {(bench, crossing["name"]): collect(bench, crossing["name"], rows)
               for bench in BENCHES for crossing in CROSSINGS}
    text, misses = report(results, rows, config)
    (FOLDER / "results.md").write_text(text)
    print(text, flush=True)
    log(f"{len(misses)} misses and failures, table in {FOLDER / 'results.md'}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())

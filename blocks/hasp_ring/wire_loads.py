#!/usr/bin/env python3
"""Wire-loaded view of hasp_ring"""

import argparse
import re
import sys
from pathlib import Path

CELL = "hasp_ring"


def expand_nodes(text):
    """Return the node names of a table cell such as 'ph0 to ph7' or 'vtoi, vdump, vtoi_p'."""
    nodes = []
    for part in text.split(","):
        part = part.strip()
        span = re.fullmatch(r"([a-z_]+)(\d+) to \1(\d+)", part)
        if span:
            first, last = int(span.group(2)), int(span.group(3))
            if last < first:
                raise ValueError(f"node range '{part}' runs backwards")
            nodes += [f"{span.group(1)}{index}" for index in range(first, last + 1)]
        elif re.fullmatch(r"[a-z_][a-z_0-9]*", part):
            nodes.append(part)
        else:
            raise ValueError(f"cannot read node '{part}'")
    return nodes


def read_loads(floorplan):
    """Return {node: farads} from the wire-capacitance table of the floorplan sketch."""
    loads = {}
    for line in floorplan.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 4 or cells[0] in ("Node", "") or set(cells[0]) <= set("-"):
            continue
        value = re.fullmatch(r"([0-9.]+) fF( each)?", cells[3])
        if not value:
            raise ValueError(f"cannot read the load '{cells[3]}' of '{cells[0]}'")
        for node in expand_nodes(cells[0]):
            if node in loads:
                raise ValueError(f"node {node} is listed twice")
            loads[node] = float(value.group(1)) * 1e-15
    if not loads:
        raise ValueError("the floorplan sketch has no wire-capacitance table")
    return loads


def add_loads(netlist, loads):
    """Return the netlist with a capacitor to vss on every loaded node of the cell."""
    lines = netlist.splitlines()
    start = next((i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {CELL} ")), None)
    if start is None:
        raise ValueError(f"no subcircuit {CELL}")
    end = next((i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise ValueError(f"subcircuit {CELL} has no .ends")

    # every loaded node must be a net of the cell
    body = " ".join(lines[start:end]).split()
    for node in loads:
        if node not in body:
            raise ValueError(f"node {node} is not in {CELL}")
    if any(line.startswith("Cw_") for line in lines[start:end]):
        raise ValueError(f"{CELL} already carries wire loads")

    caps = [f"Cw_{node} {node} vss {farads * 1e15:g}f" for node, farads in loads.items()]
    return "\n".join(lines[:end] + caps + lines[end:]) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", type=Path)
    parser.add_argument("floorplan", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args()
    try:
        text = add_loads(args.netlist.read_text(), read_loads(args.floorplan.read_text()))
    except (OSError, ValueError) as error:
        sys.exit(f"wire_loads: {error}")
    args.output.write_text(text)
    print(f"wire_loads: wrote {args.output}")


if __name__ == "__main__":
    main()

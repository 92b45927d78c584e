#!/usr/bin/env python3
"""Model header for a corner, for runs outside the sign-off tool"""

import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def header(name):
    limits = tomllib.loads((ROOT / "signoff" / "hasp.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    if name not in corners:
        raise SystemExit(f"no corner {name}; the corners are {', '.join(corners)}")
    corner = corners[name]
    process = corner["process"]
    rescap = f"res_{corner.get('res', 'typical')}__cap_{corner.get('cap', 'typical')}"
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    combined = "$PDK_ROOT/sky130A/libs.tech/combined"
    lines = [f"* {name}"]
    lines += [f".param {p}=1" for p in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0"]
    parts = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    parts += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    parts += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines += [f".include {combined.replace('$PDK_ROOT', root)}/{part}" for part in parts]
    lines += [".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: corner.py CORNER OUT")
    Path(sys.argv[2]).write_text(header(sys.argv[1]))
    print(f"# corner: wrote {sys.argv[2]}")

#!/usr/bin/env python3
"""Run a block deck outside the sign-off tool"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import corner  # noqa: E402


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: run_deck.py DECK CORNER")
    deck, name = Path(sys.argv[1]).resolve(), sys.argv[2]
    folder = ROOT / "build" / "decks" / f"{deck.stem}_{name}"
    folder.mkdir(parents=True, exist_ok=True)

    # put the corner's models and every cell netlist ahead of the deck body
    title, _, body = deck.read_text().partition("\n")
    cells = sorted((ROOT / "build" / "netlist").glob("hasp_*.spice"))
    if not cells:
        raise SystemExit("no cell netlists; run make netlist first")
    (folder / "header.spice").write_text(corner.header(name))
    lines = [title, ".include header.spice"]
    lines += [f".include {cell}" for cell in cells]
    (folder / "run.sp").write_text("\n".join(lines) + "\n" + body)

    print(f"# run_deck: {deck.name} at {name} in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if " = " in line and not line.startswith(" "):
            print(line)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed, see {folder / 'run.log'}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Run a block deck outside the sign-off tool"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import corner  # noqa: E402


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: run_deck.py DECK CORNER [TEMP]")
    deck, name = Path(sys.argv[1]).resolve(), sys.argv[2]
    temp = sys.argv[3] if len(sys.argv) == 4 else None
    tag = f"{name}_{temp}C" if temp else name
    folder = ROOT / "build" / "decks" / f"{deck.stem}_{tag}"
    folder.mkdir(parents=True, exist_ok=True)

    # put the corner's models and every cell netlist ahead of the deck body
    title, _, body = deck.read_text().partition("\n")
    cells = sorted((ROOT / "build" / "netlist").glob("hasp_*.spice"))
    if not cells:
        raise SystemExit("no cell netlists; run make netlist first")
    header = corner.header(name)
    if temp is not None:
        # the corner's process and supply at another temperature
        header = "\n".join(f".temp {float(temp)}" if line.startswith(".temp") else line
                           for line in header.splitlines()) + "\n"
    (folder / "header.spice").write_text(header)
    lines = [title, ".include header.spice"]
    lines += [f".include {cell}" for cell in cells]
    (folder / "run.sp").write_text("\n".join(lines) + "\n" + body)

    print(f"# run_deck: {deck.name} at {tag} in {folder}", flush=True)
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

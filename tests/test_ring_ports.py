"""Ring port list tests"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PORTS = ("vdda vss band0 band1 band2 band3 vint vmid vprop vpref run cal ib_ring "
         "ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7").split()
SOURCES = [*sorted((ROOT / "benches").glob("*.sp")), *sorted((ROOT / "benches" / "blocks").glob("*.sp")),
           *sorted((ROOT / "benches").glob("*.py")), ROOT / "spice" / "hasp.spice"]
VIEWS = [ROOT / "spice" / "behavioural" / "hasp_ring.spice", *sorted((ROOT / "tests" / "cases").glob("*"))]


def joined(path):
    return re.sub(r"\n\+", " ", path.read_text())


def ring_instances(path):
    """Nodes of every hasp_ring instance in a deck, a top level or a script's deck text."""
    return [nodes.split() for nodes in re.findall(r"^x\w+\s+(.+?)\s+hasp_ring\s*$", joined(path), re.M | re.I)]


def test_every_ring_instance_has_every_port():
    found = {}
    for path in SOURCES:
        for nodes in ring_instances(path):
            assert len(nodes) == len(PORTS), f"{path.name}: {nodes}"
            found.setdefault(path.relative_to(ROOT).as_posix(), []).append(nodes)
    print(f"ring ports: instances in {sorted(found)}")
    for name in ("benches/ring_alone.sp", "benches/phases.sp", "benches/pushing.sp", "benches/kickback.py",
                 "benches/gains.py", "benches/jitter.py", "benches/drift.py", "benches/blocks/ring_bands.sp",
                 "benches/blocks/ring_drift.sp", "benches/blocks/bias_start.sp", "spice/hasp.spice"):
        assert name in found, name


def test_top_level_shares_cal_with_the_prescaler_and_pump_i():
    (nodes,) = ring_instances(ROOT / "spice" / "hasp.spice")
    cal = nodes[PORTS.index("cal")]
    text = joined(ROOT / "spice" / "hasp.spice")
    print(f"ring ports: top-level cal net {cal}")
    assert cal == "cal"
    assert re.search(r"^xprescaler .*\bcal\b.*hasp_prescaler$", text, re.M)
    assert re.search(r"^xpump_i .*\bcal\b.*hasp_pump_i$", text, re.M)


def test_every_ring_view_takes_every_port():
    views = 0
    for path in VIEWS:
        for ports in re.findall(r"^\.subckt\s+hasp_ring\s+(.+)$", joined(path), re.M | re.I):
            assert ports.split() == PORTS, path.name
            views += 1
    print(f"ring ports: {views} views and stand-ins")
    assert views >= 3


def test_pushing_holds_cal_high_and_bias_holds_reset():
    pushing = (ROOT / "benches" / "pushing.sp").read_text().splitlines()
    (nodes,) = ring_instances(ROOT / "benches" / "pushing.sp")
    assert nodes[PORTS.index("cal")] == "cal" and "vcal cal 0 {vdd}" in pushing

    bias = (ROOT / "benches" / "blocks" / "bias_start.sp").read_text().splitlines()
    (nodes,) = ring_instances(ROOT / "benches" / "blocks" / "bias_start.sp")
    print(f"ring ports: bias bench ring on {nodes}")
    assert nodes[PORTS.index("run")] == "run" and "rrun vss run 50" in bias
    assert nodes[PORTS.index("cal")] == "cal" and "rcal vss cal 50" in bias

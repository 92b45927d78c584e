"""Ring alone bench tests"""

import re
import subprocess
import tomllib
from pathlib import Path

import pytest

import ring

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ring_alone.sp"
CONFIG = ROOT / "signoff" / "ring.toml"
LIMITS = ROOT / "signoff" / "ring.limits.toml"
TOP = ROOT / "spice" / "hasp.spice"

# use the interpreter settings of the sign-off runs
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def deck_lines():
    """Return the deck's lines with continuations joined."""
    lines = []
    for line in DECK.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def deck_param(name, vdd):
    """Evaluate one of the deck's .param expressions at the given supply."""
    for line in deck_lines():
        match = re.fullmatch(rf"\.param\s+{name}\s*=\s*\{{(.+)\}}", line, re.I)
        if match:
            expression = match.group(1)
            if not re.fullmatch(r"[0-9.vd*/+() -]+", expression):
                raise ValueError(f"unexpected expression {expression!r}")
            return eval(expression, {"__builtins__": {}}, {"vdd": vdd})
    raise KeyError(name)


def measures():
    """Return the deck's .meas lines by name."""
    found = {}
    for line in deck_lines():
        match = re.match(r"\.meas\s+tran\s+(\w+)\s+(.+)", line, re.I)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def run_stand_in(tmp_path, top_hz, bottom_hz, stop_at=None):
    """Run the deck's own measures on an ideal ph0 whose frequency steps with vint at 40 ns.

    ph4 sits at mid-supply, so each rising zero of the sine is one crossing of ph0 over ph4.
    stop_at holds ph0 still from that time. Return the figures, None for a failed measure."""
    lines = deck_lines()
    kept = [line for line in lines
            if re.match(r"\.(param|tran|meas)\b", line, re.I) or re.match(r"(vint_source|rint)\b", line)]
    control = DECK.read_text().split(".control", 1)[1]
    step = 40e-9
    phase = f"(time < {step:g} ? {top_hz:g}*time : {top_hz * step:g} + {bottom_hz:g}*(time - {step:g}))"
    wave = f"0.9 + 0.9*sin(2*pi*{phase})"
    if stop_at is not None:
        wave = f"(time < {stop_at:g} ? {wave} : 0)"
    text = "\n".join(["ring alone stand-in", ".param vdd=1.8", *kept,
                      f"bph0 ph0 0 v = {wave}",
                      "vph4 ph4 0 0.9", "rph0 ph0 0 1k", "rph4 ph4 0 1k"])
    deck = tmp_path / "ring_alone.sp"
    deck.write_text(text + "\n.control" + control)
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    print(f"stand-in: {top_hz / 1e6:g} MHz at the top, {bottom_hz / 1e6:g} MHz at the bottom, stop at {stop_at}")

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    figures = {}
    for line in (result.stdout + result.stderr).splitlines():
        failed = re.fullmatch(r"\.meas\s+tran\s+(\w+)\s.*failed!", line.strip(), re.I)
        if failed:
            figures[failed.group(1)] = None
        match = re.match(r"(\w+)\s*=\s*(\S+)", line.strip())
        if match and match.group(1) in measures():
            value = match.group(2)
            figures[match.group(1)] = None if value == "failed" else float(value)
    print(f"figures {figures}")
    return figures


# deck text

def test_window_ends_at_the_corner_supplies():
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    supplies = {corner["name"]: corner["vdd"] for corner in corners}
    assert set(supplies) == {"typical", "slow", "fast"}
    for name, vdd in supplies.items():
        bottom, top = ring.window_at(vdd)
        print(f"ring alone: {name} at {vdd} V, window {bottom:.4f} to {top:.4f} V")
        assert deck_param("vtop", vdd) == pytest.approx(top, rel=1e-12)
        assert deck_param("vbottom", vdd) == pytest.approx(bottom, rel=1e-12)
    assert deck_param("vtop", 1.71) == pytest.approx(1.2)
    assert deck_param("vtop", 1.89) == pytest.approx(1.3263, abs=1e-4)


def test_band_15_run_and_ring_pins():
    lines = deck_lines()
    print("ring alone: band0 to band3 and run tied high, ring pins as in the top level")
    assert "vcode code 0 {vdd}" in lines
    for pin in ("band0", "band1", "band2", "band3", "run"):
        assert any(re.fullmatch(rf"r\w+ code {pin} 50", line) for line in lines), pin
    assert "iring vdda ib_ring 20u" in lines

    def ring_nodes(text):
        joined = re.sub(r"\n\+", " ", text)
        return re.search(r"^xring\s+(.+?)\s+hasp_ring\s*$", joined, re.M).group(1).split()
    assert ring_nodes("\n".join(lines)) == ring_nodes(TOP.read_text())


def test_cycles_steps_and_options():
    found = measures()
    windows = {}
    for end in ("top", "bottom"):
        start = re.search(r"rise=(\d+)\s+td=(\S+)", found[f"{end}_start"])
        stop = re.search(r"rise=(\d+)\s+td=(\S+)", found[f"{end}_end"])
        assert start.group(2) == stop.group(2)
        windows[end] = int(stop.group(1)) - int(start.group(1))
    print(f"ring alone: cycles timed {windows}")
    assert windows["top"] == windows["bottom"] >= 10
    cycles = windows["top"]
    assert f"param='{cycles}e-6/(top_end - top_start)'" == found["high_mhz"]
    assert f"param='{cycles}e-6/(bottom_end - bottom_start)'" == found["band15_bottom_mhz"]

    lines = deck_lines()
    tran = next(line for line in lines if line.startswith(".tran")).split()
    step = float(tran[4].rstrip("p")) * 1e-12
    assert tran[4].endswith("p") and 1 / (2e9 * step) >= 50
    assert ".options method=trap" in lines
    assert "set num_threads=1" in lines
    assert not any(line == "run" for line in lines)


def test_configuration_names_the_limits_and_the_bench():
    config = tomllib.loads(CONFIG.read_text())
    print("ring alone: configuration includes the locked limits and runs the deck")
    assert config["include"] == "signoff/ring.limits.toml"
    assert "bypass=0" in config["spice"]["options"]
    bench = next(bench for bench in config["bench"] if bench["name"] == "ring_alone")
    assert bench["deck"] == "benches/ring_alone.sp"
    assert bench["post"] == "python3 benches/ring_phases.py"
    assert {"cross0", "cross7"} <= set(measures())
    cell = next(cell for cell in config["cell"] if cell["name"] == "hasp_ring")
    assert cell["layout"] == "build/layout/hasp_ring.gds"
    assert cell["schematic"] == "build/netlist/hasp_ring.spice"
    figure = tomllib.loads(LIMITS.read_text())["spec"][0]["figure"]
    assert figure == "ring_alone.high_mhz" and "high_mhz" in measures()


# measures on a known signal

@pytest.mark.parametrize("top_hz, bottom_hz", [(1000e6, 900e6), (900e6, 1000e6)])
def test_known_frequencies_in_both_orders(tmp_path, top_hz, bottom_hz):
    figures = run_stand_in(tmp_path, top_hz, bottom_hz)
    assert figures["high_mhz"] == pytest.approx(top_hz / 1e6, rel=1e-4)
    assert figures["band15_bottom_mhz"] == pytest.approx(bottom_hz / 1e6, rel=1e-4)
    span = ring.window_at(1.8)[1] - ring.window_at(1.8)[0]
    assert figures["band15_kvco_mhz_per_v"] == pytest.approx((top_hz - bottom_hz) / 1e6 / span, rel=1e-3)
    assert figures["vint_top_v"] == pytest.approx(ring.window_at(1.8)[1], rel=1e-6)
    assert figures["vint_bottom_v"] == pytest.approx(ring.window_at(1.8)[0], rel=1e-6)


def test_stopped_ring_fails_its_figures(tmp_path):
    figures = run_stand_in(tmp_path, 1000e6, 900e6, stop_at=20e-9)
    assert figures["top_end"] is None
    assert figures["high_mhz"] is None
    assert figures["band15_bottom_mhz"] is None


def test_flat_phase_fails_every_figure(tmp_path):
    figures = run_stand_in(tmp_path, 1000e6, 900e6, stop_at=0.0)
    for name in ("top_start", "bottom_start", "high_mhz", "band15_bottom_mhz", "band15_kvco_mhz_per_v"):
        assert figures[name] is None

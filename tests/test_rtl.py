"""Control logic tests"""

import shutil
import subprocess
from pathlib import Path

import pytest

import logic_reset

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "hasp_ctrl.sv"
LINT = ROOT / "rtl" / "lint.sh"
RESET_BRANCH = "      state          <= S_IDLE;\n"
RUN_RESET = "      run            <= 1'b0;\n"


def need(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} not found")
    return path


def lint(source):
    need("yosys")
    print(f"linting {source}")
    result = subprocess.run(["bash", str(LINT), str(source)], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def copy_with(tmp_path, text, name="hasp_ctrl.sv"):
    path = tmp_path / name
    path.write_text(text)
    return path


def add_before_end(tmp_path, lines):
    source = RTL.read_text()
    assert source.count("endmodule") == 1
    return copy_with(tmp_path, source.replace("endmodule", lines + "\nendmodule"))


# lint

def test_lint_passes():
    result = lint(RTL)
    assert result.returncode == 0
    assert "lint: pass" in result.stdout


def test_lint_fails_on_latch(tmp_path):
    copy = add_before_end(tmp_path, "  logic held;\n  always @* if (reg_req) held = reg_we;\n")
    result = lint(copy)
    assert result.returncode != 0
    assert "selection is not empty" in result.stdout


def test_lint_fails_on_second_driver(tmp_path):
    copy = add_before_end(tmp_path, "  assign run = reg_we;\n")
    result = lint(copy)
    assert result.returncode != 0
    assert "multiple conflicting drivers" in result.stdout


def test_lint_fails_on_missing_source(tmp_path):
    result = lint(tmp_path / "absent.sv")
    assert result.returncode != 0


def test_icarus_compiles(tmp_path):
    iverilog = need("iverilog")
    version = subprocess.run([iverilog, "-V"], capture_output=True, text=True).stdout.splitlines()[0]
    print(version)
    assert "version 13" in version
    result = subprocess.run([iverilog, "-g2012", "-o", str(tmp_path / "rtl.vvp"), str(RTL)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


# reset test

def test_reset_leaves_no_unknown_output(tmp_path):
    need("iverilog")
    assert logic_reset.reset_unknown(tmp_path) == 0


def test_reset_counts_output_left_unassigned(tmp_path):
    need("iverilog")
    source = RTL.read_text()
    start = source.index(RESET_BRANCH)
    line = source.index(RUN_RESET, start)
    assert line - start < 1000, "run is not in the sequencer's reset branch"
    copy = copy_with(tmp_path, source[:line] + source[line + len(RUN_RESET):])

    # run is never written in IDLE, so it is unknown at both checks
    assert logic_reset.reset_unknown(tmp_path / "build", rtl=copy) == 2


def test_reset_garbled_simulator_output_raises(tmp_path):
    need("iverilog")
    fake = tmp_path / "vvp"
    fake.write_text("#!/bin/sh\necho 'unknown_after_reset = 0'\necho 'unknown_after_cycles = 0'\n"
                    "echo 'unknown_bits = O'\n")
    fake.chmod(0o755)
    with pytest.raises(logic_reset.ResetTestError, match="not a count"):
        logic_reset.reset_unknown(tmp_path / "build", vvp=fake)


def test_reset_silent_simulator_raises(tmp_path):
    need("iverilog")
    fake = tmp_path / "vvp"
    fake.write_text("#!/bin/sh\nexit 0\n")
    fake.chmod(0o755)
    with pytest.raises(logic_reset.ResetTestError, match="expected one line"):
        logic_reset.reset_unknown(tmp_path / "build", vvp=fake)


def test_reset_compile_error_raises(tmp_path):
    need("iverilog")
    copy = copy_with(tmp_path, RTL.read_text().replace("endmodule", "endmodul"))
    with pytest.raises(logic_reset.ResetTestError, match="exit"):
        logic_reset.reset_unknown(tmp_path / "build", rtl=copy)


def test_reset_missing_simulator_raises(tmp_path):
    with pytest.raises(logic_reset.ResetTestError, match="not found"):
        logic_reset.reset_unknown(tmp_path / "build", iverilog=tmp_path / "absent" / "iverilog")


@pytest.mark.parametrize("text, message", [
    ("unknown_after_reset = 1\nunknown_after_cycles = 2\nunknown_bits = 3\n", None),
    ("unknown_after_reset = 2\nunknown_after_cycles = 1\nunknown_bits = 3\n", None),
    ("unknown_after_reset = 1\nunknown_after_cycles = 2\nunknown_bits = 4\n", "sum"),
    ("unknown_after_reset = 1\nunknown_after_cycles = 2\n", "found 0"),
    ("unknown_after_reset = 1\nunknown_after_cycles = 2\nunknown_bits = 3\nunknown_bits = 3\n", "found 2"),
    ("unknown_after_reset = -1\nunknown_after_cycles = 1\nunknown_bits = 0\n", "not a count"),
    ("unknown_after_reset = x\nunknown_after_cycles = 0\nunknown_bits = 0\n", "not a count"),
])
def test_parse_unknown(text, message):
    if message is None:
        assert logic_reset.parse_unknown(text) == 3
    else:
        with pytest.raises(logic_reset.ResetTestError, match=message):
            logic_reset.parse_unknown(text)

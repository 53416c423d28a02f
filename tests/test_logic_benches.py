"""Tests of how benches/logic.py and benches/reset.py read their benches, with stand-in Icarus tools."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(PROJECT / "benches"))

import logic  # noqa: E402
import reset  # noqa: E402

FINISH = "benches/logic_tb.sv:261: $finish called at 2832343750000 (1fs)"
PASS = "check short256.count: pass (got 128, expected 128 +- 1.28)"
FAIL = "check short256.window: FAIL (got 129, expected 128)"

# iverilog writes an empty image; vvp prints FAKE_OUT and exits with FAKE_RC
FAKE_IVERILOG = """#!/bin/sh
while [ "$1" != "-o" ]; do shift; done
: > "$2"
exit "${FAKE_COMPILE_RC:-0}"
"""
FAKE_VVP = """#!/bin/sh
printf '%b\\n' "$FAKE_OUT"
exit "${FAKE_RC:-0}"
"""


def test_failures_agree_with_the_checks():
    assert logic.failures([PASS, "failures = 0", FINISH]) == 0
    assert logic.failures([PASS, FAIL, "failures = 1", FINISH]) == 1


@pytest.mark.parametrize(
    "lines",
    [
        [PASS, FINISH],
        [PASS, FAIL, "failures = 0", FINISH],
        [PASS, "failures = 0", "failures = 0"],
        ["failures = 0", FINISH],
        [PASS, "check short256.count: maybe (got 1, expected 2)", "failures = 0"],
        [PASS, "failures = 0", "VCD warning: something"],
        [PASS, "failures = x"],
    ],
    ids=["no failures line", "count disagrees", "printed twice", "no check", "garbled check", "stray line",
         "garbled figure"],
)
def test_bad_logic_output_fails(lines):
    with pytest.raises(SystemExit):
        logic.failures(lines)


def test_unknown_outputs_read():
    lines = ["unknown at 860.375 ns: controller a sdo_valid = x", "samples = 13304", "unknown_outputs = 1",
             FINISH]
    assert reset.unknown_outputs(lines) == 1
    assert reset.unknown_outputs(["samples = 8", "unknown_outputs = 0"]) == 0


@pytest.mark.parametrize(
    "lines",
    [
        ["samples = 8"],
        ["unknown_outputs = 0"],
        ["samples = 0", "unknown_outputs = 0"],
        ["samples = 8", "unknown_outputs = 0", "unknown_outputs = 0"],
        ["samples = 8", "unknown_outputs = 0", "something else"],
        ["samples = 8", "unknown_outputs = -1"],
    ],
    ids=["figure missing", "samples missing", "nothing sampled", "printed twice", "stray line", "garbled"],
)
def test_bad_reset_output_fails(lines):
    with pytest.raises(SystemExit):
        reset.unknown_outputs(lines)


@pytest.fixture
def tools(tmp_path):
    """Stand-in iverilog and vvp on PATH, and a run folder."""
    fake_bin = tmp_path / "bin"
    fake_bin.mkdir()
    for name, text in (("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP)):
        (fake_bin / name).write_text(text)
        (fake_bin / name).chmod(0o755)
    run_dir = tmp_path / "run"
    env = dict(os.environ, PATH=f"{fake_bin}:{os.environ['PATH']}", SIGNOFF_DIR=str(run_dir))
    return env


def run(script, env, **changes):
    return subprocess.run([sys.executable, str(PROJECT / "benches" / script)], cwd=PROJECT,
                          env=dict(env, **changes), capture_output=True, text=True)


def test_logic_reprints_the_figure(tools):
    result = run("logic.py", tools, FAKE_OUT=f"{PASS}\\n{FAIL}\\nfailures = 1\\n{FINISH}")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "failures = 1"


def test_reset_reprints_the_figure(tools):
    result = run("reset.py", tools, FAKE_OUT="samples = 16\\nunknown_outputs = 3")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "unknown_outputs = 3"


@pytest.mark.parametrize("script", ["logic.py", "reset.py"])
@pytest.mark.parametrize(
    "changes",
    [
        {"FAKE_COMPILE_RC": "1"},
        {"FAKE_RC": "1"},
        {"FAKE_OUT": "FATAL: benches/logic_tb.sv:60: the run passed 65536 clock edges"},
        {"FAKE_OUT": ""},
    ],
    ids=["compile fails", "vvp fails", "fatal", "no output"],
)
def test_a_failed_run_fails(tools, script, changes):
    good = {"logic.py": f"{PASS}\\nfailures = 0", "reset.py": "samples = 8\\nunknown_outputs = 0"}
    assert run(script, tools, FAKE_OUT=good[script]).returncode == 0
    changes.setdefault("FAKE_OUT", good[script])
    result = run(script, tools, **changes)
    assert result.returncode != 0

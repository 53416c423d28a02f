"""Tests of benches/power.py, the power bench's command, with a stand-in ngspice on PATH."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parents[1]

# The stand-in prints what the test asks of each deck: MODULATOR_OUT for power_modulator, LOGIC_OUT for
# power_logic, and exits with FAKE_RC. It also keeps each deck it was given, for the test to read.
FAKE_NGSPICE = """#!/bin/sh
deck="$2"
cp "$deck" "$FAKE_KEEP/$(basename "$deck")"
if head -1 "$deck" | grep -q '^power_modulator'; then printf '%b\\n' "$MODULATOR_OUT"; fi
if head -1 "$deck" | grep -q '^power_logic'; then printf '%b\\n' "$LOGIC_OUT"; fi
exit "${FAKE_RC:-0}"
"""


@pytest.fixture
def project(tmp_path):
    """A copy of the files that power.py reads, with a made-up kit and controller netlist."""
    root = tmp_path / "project"
    for name in ("benches/power.py", "benches/spicerun.py", "benches/power_modulator.sp", "benches/power_logic.sp",
                 "benches/board.spice", "cells/modulator.spice"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(PROJECT / name, root / name)
    (root / "build").mkdir()
    (root / "build" / "testctl.spice").write_text(".subckt testctl a vdd vss\n.ends testctl\n")
    kit = tmp_path / "kit" / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice"
    kit.mkdir(parents=True)
    (kit / "sg13g2_stdcell.spice").write_text("* kit cells\n")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    (run_dir / "header.spice").write_text(".param vdd=1.2\n")
    (run_dir / "cells.spice").write_text("* cells\n")
    fake_bin = tmp_path / "bin"
    fake_bin.mkdir()
    fake = fake_bin / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(0o755)
    keep = tmp_path / "keep"
    keep.mkdir()
    env = dict(os.environ)
    env.update(
        PATH=f"{fake_bin}:{env['PATH']}",
        PDK_ROOT=str(tmp_path / "kit"),
        SIGNOFF_HEADER=str(run_dir / "header.spice"),
        SIGNOFF_NETLIST=str(run_dir / "cells.spice"),
        SIGNOFF_DIR=str(run_dir),
        FAKE_KEEP=str(keep),
        MODULATOR_OUT="modulator_uw = 80.25",
        LOGIC_OUT="logic_uw = 1.5",
    )
    return root, env, keep


def run(project, **changes):
    root, env, _ = project
    env = dict(env, **changes)
    return subprocess.run([sys.executable, str(root / "benches" / "power.py")], cwd=root, env=env,
                          capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def test_sum_of_both_runs(project):
    result = run(project)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"modulator_uw": 80.25, "logic_uw": 1.5, "total_uw": 81.75}


def test_each_figure_comes_from_its_own_deck(project):
    result = run(project, MODULATOR_OUT="modulator_uw = 2", LOGIC_OUT="logic_uw = 70")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"modulator_uw": 2.0, "logic_uw": 70.0, "total_uw": 72.0}


def test_decks_get_the_corner_and_the_cells(project):
    root, env, keep = project
    assert run(project).returncode == 0
    modulator = (keep / "modulator.sp").read_text().splitlines()
    logic = (keep / "logic.sp").read_text().splitlines()
    assert modulator[0].startswith("power_modulator")
    assert modulator[1] == f".include {env['SIGNOFF_HEADER']}"
    assert modulator[2] == f".include {env['SIGNOFF_NETLIST']}"
    # the leaf cells come from the netlist alone, never from the project's own cell files
    assert not any(line.lower().startswith(".include") for line in modulator[3:])
    assert any(line.startswith(".subckt modulator ") for line in modulator)
    assert any(line.startswith(".subckt board ") for line in modulator)
    assert logic[0].startswith("power_logic")
    assert logic[1] == f".include {env['SIGNOFF_HEADER']}"
    assert logic[2].endswith("sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    assert logic[3] == f".include {root / 'build' / 'testctl.spice'}"


@pytest.mark.parametrize(
    "changes",
    [
        {"MODULATOR_OUT": "current_ua = 60"},
        {"LOGIC_OUT": ""},
        {"MODULATOR_OUT": "modulator_uw = $&modulator_uw"},
        {"LOGIC_OUT": "logic_uw = 1.5.2"},
        {"MODULATOR_OUT": "doAnalyses: TRAN:  Timestep too small; time = 1e-06\\nmodulator_uw = 80"},
        {"LOGIC_OUT": "Error: no such vector supply\\nlogic_uw = 1"},
        {"FAKE_RC": "1"},
    ],
    ids=["figure missing", "no output", "meas failed", "garbled number", "timestep too small",
         "ngspice error", "ngspice exit code"],
)
def test_a_failed_run_fails(project, changes):
    result = run(project, **changes)
    assert result.returncode != 0
    assert "total_uw" not in result.stdout


def test_missing_input_fails(project):
    root, env, _ = project
    Path(env["SIGNOFF_HEADER"]).unlink()
    result = run(project)
    assert result.returncode != 0
    assert "missing input" in result.stderr
    assert "total_uw" not in result.stdout

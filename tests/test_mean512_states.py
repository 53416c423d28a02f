"""Tests of mean512's state comparison: swings, gaps, the state files and the model bench's +states output."""
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

PROJECT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(PROJECT / "benches"))

import mean512  # noqa: E402
import spicerun  # noqa: E402


def sequences(count=512):
    """Two unequal, non-sinusoidal states with a mean, as x1 and x2 columns."""
    steps = np.arange(count)
    x1 = 0.05 + 0.2 * np.sign(np.sin(2 * np.pi * steps / 8 + 0.3)) + 0.03 * np.cos(2 * np.pi * steps / 5)
    x2 = -0.01 + 0.07 * np.sin(2 * np.pi * 3 * steps / 8 + 0.1)
    return np.column_stack([x1, x2])


def write_transistor(path, table, first=64, delays=None):
    delays = np.full(len(table), 0.76) if delays is None else delays
    lines = ["decision sample_ns x1_v x2_v"]
    lines += [f"{first + index} {delays[index]:.6g} {x1:.6e} {x2:.6e}" for index, (x1, x2) in enumerate(table)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_model(path, table):
    Path(path).write_text("".join(f"{x1:.9e} {x2:.9e}\n" for x1, x2 in table))


# swing and gap

def test_swing_is_rms_about_the_mean_and_largest_magnitude():
    rms, peak = mean512.swing([0.3, -0.1, 0.3, -0.1])
    assert rms == pytest.approx(0.2)
    assert peak == pytest.approx(0.3)
    rms, peak = mean512.swing([-0.3, 0.1, -0.3, 0.1])
    assert (rms, peak) == pytest.approx((0.2, 0.3))


def test_a_state_scaled_by_1_2_gives_20_pct():
    table = sequences()
    figures = mean512.state_gaps(table, 1.2 * table)
    for state in ("x1", "x2"):
        assert figures[f"{state}_rms_gap_pct"] == pytest.approx(20.0)
        assert figures[f"{state}_peak_gap_pct"] == pytest.approx(20.0)
    assert figures["state_gap_pct"] == pytest.approx(20.0)
    assert figures["model_x1_rms_mv"] == pytest.approx(1.2 * figures["x1_rms_mv"])


def test_gap_is_relative_to_the_transistors_and_unsigned():
    table = sequences()
    assert mean512.state_gaps(table, 0.8 * table)["state_gap_pct"] == pytest.approx(20.0)
    assert mean512.state_gaps(table, 1.1 * table)["state_gap_pct"] == pytest.approx(10.0)
    assert mean512.state_gaps(table, 0.9 * table)["state_gap_pct"] == pytest.approx(10.0)
    assert mean512.state_gaps(table, -table)["state_gap_pct"] == pytest.approx(0.0, abs=1e-9)
    assert mean512.gap_pct(2.0, 2.5) == pytest.approx(25.0)
    assert mean512.gap_pct(2.5, 2.0) == pytest.approx(20.0)


def test_the_largest_gap_is_picked_in_both_orders():
    table = sequences()
    model_run = table * [1.05, 1.12]
    assert mean512.state_gaps(table, model_run)["state_gap_pct"] == pytest.approx(12.0)
    assert mean512.state_gaps(table, table * [1.12, 1.05])["state_gap_pct"] == pytest.approx(12.0)


def test_a_peak_alone_sets_the_figure():
    table = sequences()
    model_run = table.copy()
    worst = int(np.argmax(np.abs(table[:, 1])))
    model_run[worst, 1] *= 1.3
    figures = mean512.state_gaps(table, model_run)
    assert figures["x2_peak_gap_pct"] == pytest.approx(30.0)
    assert figures["x2_rms_gap_pct"] < 2.0
    assert figures["state_gap_pct"] == pytest.approx(30.0)


@pytest.mark.parametrize("model_run", [
    sequences()[:511],
    sequences()[:, :1],
    np.where(np.arange(1024).reshape(512, 2) == 7, np.nan, sequences()),
])
def test_unequal_or_unfinished_tables_fail(model_run):
    with pytest.raises(ValueError):
        mean512.state_gaps(sequences(), model_run)


def test_a_still_transistor_state_fails():
    table = sequences()
    table[:, 0] = 0.0
    with pytest.raises(ValueError):
        mean512.state_gaps(table, sequences())


# state files

def test_transistor_states_read_back(tmp_path):
    table = sequences()
    delays = np.linspace(0.7, 0.8, 512)
    write_transistor(tmp_path / "states.txt", table, delays=delays)
    states, read_delays = mean512.transistor_states(tmp_path / "states.txt")
    assert states == pytest.approx(table, rel=1e-6)
    assert read_delays == pytest.approx(delays, rel=1e-5)


@pytest.mark.parametrize(
    "damage", ["missing", "empty", "short", "long", "header", "shifted", "garbled", "nan", "late", "fields"]
)
def test_damaged_transistor_states_fail(tmp_path, damage):
    path = tmp_path / "states.txt"
    table = sequences()
    if damage == "short":
        write_transistor(path, table[:511])
    elif damage == "long":
        write_transistor(path, np.vstack([table, table[:1]]))
    elif damage == "shifted":
        write_transistor(path, table, first=65)
    elif damage == "late":
        delays = np.full(512, 0.76)
        delays[300] = 157.0
        write_transistor(path, table, delays=delays)
    elif damage != "missing":
        write_transistor(path, table)
        lines = path.read_text().splitlines()
        if damage == "empty":
            lines = []
        elif damage == "header":
            lines = lines[1:]
        elif damage == "garbled":
            lines[200] = "263 0.76 1.2e-01 0.0x5"
        elif damage == "nan":
            lines[200] = "263 0.76 nan 0.05"
        elif damage == "fields":
            lines[200] = "263 0.76 0.12"
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(spicerun.SimulationError):
        mean512.transistor_states(path)


def test_model_states_read_back(tmp_path):
    table = sequences()
    write_model(tmp_path / "model_states.txt", table)
    assert mean512.model_states(tmp_path / "model_states.txt") == pytest.approx(table, rel=1e-9)


@pytest.mark.parametrize("damage", ["missing", "short", "garbled", "three"])
def test_damaged_model_states_fail(tmp_path, damage):
    path = tmp_path / "model_states.txt"
    table = sequences()
    if damage == "short":
        write_model(path, table[:-1])
    elif damage != "missing":
        write_model(path, table)
        lines = path.read_text().splitlines()
        lines[10] = "0.1 -" if damage == "garbled" else lines[10] + " 0.3"
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(spicerun.SimulationError):
        mean512.model_states(path)


# tuning code of the deck

def test_deck_code_of_the_bench_is_4():
    assert mean512.deck_code((PROJECT / "benches" / "mean512.sp").read_text()) == 4


def test_deck_code_weights_each_pin():
    text = "xt0 t0 pin level=1\nxt1 t1 pin level=1\nxt2 t2 pin level=0\nxg0 g0 pin level=1\n"
    assert mean512.deck_code(text) == 3
    assert mean512.deck_code(text.replace("level=1\nxt1", "level=0\nxt1")) == 2


@pytest.mark.parametrize("text", [
    "xt0 t0 pin level=1\nxt2 t2 pin level=0\n",
    "xt0 t0 pin level=1\nxt1 t1 pin level={high}\nxt2 t2 pin level=0\n",
])
def test_deck_code_fails_on_a_missing_or_unread_pin(text):
    with pytest.raises(spicerun.SimulationError):
        mean512.deck_code(text)


# the model bench's +states output

VREF = 0.6
B = 1 / 4
C = 1 / 7


@pytest.fixture(scope="module")
def ideal_model(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the model bench tests")
    folder = tmp_path_factory.mktemp("model_states")
    image = folder / "model.vvp"
    # OTA2 ideal, so x2 follows the difference equation exactly
    params = "-DMODEL_PARAMS=.a0_2(1e12),.gbw2_hz(1e12),.offset_q(0.0)"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), params,
         str(PROJECT / "model" / "modulator.sv"), str(PROJECT / "model" / "model_bench.sv")],
        check=True,
    )
    return folder, image


def run_bench(folder, image, name, states=True):
    command = ["vvp", "-n", str(image), "+cycles=96", "+skip=32", "+dc=0.15", f"+record={folder / name}.txt"]
    if states:
        command.append(f"+states={folder / name}_states.txt")
    subprocess.run(command, check=True, cwd=folder, stdout=subprocess.PIPE)
    bits = np.loadtxt(folder / f"{name}.txt", dtype=int)
    return bits, (np.loadtxt(folder / f"{name}_states.txt") if states else None)


def test_model_states_line_up_with_the_record(ideal_model):
    folder, image = ideal_model
    bits, states = run_bench(folder, image, "aligned")
    assert states.shape == (96, 2)
    x1, x2 = states[:, 0], states[:, 1]

    # each decision is the sign of its own x2
    assert np.array_equal(bits, (x2 > 0).astype(int))

    # x2 of the next decision adds b times the next x1 sample and the DAC charge of this decision
    steps = x2[1:] - x2[:-1] - (B * x1[1:] - C * VREF * (2 * bits[:-1] - 1))
    assert np.max(np.abs(steps)) < 1e-9
    assert np.std(x1) > 0.05


def test_model_record_is_the_same_without_states(ideal_model):
    folder, image = ideal_model
    with_states, _ = run_bench(folder, image, "with")
    without, _ = run_bench(folder, image, "without", states=False)
    assert np.array_equal(with_states, without)
    assert not (folder / "without_states.txt").exists()

"""Tests of the test-mode bench's count-to-FS arithmetic, run in ngspice on the deck's own line.

FS is the positive full scale, a test count equal to its window, so over the 256-cycle window full scale lies
128 counts from mid-scale and one count is 100 / 128 = 0.78125% FS.
"""
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parents[1]
DECK = PROJECT / "benches" / "testmode.sp"
LIMITS = PROJECT / "signoff" / "modulator.limits.toml"


def arithmetic_line(deck_text):
    """The single line of the deck that computes count_error_pct from count."""
    lines = [line.strip() for line in deck_text.splitlines() if line.strip().startswith("let count_error_pct")]
    if len(lines) != 1:
        raise ValueError(f"expected one 'let count_error_pct' line in the deck, found {len(lines)}")
    return lines[0]


def count_error_pct(count, tmp_path, deck_text=None):
    """Run the deck's line in ngspice for a given count and read the figure that it echoes."""
    line = arithmetic_line(DECK.read_text() if deck_text is None else deck_text)
    deck = tmp_path / "count.sp"
    deck.write_text(f"""count arithmetic of benches/testmode.sp
r1 a 0 1
.control
let count = {count}
{line}
echo "count_error_pct = $&count_error_pct"
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    found = re.findall(r"^count_error_pct = (\S+)$", result.stdout, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"ngspice printed no single figure:\n{result.stdout}\n{result.stderr}")
    return float(found[0])


def count_limit():
    """The test_count row's limit in % FS, as signoff reads it."""
    limits = tomllib.loads(LIMITS.read_text())
    (row,) = [row for row in limits["spec"] if row["name"] == "test_count"]
    assert row["figure"] == "testmode.count_error_pct"
    return row["max"]


def test_count_limit():
    assert count_limit() == 1.0


@pytest.mark.parametrize(
    "count, expected",
    [(128, 0.0), (127, 0.78125), (129, 0.78125), (126, 1.5625), (130, 1.5625), (0, 100.0), (256, 100.0)],
)
def test_count_error_in_percent_of_full_scale(tmp_path, count, expected):
    assert count_error_pct(count, tmp_path) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("count, met", [(127, True), (129, True), (126, False), (130, False)])
def test_count_against_the_limit(tmp_path, count, met):
    assert (count_error_pct(count, tmp_path) <= count_limit()) is met


def test_deck_without_the_line_fails(tmp_path):
    with pytest.raises(ValueError):
        count_error_pct(127, tmp_path, deck_text="testmode\n.control\nlet count = 127\n.endc\n.end\n")


def test_garbled_line_fails(tmp_path):
    with pytest.raises(ValueError):
        count_error_pct(127, tmp_path, deck_text="t\n.control\nlet count_error_pct = 100 * abs(\n.endc\n.end\n")

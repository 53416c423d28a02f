import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "layout_png.py"
CASES = ROOT / "tests" / "cases"


def klayout(script, **variables):
    command = ["klayout", "-zz", "-r", str(script)]
    for name, value in variables.items():
        command += ["-rd", f"{name}={value}"]
    env = dict(os.environ, KLAYOUT_PATH=os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout"))
    return subprocess.run(command, capture_output=True, text=True, env=env, timeout=120)


def test_left_half_is_drawn_at_the_left(tmp_path):
    gds = tmp_path / "half.gds"
    png = tmp_path / "half.png"
    assert klayout(CASES / "layout_half.py", out=gds).returncode == 0
    result = klayout(SCRIPT, gds=gds, png=png)
    assert result.returncode == 0, result.stderr
    # 900 pixels across a 20 um cell give 450 rows; Metal1 is hatched, so about 6% of its pixels carry ink
    probe = klayout(CASES / "png_pixels.py", png=png, points="225,225;675,225;675,100")
    lines = probe.stdout.split("\n")
    assert lines[0] == "900 450"
    ink = {tuple(line.split()[:2]): float(line.split()[2]) for line in lines[1:] if line}
    assert ink[("225", "225")] > 0.03
    assert ink[("675", "225")] == 0
    assert ink[("675", "100")] == 0


def test_missing_layout_fails(tmp_path):
    result = klayout(SCRIPT, gds=tmp_path / "none.gds", png=tmp_path / "none.png")
    assert result.returncode != 0
    assert not (tmp_path / "none.png").exists()


def test_garbled_layout_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_text("not a stream file\n")
    result = klayout(SCRIPT, gds=gds, png=tmp_path / "garbled.png")
    assert result.returncode != 0
    assert not (tmp_path / "garbled.png").exists()


def test_arguments_are_required():
    assert klayout(SCRIPT).returncode != 0

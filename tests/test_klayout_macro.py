import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_macro_registers_odds_in_the_klayout_application(tmp_path):
    klayout = shutil.which("klayout")
    assert klayout, "the KLayout application is not on PATH"
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    environment = dict(os.environ, HOME=str(tmp_path),
                       KLAYOUT_PATH=f"{kit}{os.pathsep}{ROOT / 'klayout'}")
    script = ROOT / "tests" / "cases" / "klayout" / "place_line.py"
    result = subprocess.run([klayout, "-zz", "-r", str(script)], env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr[-2000:]
    printed = dict(line.split(": ", 1) for line in result.stdout.splitlines() if ": " in line)
    assert {"odds_delay_1", "odds_endtap", "odds_fill_1", "odds_line", "odds_detector"} <= set(printed["cells"].split())
    # end slice, two stages, end slice, plus the NWell overhang on both sides
    assert printed["line"] == "7200"
    # 48 sites for N = 4 (two end slices, four stages, a sampler), plus the overhang
    assert printed["detector"] == "23520"

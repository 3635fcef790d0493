import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MEASURE = ROOT / "benches" / "bump_measure.spice"


def run(tmp_path, mean, sigma, peak, drawn, tail="0"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "known.sp"
    deck.write_text(f"""known gaussian through the bump measurement
vsensor sensor 0 0
vmeasin input 0 0
iin 0 input {drawn}
bbump 0 out i={peak}*exp(-(v(sensor)-{mean})*(v(sensor)-{mean})/(2*{sigma}*{sigma}))+{tail}
vmeasout out iout 0
riout iout 0 1
.include {MEASURE}
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", done.stdout)), done.stdout + done.stderr


@pytest.mark.parametrize("mean, sigma, peak, drawn", [(0.28, 0.060, 20e-9, 20e-9), (0.35, 0.045, 12e-9, 24e-9)])
def test_known_gaussian(tmp_path, mean, sigma, peak, drawn):
    found, _ = run(tmp_path, mean, sigma, peak, drawn)
    assert float(found["mean_mv"]) == pytest.approx(mean * 1e3, abs=0.5)
    assert float(found["width_mv"]) == pytest.approx(sigma * 1e3, abs=0.5)
    assert float(found["peak_na"]) == pytest.approx(peak * 1e9, rel=0.01)
    assert float(found["gain"]) == pytest.approx(peak / drawn, rel=0.01)
    assert float(found["floor_pct"]) < 0.1


def test_bump_cut_off_by_the_sweep_fails(tmp_path):
    found, log = run(tmp_path, 0.58, 0.060, 20e-9, 20e-9)
    assert "width_mv" not in found
    assert "failed" in log


def test_peak_at_the_sweep_edge_fails(tmp_path):
    found, log = run(tmp_path, 0.30, 0.050, 30e-9, 30e-9, tail="40n*exp((v(sensor)-0.6)/0.02)")
    assert "width_mv" not in found
    assert "failed" in log

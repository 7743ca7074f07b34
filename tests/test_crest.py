#------------------------------------------------------------------
# test_crest.py  interpolated crest of a sampled waveform
#------------------------------------------------------------------
import math
import subprocess
import sys

import pytest

from tools import crest


def test_parabola_vertex_is_exact_on_uneven_steps():
    # v = 5 - 400 (t - 1.013e-9)^2 in V and ns, sampled 20 ps and 7 ps apart
    times = [0.98e-9, 1.0e-9, 1.02e-9, 1.027e-9]
    values = [5.0 - 400e18 * (t - 1.013e-9) ** 2 for t in times]
    assert crest.crest(times, values) == pytest.approx(5.0, abs=1e-9)
    assert max(values) < 4.99


def test_sharp_class_e_crest_at_20_ps():
    # a 0.35 ns wide crest sampled every 20 ps, 10 ps either side of its top
    width = 0.35e-9
    times = [1e-9 + 10e-12 + k * 20e-12 for k in range(-10, 11)]
    values = [5.0 * math.cos(math.pi * (t - 1.2e-9) / width) for t in times]
    sampled = max(values)
    assert 5.0 - sampled > 0.015
    assert crest.crest(times, values) == pytest.approx(5.0, abs=0.002)


@pytest.mark.parametrize("values, expected", [([1.0, 3.0, 2.0, 0.5], 3 + 1 / 24), ([0.5, 2.0, 3.0, 1.0], 3 + 1 / 24)])
def test_either_side_of_the_top(values, expected):
    # neighbours 2 and 1 either side of 3: vertex 1/6 step towards the 2, at 3 + 1/24
    times = [0.0, 1.0, 2.0, 3.0]
    assert crest.crest(times, values) == pytest.approx(expected, abs=1e-12)


def test_top_at_an_end_is_the_sample():
    assert crest.crest([0.0, 1.0, 2.0], [1.0, 2.0, 3.0]) == 3.0
    assert crest.crest([0.0, 1.0, 2.0], [3.0, 2.0, 1.0]) == 3.0


def test_falling_time_fails():
    with pytest.raises(crest.CrestError):
        crest.crest([0.0, 2.0, 1.0], [1.0, 3.0, 2.0])


def test_file_with_two_waveforms(tmp_path):
    path = tmp_path / "crest.txt"
    lines = []
    for k in range(5):
        t = k * 1e-11
        lines.append(f"{t} {[1, 2, 4, 2, 1][k]} {t} {[0, 1, 1.2, 1.5, 1.4][k]}")
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, "tools/crest.py", str(path), "peak_v", "mid_v"],
                            capture_output=True, text=True)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    # 2, 4, 2 is symmetric, so the vertex is the sample; 1.2, 1.5, 1.4 peaks at 1.5 + 1/80
    assert float(figures["peak_v"]) == pytest.approx(4.0, abs=1e-5)
    assert float(figures["mid_v"]) == pytest.approx(1.5 + 1 / 80, abs=1e-5)
    assert float(figures["peak_v_at_ns"]) == pytest.approx(0.02, abs=1e-6)
    assert float(figures["mid_v_at_ns"]) == pytest.approx(0.03, abs=1e-6)


@pytest.mark.parametrize("text", ["", "0 1 0\n", "0 1 0 x\n", "0 nan 0 1\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "crest.txt"
    path.write_text(text)
    result = subprocess.run([sys.executable, "tools/crest.py", str(path), "peak_v", "mid_v"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "crest:" in result.stderr
    assert "peak_v =" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, "tools/crest.py", str(tmp_path / "none.txt"), "peak_v"],
                            capture_output=True, text=True)
    assert result.returncode != 0

#------------------------------------------------------------------
# test_model_bench.py  model bench and its plot, without ngspice
#------------------------------------------------------------------
import json
import os
import subprocess
import sys
import types
from pathlib import Path

import numpy as np
import pytest

import model
from model import bench, loads, sweep

ROOT = Path(__file__).resolve().parent.parent
STUB = ROOT / "tests" / "cases" / "model" / "blocks_stub_tt.json"
TRANSISTOR_PEAK = 4.30


class BlockRunError(RuntimeError):
    pass


def _fake_block_runs(measure=None, held_peak=None):
    """Stands in for model/blocks.py: the stub's figures and a fixed transistor peak."""
    fake = types.ModuleType("model.blocks")
    fake.BlockRunError = BlockRunError
    fake.measure = measure or (lambda workdir: json.loads(STUB.read_text()))
    phase = loads.committed_phase(bench.VSWR10_LOADS, "tt")
    fake.held_peak = held_peak or (lambda code, workdir: {"peak_v": TRANSISTOR_PEAK, "code": code,
                                                           "phase_deg": phase})
    return fake


@pytest.fixture
def quick(monkeypatch):
    monkeypatch.setattr(sweep, "RINGS", (0.5, 0.82))
    monkeypatch.setattr(sweep, "RINGS_19", (0.9,))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")


def _use(monkeypatch, fake):
    monkeypatch.setitem(sys.modules, "model.blocks", fake)
    monkeypatch.setattr(model, "blocks", fake, raising=False)


def _figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


#------------------------------------------------------------------
# a whole run on the stub
#------------------------------------------------------------------
def test_bench_prints_every_figure_and_saves_the_sweep(quick, monkeypatch, tmp_path, capsys):
    _use(monkeypatch, _fake_block_runs())
    bench.main(["--workdir", str(tmp_path), "--steps-per-period", "40"])
    figures = _figures(capsys.readouterr().out)
    for name in ("sweep_peak_v", "sweep19_peak_v", "vswr3_eff_loss_pts", "worst_phase_deg",
                 "worst_phase_peak_v", "committed_phase_deg", "worst_phase_differs",
                 "vswr10_settled_code", "held_peak_v", "model_held_peak_v", "peak_error_pct"):
        assert np.isfinite(figures[name]), name
    assert figures["committed_phase_deg"] == loads.committed_phase(bench.VSWR10_LOADS, "tt")
    assert figures["held_peak_v"] == TRANSISTOR_PEAK
    assert figures["peak_error_pct"] == pytest.approx(
        100 * abs(figures["model_held_peak_v"] - TRANSISTOR_PEAK) / TRANSISTOR_PEAK, rel=1e-4)
    assert figures["sweep19_peak_v"] >= figures["sweep_peak_v"]
    assert json.loads((tmp_path / "blocks.json").read_text())["corner"] == "tt"

    # the plot reads what the bench saved
    output = tmp_path / "tt.png"
    result = subprocess.run([sys.executable, "tools/plot_model_sweep.py", str(tmp_path / bench.SWEEP_FILE),
                             str(output)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert output.stat().st_size > 10000


#------------------------------------------------------------------
# failures
#------------------------------------------------------------------
def test_failed_block_run_fails_the_bench(quick, monkeypatch, tmp_path):
    def measure(workdir):
        raise BlockRunError("ngspice stopped: timestep too small")
    _use(monkeypatch, _fake_block_runs(measure=measure))
    with pytest.raises(SystemExit, match="block run failed: ngspice stopped"):
        bench.main(["--workdir", str(tmp_path)])


def test_garbled_block_figures_fail_the_bench(quick, monkeypatch, tmp_path):
    _use(monkeypatch, _fake_block_runs(measure=lambda workdir: {"corner": "tt", "vdd": 1.2}))
    with pytest.raises(SystemExit, match="model bench: block figures have no temp"):
        bench.main(["--workdir", str(tmp_path)])


def test_held_peak_of_another_phase_fails_the_bench(quick, monkeypatch, tmp_path):
    held = lambda code, workdir: {"peak_v": 4.3, "code": code, "phase_deg": 270.0}
    _use(monkeypatch, _fake_block_runs(held_peak=held))
    with pytest.raises(SystemExit, match="held_peak ran the load at 270 deg"):
        bench.main(["--workdir", str(tmp_path), "--steps-per-period", "20"])


@pytest.mark.parametrize("content, message", [(None, "no block figures at"), ("{", "not JSON")])
def test_command_line_fails_clearly_on_a_bad_blocks_file(tmp_path, content, message):
    path = tmp_path / "blocks.json"
    if content is not None:
        path.write_text(content)
    result = subprocess.run([sys.executable, "-m", "model.bench", "--blocks", str(path), "--no-held-peak",
                             "--workdir", str(tmp_path / "run")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


def test_command_line_needs_a_work_folder(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "model.bench", "--blocks", str(STUB), "--no-held-peak"],
                            cwd=ROOT, capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "no work folder" in result.stderr


def test_plot_refuses_a_missing_sweep(tmp_path):
    result = subprocess.run([sys.executable, "tools/plot_model_sweep.py", str(tmp_path / "none.npz"),
                             str(tmp_path / "x.png")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no model sweep at" in result.stderr


def test_held_run_is_set_beside_the_transistors(tmp_path):
    # a made-up transistor crest of 4.5 V over the last 20 ns, a raised cosine
    (tmp_path / "blocks.json").write_text(STUB.read_text())
    folder = tmp_path / "blocks" / "held_peak_3"
    folder.mkdir(parents=True)
    times = np.linspace(180e-9, 200e-9, 4001)
    crest = 2.25 + 2.25 * np.cos(2 * np.pi * 915e6 * times)
    np.savetxt(folder / "crest.txt", np.c_[times, crest])
    rows, model_wave, _ = sweep.held_against_transistors(tmp_path, 3)
    assert [row[0] for row in rows] == ["model", "transistors"]
    assert rows[1][1] == pytest.approx(4.5, abs=1e-3)
    assert rows[1][3] == pytest.approx(np.arccos(-5 / 9) / np.pi / 915e6, rel=0.01)
    assert 3.0 < rows[0][1] < 6.0
    assert model_wave[0][0] == pytest.approx(180e-9, abs=1e-11)
    with pytest.raises(model.corners.BlocksError, match="no held run of code 4"):
        sweep.held_against_transistors(tmp_path, 4)

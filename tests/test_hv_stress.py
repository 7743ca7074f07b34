#------------------------------------------------------------------
# test_hv_stress.py  sg13_hv stress measure writer
#------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest

from tools import hv_stress

CASE = Path(__file__).parent / "cases" / "hv_stress"


def devices():
    cells = hv_stress.read_subcircuits(CASE / "spice")
    name, nets = hv_stress.top_instance(CASE / "top.inc", "top_cell")
    return dict(hv_stress.hv_devices(cells, "top_cell", name.lower(), nets))


def test_every_hv_device_is_found_with_its_bench_nets():
    found = devices()
    assert found == {"xcore.xm1": ["b", "a", "0", "0"],
                     "xcore.xinner.xma": ["xcore.mid", "a", "0", "0"]}


def test_measures_take_gate_against_source_and_drain(tmp_path):
    hv_stress.main([str(CASE / "top.inc"), str(CASE / "spice"), str(tmp_path), "--top", "top_cell"])
    text = (tmp_path / "hv_stress.ctl").read_text()
    # xm1: drain b, gate a, source ground
    assert "let hv_a = abs(v(a) - 0)" in text
    assert "let hv_b = abs(v(a) - v(b))" in text
    assert "let hv_c = abs(v(b) - 0)" in text
    assert 'echo "hv_gate_xm1_v = $&hv_gate"' in text
    assert 'echo "hv_vds_xinner_xma_v = $&hv_ds"' in text
    save = (tmp_path / "hv_save.ctl").read_text()
    assert "v(xcore.mid)" in save and "v(0)" not in save


def test_the_larger_of_gate_source_and_gate_drain_is_kept(tmp_path):
    hv_stress.main([str(CASE / "top.inc"), str(CASE / "spice"), str(tmp_path), "--top", "top_cell"])
    text = (tmp_path / "hv_stress.ctl").read_text()
    assert "let hv_gate = hv_gs\nif hv_gd > hv_gate\n  let hv_gate = hv_gd\nend" in text
    assert "if hv_gate > hv_gate_worst\n  let hv_gate_worst = hv_gate\nend" in text


def test_a_wrong_node_count_fails():
    cells = hv_stress.read_subcircuits(CASE / "spice")
    with pytest.raises(hv_stress.NetlistError):
        hv_stress.hv_devices(cells, "top_cell", "xcore", ["a", "b"])


def test_a_missing_top_or_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        hv_stress.main([str(CASE / "top.inc"), str(CASE / "spice"), str(tmp_path), "--top", "nokit_cell"])
    with pytest.raises(SystemExit):
        hv_stress.main([str(CASE / "top.inc"), str(tmp_path / "none"), str(tmp_path), "--top", "top_cell"])


def test_flat_names_follow_a_flat_netlist(tmp_path):
    hv_stress.main(["--flat", str(CASE / "top.inc"), str(CASE / "spice"), str(tmp_path), "--top", "top_cell"])
    save = (tmp_path / "hv_save.ctl").read_text()
    assert "v(xcore.mid)" in save
    assert hv_stress.flat("xcore.xpower.xstage.mid") == "xcore.xpower_xstage_mid"


# gate of both devices on a, drain of xm1 on b, drain of xinner.xma on xcore.mid
STRESS_DECK = """hv stress measures on known waveforms
Va a 0 pwl({a})
Vb b 0 0.2
Vm xcore.mid 0 0
.control
tran 1n 300n
{windows}
.include {ctl}
.endc
.end
"""
WINDOWS = "let hv_prev_from = 100n\nlet hv_last_from = 200n\nlet hv_last_to = 300n"


def run_stress(tmp_path, a, windows=WINDOWS):
    hv_stress.main([str(CASE / "top.inc"), str(CASE / "spice"), str(tmp_path), "--top", "top_cell"])
    deck = tmp_path / "deck.sp"
    deck.write_text(STRESS_DECK.format(a=a, windows=windows, ctl=tmp_path / "hv_stress.ctl"))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    figures = dict(re.findall(r"^(hv_\w+_(?:v|mv)) = (\S+)$", run.stdout, re.M))
    return run, {name: float(value) for name, value in figures.items()}


def test_stress_of_known_waveforms(tmp_path):
    run, figures = run_stress(tmp_path, "0 0 100n 1.0 200n 1.0 300n 1.05")
    assert run.returncode == 0
    assert figures["hv_gate_worst_v"] == pytest.approx(1.05, abs=1e-3)
    assert figures["hv_vds_xm1_v"] == pytest.approx(0.2, abs=1e-3)
    # the gate rose 50 mV from the window before the last to the last
    assert figures["hv_gate_rise_mv"] == pytest.approx(50, abs=1)


def test_a_falling_stress_gives_no_rise(tmp_path):
    run, figures = run_stress(tmp_path, "0 0 100n 1.05 200n 1.05 300n 1.0")
    assert run.returncode == 0
    assert figures["hv_gate_worst_v"] == pytest.approx(1.05, abs=1e-3)
    assert figures["hv_gate_rise_mv"] == pytest.approx(0, abs=1)


def test_missing_windows_fail(tmp_path):
    run, figures = run_stress(tmp_path, "0 0 300n 1.0", windows="")
    assert run.returncode != 0
    assert "stress window measure failed" in run.stdout and "hv_gate_rise_mv" not in figures

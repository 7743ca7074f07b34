#------------------------------------------------------------------
# test_blocks.py  block-run parsing without ngspice
#------------------------------------------------------------------
import math
import re
import stat
from pathlib import Path

import pytest

from model import blocks
from model.blocks import BlockRunError

ROOT = Path(__file__).resolve().parent.parent


def fake_ngspice(folder, body):
    """A stand-in for ngspice: a shell script run as `NAME -b deck.sp`."""
    script = folder / "fake_ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(script)


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".param vdd=1.2\n.param vaux=3.3\n.temp 27\n")
    netlist.write_text("* pa_stage, extracted by the project\n* pa_stage\n.subckt pa_stage sw\n.ends\n"
                       + "".join(f".subckt {cell} a\n.ends\n" for cell in blocks.CELLS if cell != "pa_stage"))
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_CORNER": "tt",
                        "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_VAUX": "3.3"}.items():
        monkeypatch.setenv(name, str(value))
    return tmp_path


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def test_expected_figures_are_read():
    text = "Circuit: x\nr_10ma_ohm = 2.67585\n  gate_v = 1.2\nvcasc_v              =  1.786536e+00\n"
    figures = blocks.parse_figures(text, ["r_10ma_ohm", "gate_v", "vcasc_v"])
    assert figures == {"r_10ma_ohm": 2.67585, "gate_v": 1.2, "vcasc_v": 1.786536}


def test_other_lines_and_probes_are_ignored():
    text = "v(sw) = 3.5e-01\nm_current = 1\nslope = 0.13\n"
    assert blocks.parse_figures(text, ["slope"]) == {"slope": 0.13}


def test_missing_figure_fails():
    with pytest.raises(BlockRunError, match="no figure droop_v_per_us"):
        blocks.parse_figures("slope = 0.13\n", ["slope", "droop_v_per_us"])


def test_empty_output_fails():
    with pytest.raises(BlockRunError, match="no figure"):
        blocks.parse_figures("", ["peak_sampled_v"])


@pytest.mark.parametrize("value", ["nan", "NaN", "inf", "-inf"])
def test_non_finite_figure_fails(value):
    with pytest.raises(BlockRunError, match="not finite"):
        blocks.parse_figures(f"c_0_0_f = {value}\n", ["c_0_0_f"])


@pytest.mark.parametrize("value", ["1.2.3", "abc", "3.1V", "$&m_peak"])
def test_garbled_figure_fails(value):
    with pytest.raises(BlockRunError, match="not a number"):
        blocks.parse_figures(f"peak_sampled_v = {value}\n", ["peak_sampled_v"])


def test_twice_printed_figure_fails():
    with pytest.raises(BlockRunError, match="printed twice"):
        blocks.parse_figures("gate_v = 1.2\ngate_v = 1.20001\n", ["gate_v"])


@pytest.mark.parametrize("line", [
    "Error: no such vector v(xmonitor.vdet)",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-22: trouble with node sw",
    "run simulation(s) aborted",
    " meas tran m_split_hi find split_hi at=3.5e-09 failed!",
])
def test_simulator_errors_fail(line):
    with pytest.raises(BlockRunError):
        blocks.parse_figures(f"slope = 0.13\n{line}\n", ["slope"])


def test_warnings_pass():
    text = "Warning: redefinition of .subckt pa_stage, ignored\nslope = 0.13\n"
    assert blocks.parse_figures(text, ["slope"]) == {"slope": 0.13}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
@pytest.fixture
def one_deck(tmp_path, monkeypatch):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "probe.sp").write_text("probe\n.include $SIGNOFF_HEADER\n.end\n")
    monkeypatch.setattr(blocks, "DECKS", decks)
    return tmp_path


def test_run_returns_figures_and_writes_log(one_deck, monkeypatch):
    monkeypatch.setattr(blocks, "NGSPICE", fake_ngspice(one_deck, "echo 'gate_v = 1.2'\n"))
    figures, _ = blocks.run_deck("probe", one_deck / "run", {"SIGNOFF_HEADER": "h.spice"}, ["gate_v"])
    assert figures == {"gate_v": 1.2}
    assert "h.spice" in (one_deck / "run" / "probe.sp").read_text()
    assert (one_deck / "run" / "probe.log").is_file()
    assert "set num_threads=1" in (one_deck / "run" / ".spiceinit").read_text()


def test_nonzero_exit_fails(one_deck, monkeypatch):
    monkeypatch.setattr(blocks, "NGSPICE", fake_ngspice(one_deck, "echo 'gate_v = 1.2'\nexit 1\n"))
    with pytest.raises(BlockRunError, match="exit 1"):
        blocks.run_deck("probe", one_deck / "run", {"SIGNOFF_HEADER": "h"}, ["gate_v"])


def test_garbled_output_fails(one_deck, monkeypatch):
    monkeypatch.setattr(blocks, "NGSPICE", fake_ngspice(one_deck, "printf 'Circuit: probe\\ngate_v = 1.2e-'\n"))
    with pytest.raises(BlockRunError):
        blocks.run_deck("probe", one_deck / "run", {"SIGNOFF_HEADER": "h"}, ["gate_v"])


def test_missing_simulator_fails(one_deck, monkeypatch):
    monkeypatch.setattr(blocks, "NGSPICE", str(one_deck / "no_such_ngspice"))
    with pytest.raises(BlockRunError, match="cannot start"):
        blocks.run_deck("probe", one_deck / "run", {"SIGNOFF_HEADER": "h"}, ["gate_v"])


def test_unfilled_token_fails(one_deck):
    with pytest.raises(BlockRunError, match=r"\$SIGNOFF_HEADER"):
        blocks.write_deck("probe", one_deck / "run", {})


def test_templates_use_only_filled_tokens():
    filled = {"SIGNOFF_HEADER", "SIGNOFF_NETLIST", "ROOT", "GRID_STEP", "GRID_LAST", "BISECTION",
              "COMMON_MODE", "COMPARATOR_INPUT_C", "CODE", "STOP", "START"}
    filled |= {f"CREST{k}" for k in range(len(blocks.CRESTS_V))}
    filled |= set(blocks.shape_tokens([("crest_a", 3e-10)]))
    for deck in sorted((ROOT / "benches" / "model").glob("*.sp")):
        tokens = set(blocks.TOKEN.findall(deck.read_text()))
        assert tokens <= filled, f"{deck.name}: {tokens - filled}"


def test_crest_table_gives_names_and_widths(tmp_path):
    path = tmp_path / "crest_shapes.json"
    path.write_text('{"shapes": [{"name": "crest_c0_vswr10_tt", "width_half_ns": 0.245},'
                    ' {"name": "crest_c15_nominal_tt", "width_half_ns": 0.444}]}')
    assert blocks.crest_table(path) == [("crest_c0_vswr10_tt", pytest.approx(245e-12)),
                                        ("crest_c15_nominal_tt", pytest.approx(444e-12))]


@pytest.mark.parametrize("text, message", [
    ("not json", "crest table"),
    ('{"shapes": [{"name": "crest_a", "width_half_ns": 0.3}]}', "no crest shapes"),
    ('{"shapes": [{"name": "crest a", "width_half_ns": 0.3}, {"name": "b", "width_half_ns": 0.4}]}', "usable name"),
    ('{"shapes": [{"name": "a", "width_half_ns": 300}, {"name": "b", "width_half_ns": 0.4}]}', "width_half_ns"),
])
def test_garbled_crest_table_fails(tmp_path, text, message):
    path = tmp_path / "crest_shapes.json"
    path.write_text(text)
    with pytest.raises(BlockRunError, match=message):
        blocks.crest_table(path)


def test_committed_crest_table_drives_every_shape_at_two_heights():
    shapes = blocks.crest_table()
    tokens = blocks.shape_tokens(shapes)
    assert tokens["SHAPE_DETECTORS"].count("peak_detector") == 2 * len(shapes)
    for name, _ in shapes:
        assert f"v({name})" in tokens["SHAPE_SOURCES"]
    inc = (ROOT / "benches" / "crest_shapes.inc").read_text()
    assert all(re.search(rf"^B\S+\s+{name}\s", inc, re.MULTILINE) for name, _ in shapes)


# ----------------------------------------------------------------------------
# Environment and netlist
# ----------------------------------------------------------------------------
def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(BlockRunError, match="SIGNOFF_HEADER"):
        blocks.measure("unused")


def test_missing_cell_fails(signoff_env):
    netlist = signoff_env / "cells.spice"
    netlist.write_text(netlist.read_text().replace(".subckt phase_gen", ".subckt other"))
    with pytest.raises(BlockRunError, match="phase_gen"):
        blocks.measure(signoff_env / "work")


def test_stage_view(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench model\n* pa_stage, extracted by the project\n* pa_stage\n"
                       ".subckt pa_stage sw\n.ends\n* clesta_power\n.subckt pa_stage sw\n.ends\n")
    assert blocks.stage_view(netlist) == "extracted"
    netlist.write_text("* The cells of bench model\n* pa_stage\n.subckt pa_stage sw\n.ends\n")
    assert blocks.stage_view(netlist) == "schematic"


# ----------------------------------------------------------------------------
# Held code
# ----------------------------------------------------------------------------
HELD_OUTPUT = """load of corner tt: phase 90 deg, R-L
peak_sampled_v = 4.02
bank_g3_v = 0.001
bank_g2_v = 0.001
bank_g1_v = 2.65
bank_g0_v = 2.65
"""


def held_script(output, crest=True):
    # a 915 MHz cosine crest sampled every 20 ps over 180 to 200 ns
    lines = "".join(f"{180e-9 + k * 20e-12:.6e} {4.0 + 0.02 * math.cos(2 * math.pi * 915e6 * k * 20e-12):.6f}\n"
                    for k in range(1001))
    body = f"cat <<'EOF'\n{output}EOF\n"
    if crest:
        body += f"cat > crest.txt <<'EOF'\n{lines}EOF\n"
    return body


def test_held_peak_reads_phase_and_crest(signoff_env, monkeypatch):
    monkeypatch.setattr(blocks, "NGSPICE", fake_ngspice(signoff_env, held_script(HELD_OUTPUT)))
    result = blocks.held_peak(3, signoff_env / "work")
    assert result["code"] == 3
    assert result["phase_deg"] == 90.0
    assert result["load_corner"] == "tt"
    assert result["peak_v"] == pytest.approx(4.02, abs=1e-4)


def test_held_peak_without_corner_load_fails(signoff_env, monkeypatch):
    output = HELD_OUTPUT.replace("load of corner tt: phase 90 deg, R-L\n", "")
    monkeypatch.setattr(blocks, "NGSPICE", fake_ngspice(signoff_env, held_script(output)))
    with pytest.raises(BlockRunError, match="no load"):
        blocks.held_peak(3, signoff_env / "work")


def test_held_peak_without_crest_file_fails(signoff_env, monkeypatch):
    monkeypatch.setattr(blocks, "NGSPICE", fake_ngspice(signoff_env, held_script(HELD_OUTPUT, crest=False)))
    with pytest.raises(BlockRunError):
        blocks.held_peak(3, signoff_env / "work")


def test_held_peak_with_wrong_bank_state_fails(signoff_env, monkeypatch):
    monkeypatch.setattr(blocks, "NGSPICE", fake_ngspice(signoff_env, held_script(HELD_OUTPUT)))
    with pytest.raises(BlockRunError, match="bit 2 should be on"):
        blocks.held_peak(7, signoff_env / "work")


@pytest.mark.parametrize("code", [-1, 16, 2.0, "7"])
def test_held_peak_code_range(code, signoff_env):
    with pytest.raises(BlockRunError):
        blocks.held_peak(code, signoff_env / "work")


def element_lines(path, names):
    found = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0].lower() in names:
            found[fields[0].lower()] = fields[1:]
    return found


def test_held_board_parts_match_the_core_benches():
    names = {"vfeed", "rfeed", "lfeed", "rfilter", "lfilter", "cfilter", "vant", "rant", "rrf", "rvdd", "rvaux"}
    held = element_lines(ROOT / "benches" / "model" / "held_peak.sp", names)
    board = element_lines(ROOT / "benches" / "core_board.inc", names)
    assert set(held) == names
    assert held == board


# ----------------------------------------------------------------------------
# Reductions
# ----------------------------------------------------------------------------
def test_constant_resistance_is_kept():
    assert blocks.class_e_resistance([0.01, 0.15], [3.0, 3.0]) == pytest.approx(3.0, rel=1e-12)


def test_resistance_weighted_towards_the_peak():
    currents = [0.01, 0.05, 0.10, 0.15]
    resistances = [2.7, 2.9, 3.55, 8.9]
    value = blocks.class_e_resistance(currents, resistances)
    assert 2.9 < value < 3.55


def test_line_fit_of_a_line():
    slope, intercept, residual = blocks.line_fit([2.5, 3.75, 5.0], [0.3, 0.46, 0.62])
    assert slope == pytest.approx(0.128)
    assert intercept == pytest.approx(-0.02)
    assert residual == pytest.approx(0.0, abs=1e-12)


def test_bank_gates_must_follow_the_code():
    figures = {"bank_g3_v": 2.65, "bank_g2_v": 0.0, "bank_g1_v": 0.0, "bank_g0_v": 2.65}
    blocks.check_bank_gates(figures, 9, "", 3.3, "probe")
    with pytest.raises(BlockRunError, match="bit 0 should be off"):
        blocks.check_bank_gates(figures, 8, "", 3.3, "probe")

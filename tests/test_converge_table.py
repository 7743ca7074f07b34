#------------------------------------------------------------------
# test_converge_table.py  figures of two solver settings
#------------------------------------------------------------------
import pytest

from tools import converge_table


def run_folder(tmp_path, name, text):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "run.log").write_text(text)
    return folder


def test_difference_is_standard_minus_fine(tmp_path):
    standard = run_folder(tmp_path, "standard", "Circuit: x\npeak_v = 4.68\nsettle_us = 2.05\n")
    fine = run_folder(tmp_path, "fine", "peak_v = 4.70\nsettle_us = 2.05\nextra = 1\n")
    text = converge_table.table(converge_table.figures(standard), converge_table.figures(fine))
    row = next(line for line in text.splitlines() if line.startswith("peak_v"))
    assert float(row.split()[3]) == pytest.approx(-0.02)
    assert "extra" not in text


def test_post_figures_are_read_too(tmp_path):
    folder = run_folder(tmp_path, "run", "peak_sampled_v = 4.6\n")
    (folder / "post.log").write_text("peak_v = 4.65\n")
    assert converge_table.figures(folder) == {"peak_sampled_v": 4.6, "peak_v": 4.65}


def test_the_last_printed_value_counts(tmp_path):
    folder = run_folder(tmp_path, "run", "peak_v = 4.1\npeak_v = 4.3\n")
    assert converge_table.figures(folder) == {"peak_v": 4.3}


def test_a_figure_missing_from_the_fine_run_fails(tmp_path):
    standard = run_folder(tmp_path, "standard", "peak_v = 4.68\nsettle_us = 2.05\n")
    fine = run_folder(tmp_path, "fine", "peak_v = 4.70\n")
    with pytest.raises(converge_table.TableError, match="settle_us"):
        converge_table.table(converge_table.figures(standard), converge_table.figures(fine))


@pytest.mark.parametrize("text", ["peak_v = 4.6e-\n", "peak_v = nan\n", "no figures here\n"])
def test_garbled_or_empty_logs_fail(tmp_path, text):
    with pytest.raises(converge_table.TableError):
        converge_table.figures(run_folder(tmp_path, "run", text))


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit, match="converge_table"):
        converge_table.main(["converge_table.py", str(tmp_path / "none"), str(tmp_path / "none")])

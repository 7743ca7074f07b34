#------------------------------------------------------------------
# test_detector_width.py  signed reading errors from a bench log
#------------------------------------------------------------------
import pytest

from tools import detector_width


def test_signed_error_is_taken_at_the_step_furthest_off(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("peak_crest_c0_vswr10_tt_step0_v = 2.5\nreading_crest_c0_vswr10_tt_step0_v = 2.3\n"
                   "peak_crest_c0_vswr10_tt_step1_v = 5.0\nreading_crest_c0_vswr10_tt_step1_v = 4.75\n"
                   "peak_crest_c15_nominal_tt_step0_v = 4.4\nreading_crest_c15_nominal_tt_step0_v = 4.52\n"
                   "error_crest_c15_nominal_tt_v = 0.12\n")
    errors = detector_width.signed_errors(log)
    assert errors == {"crest_c0_vswr10_tt": pytest.approx(-0.25), "crest_c15_nominal_tt": pytest.approx(0.12)}


def test_a_missing_corner_or_shape_fails(tmp_path):
    with pytest.raises(detector_width.TableError, match="no detector run"):
        detector_width.collect(tmp_path, ["crest_c0_vswr10_tt"])
    for corner in detector_width.CORNERS:
        (tmp_path / "detector" / corner).mkdir(parents=True)
        (tmp_path / "detector" / corner / "run.log").write_text(
            "peak_crest_c0_vswr10_tt_step0_v = 2.5\nreading_crest_c0_vswr10_tt_step0_v = 2.4\n")
    assert detector_width.collect(tmp_path, ["crest_c0_vswr10_tt"])["ff_hot"]["crest_c0_vswr10_tt"] == pytest.approx(-0.1)
    with pytest.raises(detector_width.TableError, match="crest_c8"):
        detector_width.collect(tmp_path, ["crest_c0_vswr10_tt", "crest_c8_vswr10_tt"])

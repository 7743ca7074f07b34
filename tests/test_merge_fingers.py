#------------------------------------------------------------------
# test_merge_fingers.py  parallel finger merge of an extracted netlist
#------------------------------------------------------------------
from pathlib import Path

import pytest

from tools import merge_fingers

CASE = Path(__file__).parent / "cases" / "merge_fingers" / "extracted.spice"


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        if merge_fingers.is_mos(line):
            fields = line.split()
            params = dict(field.split("=") for field in fields[6:])
            found[fields[0]] = (fields[1:5], {key: float(value.rstrip("u")) if key == "l" else value
                                              for key, value in params.items()})
    return found


def test_parallel_fingers_become_one_device(tmp_path):
    out = tmp_path / "merged.spice"
    merge_fingers.main([str(CASE), str(out)])
    found = devices(out)
    assert sorted(found) == ["X1", "X4", "X5"]
    nodes, params = found["X1"]
    assert nodes == ["d", "g", "s", "b"]
    assert params["ng"] == "3"
    assert float(params["w"]) == pytest.approx(4e-6)
    # X2 is drawn with s and d the other way round, so its areas swap
    assert float(params["ad"]) == pytest.approx((1 + 1 + 1) * 1e-12)
    assert float(params["as"]) == pytest.approx((2 + 3 + 2) * 1e-12)
    assert float(params["ps"]) == pytest.approx((6 + 8 + 6) * 1e-6)
    assert float(params["pd"]) == pytest.approx((4 + 4 + 4) * 1e-6)
    assert params["pre_layout"] == "0"


def test_other_gate_or_length_stays_apart(tmp_path):
    out = tmp_path / "merged.spice"
    merge_fingers.main([str(CASE), str(out)])
    found = devices(out)
    assert found["X4"][0][1] == "vss" and found["X4"][1]["ng"] == "1"
    assert found["X5"][1]["l"] == pytest.approx(0.26)


def test_other_lines_are_kept(tmp_path):
    out = tmp_path / "merged.spice"
    merge_fingers.main([str(CASE), str(out)])
    text = out.read_text()
    assert "X0 d s cap_cmim l=5u w=5u" in text
    assert "C1 d vss 1.5e-15" in text
    assert text.index(".subckt cell") < text.index("X1 ") < text.index(".ends cell")


@pytest.mark.parametrize("line", [
    "X1 d g s b sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1x l=0.13u",
    "X1 d g s b sg13_lv_nmos ad=1p pd=4u as=2p w=1u l=0.13u",
    "X1 d g s b sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.13u ng=4",
    "X1 d g s b sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.13u junk",
])
def test_garbled_device_fails(tmp_path, line):
    path = tmp_path / "bad.spice"
    path.write_text(f".subckt cell d g s b\n{line}\n.ends\n")
    with pytest.raises(SystemExit):
        merge_fingers.main([str(path), str(tmp_path / "out.spice")])
    assert not (tmp_path / "out.spice").exists()


def test_missing_or_empty_input_fails(tmp_path):
    with pytest.raises(SystemExit):
        merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(SystemExit):
        merge_fingers.main([str(tmp_path / "empty.spice"), str(tmp_path / "out.spice")])

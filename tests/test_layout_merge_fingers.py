# ==============================================================================
# test_layout_merge_fingers.py  Tests of the extracted-finger merge
# ==============================================================================

import importlib.util
import pathlib

import pytest

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec  = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge)


def merged(tmp_path, schematic=CASES / "fingers_schematic.spice"):
    output = tmp_path / "merged.spice"
    merge.main(CASES / "fingers_extracted.spice", schematic, output)
    devices = {}
    for line in output.read_text().splitlines():
        fields = merge.mos_fields(line)
        if fields:
            devices[fields[0]] = fields
    return output.read_text(), devices


def test_tail_copies_keep_m_and_per_copy_areas(tmp_path):
    _, devices = merged(tmp_path)
    name, terminals, model, params = devices["X0"]
    assert params["m"] == "3" and params["w"] == "5u" and "ng" not in params
    # 6 um2 of drain and source area and 34 um of perimeter over 3 copies and two sides
    assert merge.number(params["ad"]) == pytest.approx(1.0e-12)
    assert merge.number(params["ps"]) == pytest.approx(34e-6 / 6)


def test_switch_fingers_become_one_device(tmp_path):
    _, devices = merged(tmp_path)
    name, terminals, model, params = devices["X3"]
    assert terminals == ["H", "TRK", "tail", "GND"]
    assert params["ng"] == "2" and merge.number(params["w"]) == pytest.approx(10e-6)
    assert merge.number(params["ad"]) == pytest.approx(1.5e-12)
    assert "m" not in params


def test_other_lines_pass_through(tmp_path):
    text, devices = merged(tmp_path)
    assert sorted(devices) == ["X0", "X3"]
    assert "Cw0 H GND 1.5e-15" in text


def test_finger_without_schematic_device_fails(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text("XMT TAIL VB GND GND sg13_hv_nmos w=5u l=0.5u m=3\n")
    with pytest.raises(ValueError, match="no schematic device"):
        merged(tmp_path, schematic)


def test_garbled_parameter_fails(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("X0 tail VB GND GND sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=5u l=0.5u junk\n")
    with pytest.raises(ValueError, match="unparsed"):
        merge.main(extracted, CASES / "fingers_schematic.spice", tmp_path / "out.spice")

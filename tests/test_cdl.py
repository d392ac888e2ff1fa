from pathlib import Path

import pytest

from t12.cdl import CdlError, read_pins

CASES = Path(__file__).resolve().parent / "cases" / "lef"


def test_cdl_faults(tmp_path):
    cdl = tmp_path / "bad.cdl"
    cdl.write_text(".subckt lef_probe A Y\n*.PININFO A:I Y:X\n.ends\n")
    with pytest.raises(CdlError, match="cannot read PININFO entry 'Y:X'"):
        read_pins(cdl, "lef_probe")
    cdl.write_text(".subckt lef_probe A Y\n*.PININFO A:I\n.ends\n")
    with pytest.raises(CdlError, match="ports Y of lef_probe have no PININFO"):
        read_pins(cdl, "lef_probe")
    cdl.write_text(".subckt lef_probe A\n*.PININFO A:I Z:O\n.ends\n")
    with pytest.raises(CdlError, match="PININFO names Z"):
        read_pins(cdl, "lef_probe")
    with pytest.raises(CdlError, match="no .subckt other"):
        read_pins(cdl, "other")
    cdl.write_text(".subckt lef_probe A\n*.PININFO A:I\n")
    with pytest.raises(CdlError, match="has no .ends"):
        read_pins(cdl, "lef_probe")
    with pytest.raises(CdlError, match="no CDL file"):
        read_pins(tmp_path / "absent.cdl", "lef_probe")


def test_cdl_continuation():
    pins = read_pins(CASES / "lef_probe.cdl", "lef_probe")
    assert list(pins) == ["A", "Y", "VGND", "VNB", "VPB", "VPWR", "PC", "PCB"]
    assert pins["A"] == "INPUT" and pins["Y"] == "OUTPUT" and pins["PC"] == "INOUT"

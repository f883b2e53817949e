# CDL writer tests

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))

import cdl  # noqa: E402


def test_mos_line():
    line = cdl.device_line("XMt tail ibias vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1")
    assert line == "MMt tail ibias vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1"


def test_resistor_value_and_body():
    # 28.8 squares of 260 Ohm
    line = cdl.device_line("XR1 rs r1 vss rppd w=1e-6 l=28.8e-6 m=1 b=0")
    words = line.split()
    assert words[:3] == ["RR1", "rs", "r1"]
    assert float(words[3]) == pytest.approx(7488)
    assert "$SUB=vss" in words and "$[rppd]" in words


def test_capacitor_value():
    # 20 um square at 1.5 fF/um^2
    words = cdl.device_line("XCpg vdd pg cap_cmim w=20e-6 l=20e-6 m=1").split()
    assert words[:3] == ["CCpg", "vdd", "pg"]
    assert float(words[3]) == pytest.approx(600e-15)


def test_top_gets_pin_directions():
    lines = cdl.convert([".subckt adc_analog vdd vss vin q", "xq q vin vdd vss sg13g2_inv_1", ".ends"], "adc_analog")
    assert "*.PININFO vdd:B vss:B vin:I q:O" in lines
    assert "Xq q vin vdd vss sg13g2_inv_1" in lines


@pytest.mark.parametrize("lines", [
    [".subckt adc_analog vdd vss mystery", ".ends"],
    [".subckt adc_analog vdd vss", "V1 vdd 0 1.2", ".ends"],
    [".subckt other vdd vss", ".ends"],
    [".subckt adc_analog vdd vss", "XM1 a b c sg13_lv_nmos w=1u l=1u", ".ends"],
])
def test_bad_netlists_fail(lines):
    with pytest.raises(cdl.CdlError):
        cdl.convert(lines, "adc_analog")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(cdl.CdlError):
        cdl.read_lines(str(tmp_path / "none.spice"), set())

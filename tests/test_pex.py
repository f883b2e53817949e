# Tests of layout/pex.py, the extraction that the benches simulate

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "layout", "pex.py")
CASE = os.path.join(HERE, "cases", "pex", "fingers.spice")

sys.path.insert(0, os.path.join(HERE, "..", "layout"))

import pex  # noqa: E402


def devices(lines):
    found = {}
    for line in lines:
        device = pex.parse_mos(line)
        if device:
            found[device["name"]] = device
    return found


def transformed(text=None):
    with open(CASE) as handle:
        lines = handle.readlines() if text is None else text.splitlines(True)
    return pex.transform(lines)


def test_fingers_merge_into_one_device():
    lines, notes = transformed()
    found = devices(lines)
    merged = found["X0"]["numbers"]
    assert (found["X0"]["d"], found["X0"]["s"]) == ("a", "c")
    assert merged["w"] == pytest.approx(30e-6)
    assert merged["ng"] == 3
    # X1 is drawn the other way round: its drain area joins X0's source side
    assert merged["as"] == pytest.approx(3.4e-12 + 1.9e-12 + 1.9e-12)
    assert merged["ad"] == pytest.approx(1.9e-12 + 0 + 1.9e-12)
    assert merged["ps"] == pytest.approx(20.68e-6 + 10.38e-6 + 10.38e-6)
    assert merged["pd"] == pytest.approx(10.38e-6 + 0 + 10.38e-6)
    assert "X1" not in found and "X2" not in found


def test_shorted_dummy_is_dropped_and_the_rest_kept():
    lines, notes = transformed()
    found = devices(lines)
    assert "X3" not in found
    assert found["X4"]["numbers"]["w"] == pytest.approx(1e-6)
    assert any(line.startswith("C0 a vss 2.5f") for line in lines)
    assert notes[0] == "6 MOS fingers, 1 of them shorted dummies dropped, the rest merged into 3 devices"


def test_overstated_junction_goes_to_the_wrapper():
    lines, notes = transformed()
    leak = devices(lines)["X5"]["numbers"]
    assert leak["as"] == 0 and leak["ps"] == 0
    assert leak["ad"] == pytest.approx(1.9e-12)
    assert any(note.startswith("X5: as=8.166e-10") for note in notes)
    # a junction just inside its stripes' bound stays
    lines, notes = transformed(".subckt c a b\nX0 a b a b sg13_lv_pmos ad=19p pd=1u as=19p ps=1u w=10u l=1u\n.ends\n")
    assert devices(lines)["X0"]["numbers"]["as"] == pytest.approx(19e-12)
    assert len(notes) == 1


@pytest.mark.parametrize("text, message", [
    ("X0 a b c d sg13_lv_nmos w=1u l=1u\n", "no .subckt"),
    (".subckt c a\nX0 a b c d sg13_lv_nmos w=1u l=1u as=1p ad=1p ps=1u\n.ends\n", "no pd"),
    (".subckt c a\nX0 a b c d sg13_lv_nmos w=1x l=1u as=1p ad=1p ps=1u pd=1u\n.ends\n", "unreadable value 1x"),
    (".subckt c a\nX0 a b c d sg13_lv_nmos w=1u\n+ l=1u\n.ends\n", "no l"),
    (".subckt c a\nC0 a b 1f\n+ m=1\n.ends\n", "continuation lines"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(pex.PexError, match=message):
        transformed(text)


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "No such file" in result.stderr
    assert not (tmp_path / "out.spice").exists()

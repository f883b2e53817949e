# Layout rule script tests

import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "tools", "layout_rules.py")
CASES = os.path.join(HERE, "cases", "layout_rules")

# resolution of nplus_tie_um at the 1 nm database unit of the cases
RESOLUTION = 0.02

FIGURE = re.compile(r"^(nplus_tie_um|wide_spacing_violations) = (\S+)$")
RULE = re.compile(r"^(\w+ wide [\d.]+): (\d+)$")


def python():
    # the kit's Python with KLayout's module, else this one; without the module
    # the script fails and so does every test
    return os.environ.get("PYTHON_EXE") or sys.executable


@pytest.fixture(scope="module")
def cases():
    # write the cases once for the module
    result = subprocess.run([python(), os.path.join(CASES, "make_cases.py"), CASES],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    print(result.stdout, end="")
    return CASES


def run(path, top="top"):
    result = subprocess.run([python(), SCRIPT, path, top], capture_output=True, text=True)
    print(result.stdout, result.stderr, end="")
    return result


def measure(cases, name):
    result = run(os.path.join(cases, name + ".gds"))
    assert result.returncode == 0, result.stderr
    figures = {}
    rules = {}
    for line in result.stdout.splitlines():
        figure = FIGURE.match(line)
        if figure:
            figures[figure.group(1)] = float(figure.group(2))
        rule = RULE.match(line)
        if rule:
            rules[rule.group(1)] = int(rule.group(2))
    assert set(figures) == {"nplus_tie_um", "wide_spacing_violations"}
    assert len(rules) == 11
    return figures, rules, result.stdout


def fired(rules):
    return {name: count for name, count in rules.items() if count}


# clean layout

def test_kit_klayout_is_importable():
    result = subprocess.run([python(), "-c", "import klayout.db"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_clean_case(cases):
    figures, rules, _ = measure(cases, "clean")
    assert figures["nplus_tie_um"] == pytest.approx(12.0, abs=0.5)
    assert figures["wide_spacing_violations"] == 0
    assert fired(rules) == {}


# latch-up distance

@pytest.mark.parametrize("name, distance", [
    ("clean", 12.0),
    ("lub_far", 26.0),
    ("lub_half", 13.0),
    ("lub_diagonal", 25.0),
    # the tie's pSD overhangs the butted N+ by 0.1 um on each side
    ("lub_two_ties", 19.9),
])
def test_nplus_distance_is_the_far_end(cases, name, distance):
    figures, _, _ = measure(cases, name)
    assert distance <= figures["nplus_tie_um"] + 0.001
    assert figures["nplus_tie_um"] <= distance + RESOLUTION


def test_far_case_breaks_the_limit_and_half_of_it_does_not(cases):
    far, _, _ = measure(cases, "lub_far")
    half, _, _ = measure(cases, "lub_half")
    assert far["nplus_tie_um"] > 20
    assert half["nplus_tie_um"] < 20


@pytest.mark.parametrize("name", ["worst_far_right", "worst_far_left"])
def test_worst_of_two_nplus_areas(cases, name):
    figures, _, stdout = measure(cases, name)
    assert figures["nplus_tie_um"] == pytest.approx(18.0, abs=RESOLUTION)
    assert "N+ polygons outside a well: 2" in stdout


def test_no_nplus_reads_zero_and_says_so(cases):
    figures, _, stdout = measure(cases, "metal1_space")
    assert figures["nplus_tie_um"] == 0
    assert "no N+ outside a well" in stdout


# wide-line spacing

@pytest.mark.parametrize("name, expected", [
    ("metal1_space", {"Metal1 wide 0.22": 2}),
    ("metal3_space", {"Metal3 wide 0.24": 2}),
    ("metal2_space", {"Metal2 wide 0.6": 1}),
    ("topmetal2_space", {"TopMetal2 wide 5": 1}),
])
def test_spacing_violations_are_counted(cases, name, expected):
    figures, rules, _ = measure(cases, name)
    assert fired(rules) == expected
    assert figures["wide_spacing_violations"] == sum(expected.values())


@pytest.mark.parametrize("name", [
    "metal1_short_run",
    "metal1_narrow",
    "metal3_short_run",
    "metal2_short_run",
    "metal2_narrow",
    "topmetal2_short_run",
    "topmetal2_narrow",
])
def test_spacing_just_inside_the_rule_reads_zero(cases, name):
    figures, rules, _ = measure(cases, name)
    assert fired(rules) == {}
    assert figures["wide_spacing_violations"] == 0


# files that can't be measured

@pytest.mark.parametrize("name, top, message", [
    ("missing.gds", "top", "no such file"),
    ("garbled.gds", "top", "not a GDS file"),
    ("truncated.gds", "top", "unreadable"),
    ("clean.gds", "vi_core", "no cell vi_core"),
    ("no_tie.gds", "top", "no substrate tie"),
    ("no_layers.gds", "top", "no Activ and no metal"),
])
def test_unmeasurable_layout_fails(cases, name, top, message):
    result = run(os.path.join(cases, name), top)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


# the extracted netlist beside the layout

def run_with_netlist(cases, tmp_path, text):
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(text)
    result = subprocess.run([python(), SCRIPT, os.path.join(cases, "clean.gds"), "top",
                             "--netlist", str(netlist)], capture_output=True, text=True)
    print(result.stdout, result.stderr, end="")
    return result


def test_netlist_of_the_same_cell_is_read(cases, tmp_path):
    result = run_with_netlist(cases, tmp_path, "* extracted\n.subckt top a b\nX0 a b a b sg13_lv_nmos w=1u l=1u\nC0 a b 1f\n.ends\n")
    assert result.returncode == 0, result.stderr
    assert ".subckt top with 2 devices" in result.stdout
    assert "wide_spacing_violations = 0" in result.stdout


@pytest.mark.parametrize("text, message", [
    (".subckt other a b\nX0 a b a b sg13_lv_nmos w=1u l=1u\n.ends\n", "no .subckt top"),
    ("", "no .subckt top"),
])
def test_netlist_of_another_cell_fails(cases, tmp_path, text, message):
    result = run_with_netlist(cases, tmp_path, text)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


def test_missing_netlist_fails(cases):
    result = subprocess.run([python(), SCRIPT, os.path.join(cases, "clean.gds"), "top",
                             "--netlist", os.path.join(cases, "missing.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr

# make convert tests

import os
import shutil
import signal
import subprocess
import sys
import time

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))

import convert  # noqa: E402

CASES = os.path.join(HERE, "cases", "convert")


def signoff_folder(tmp_path, case):
    """Lay a case out as signoff leaves its runs, under spec/conversion."""
    out = tmp_path / "convert"
    shutil.copytree(os.path.join(CASES, case), out / "spec" / "conversion")
    return str(out)


# input check

@pytest.mark.parametrize("word, volts", [("0.2", 0.2), ("0", 0.0), ("0.3", 0.3), (".15", 0.15), ("2e-1", 0.2), (" 0.1 ", 0.1), ("-0", 0.0)])
def test_vin_accepted(word, volts):
    assert convert.parse_vin(word) == volts
    assert convert.main(["--check", word]) == 0


@pytest.mark.parametrize("word, reason", [
    ("abc", "not a number"),
    ("", "empty"),
    ("  ", "empty"),
    ("-0.1", "outside the input range"),
    ("0.31", "outside the input range"),
    ("1e3", "outside the input range"),
    ("nan", "not a number"),
    ("inf", "not a number"),
    ("0.1_5", "not a number"),
    ("150m", "not a number"),
    ("0.2;ls", "not a number"),
])
def test_vin_refused(word, reason, capsys):
    with pytest.raises(convert.InputError, match=reason):
        convert.parse_vin(word)
    assert convert.main(["--check", word]) == 2
    assert reason in capsys.readouterr().err


def test_refused_vin_runs_nothing(tmp_path, capsys, monkeypatch):
    def refuse(*arguments, **options):
        raise AssertionError("simulated with a refused VIN")

    monkeypatch.setattr(convert, "simulate", refuse)
    assert convert.main(["abc"]) == 2
    assert "not a number" in capsys.readouterr().err


def test_usage(capsys):
    assert convert.main([]) == 2
    assert convert.main(["0.1", "0.2"]) == 2
    assert "usage" in capsys.readouterr().err


# figures of a run

def test_figures_read(tmp_path, capsys):
    out = signoff_folder(tmp_path, "good")
    folder, figures = convert.read_conversion(out, 0.2)
    assert os.path.basename(folder) == "tt_supply_step_0_vin_0.2"
    assert figures["code"] == 171
    assert figures["code_error"] == pytest.approx(0.333333)
    assert figures["idd_ua"] == pytest.approx(55.2174)

    assert convert.main(["--from", out, "0.2"]) == 0
    printed = capsys.readouterr().out
    assert "code 171 at 0.2 V" in printed
    assert "256 vin/vref 170.67" in printed
    assert "supply current 55.2 uA" in printed


@pytest.mark.parametrize("case, vin, reason", [
    ("no_post", 0.2, "post.log: no such file"),
    ("measure_failed", 0.2, "not a figure: measure.py conversion"),
    ("garbled_post", 0.2, "not a figure: code_error"),
    ("missing_figure", 0.2, "no idd_ua"),
    ("fractional_code", 0.2, "code 170.5 is not a code"),
    ("garbled_inputs", 0.2, "columns"),
    ("step_only", 0.2, "0 finished runs at 0.2 V"),
    ("good", 0.15, "0 finished runs at 0.15 V"),
])
def test_bad_run_fails(tmp_path, capsys, case, vin, reason):
    out = signoff_folder(tmp_path, case)
    with pytest.raises(convert.ConvertError, match=reason):
        convert.read_conversion(out, vin)
    assert convert.main(["--from", out, f"{vin}"]) == 1
    captured = capsys.readouterr()
    assert reason in captured.err
    assert "code" not in captured.out


def test_missing_folder_fails(tmp_path, capsys):
    assert convert.main(["--from", str(tmp_path / "nothing"), "0.2"]) == 1
    assert "no conversion was simulated" in capsys.readouterr().err


def test_failed_simulation_fails(tmp_path, capsys, monkeypatch):
    def simulate(vin, out, log):
        os.makedirs(os.path.dirname(log))
        with open(log, "w") as stream:
            stream.write("conversion tt supply_step=0 vin=0.2: ngspice: singular matrix\n")
        return 1

    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(convert, "ROOT", str(tmp_path))
    monkeypatch.setattr(convert, "simulate", simulate)
    assert convert.main(["0.2"]) == 1
    error = capsys.readouterr().err
    assert "no conversion was simulated" in error
    assert "singular matrix" in error


def test_earlier_run_not_read(tmp_path, capsys, monkeypatch):
    def simulate(vin, out, log):
        open(log, "w").close()
        return 2

    shutil.copytree(os.path.join(CASES, "good"), tmp_path / "build" / "signoff" / "convert" / "spec" / "conversion")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(convert, "ROOT", str(tmp_path))
    monkeypatch.setattr(convert, "simulate", simulate)
    assert convert.main(["0.2"]) == 1
    assert "no conversion was simulated" in capsys.readouterr().err


def test_signoff_missing(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(convert, "ROOT", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert convert.main(["0.2"]) == 1
    assert "signoff did not start" in capsys.readouterr().err


def test_missed_rows_still_pass(tmp_path, capsys, monkeypatch):
    def simulate(vin, out, log):
        shutil.copytree(os.path.join(CASES, "good"), os.path.join(out, "spec", "conversion"))
        open(log, "w").close()
        return 1

    os.makedirs(tmp_path / "build" / "signoff")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(convert, "ROOT", str(tmp_path))
    monkeypatch.setattr(convert, "simulate", simulate)
    assert convert.main(["0.2"]) == 0
    assert "code 171" in capsys.readouterr().out


# make convert with a bad VIN

def run_make(arguments, seconds):
    """Run make in its own session, so that a build started by mistake can be stopped whole."""
    process = subprocess.Popen(["make", "-s", *arguments], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True, start_new_session=True)
    try:
        stdout, stderr = process.communicate(timeout=seconds)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        pytest.fail(f"make {' '.join(arguments)} still ran after {seconds} s")
    return process.returncode, stdout, stderr


@pytest.mark.parametrize("vin, reason", [("abc", "is not a number"), ("-0.1", "outside the input range"),
                                         ("0.31", "outside the input range"), ("", "VIN is empty")])
def test_make_convert_refuses(tmp_path, vin, reason):
    build = tmp_path / "build"
    start = time.monotonic()
    status, stdout, stderr = run_make(["convert", f"VIN={vin}", f"BUILD={build}"], 60)
    seconds = time.monotonic() - start
    print(f"make -s convert VIN={vin}: status {status} after {seconds:.1f} s")
    assert status == 2
    assert "convert: VIN" in stderr and reason in stderr
    assert stdout == ""
    assert seconds < 10
    assert not build.exists(), "make all started"

# =============================================================================
# test_cli.py : quadsrc-trim command line
# =============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from quadsrc_trim import DEFAULT_CODE
from quadsrc_trim.cli import main

FIGURE = re.compile(r"^[a-z_]+ = -?[0-9]+(\.[0-9]+)?$")


def _output(code, error_pct, *_):
    return f"code = {code}\npredicted_err_pct = {error_pct:.4f}\n"


# ---------------------------------------------------------------- accepted
def test_prints_figures(cases, worked, capsys):
    assert main([str(cases / "good_slow.csv")]) == 0
    out = capsys.readouterr().out
    assert out == _output(*worked["good_slow.csv"])
    assert all(FIGURE.match(line) for line in out.splitlines())


def test_target_option(cases, worked, capsys):
    assert main([str(cases / "good_tt.csv"), "--target-hz", "95000"]) == 0
    assert capsys.readouterr().out == _output(*worked["good_tt.csv@95k"])


def test_codes_option_accepts_present_codes(cases, worked, capsys):
    assert main([str(cases / "good_tt.csv"), "--codes", "0,63"]) == 0
    assert capsys.readouterr().out == _output(*worked["good_tt.csv"])


@pytest.mark.parametrize("name", ["part_default.csv", "part_two.csv"])
def test_curve_option(cases, worked, capsys, name):
    assert main([str(cases / name), "--curve",
                 str(cases / "part_curve.csv")]) == 0
    assert capsys.readouterr().out == _output(*worked[f"{name}+curve"])


def test_without_curve_option_follows_law(cases, worked, capsys):
    assert main([str(cases / "part_default.csv")]) == 0
    assert capsys.readouterr().out == _output(*worked["part_default.csv"])


# ---------------------------------------------------------------- rejected
@pytest.mark.parametrize("args, message", [
    (["swapped.csv"],                  "does not rise with code"),
    (["duplicate.csv"],                "duplicate record of code 20"),
    (["missing_default.csv"],          f"missing record of code {DEFAULT_CODE}"),
    (["missing_top.csv", "--codes", f"0,{DEFAULT_CODE},63"],
                                       "missing record of code 63"),
    (["garbled_freq_text.csv"],        "line 3: frequency 'fast'"),
    (["empty.csv"],                    "empty"),
    (["reach_fast.csv"],               "out of trim reach"),
    (["reach_slow.csv"],               "out of trim reach"),
    (["no_such_file.csv"],             "No such file"),
    (["good_tt.csv", "--curve", "missing_top.csv"],
                                       "missing record of code 63"),
    (["good_tt.csv", "--curve", "no_such_file.csv"],
                                       "No such file"),
])
def test_rejects(cases, capsys, args, message):
    args = [str(cases / arg) if arg.endswith(".csv") else arg for arg in args]
    assert main(args) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("quadsrc-trim: ")
    assert message in captured.err


@pytest.mark.parametrize("option", [["--codes", "0,64"], ["--codes", "a"],
                                    ["--target-hz", "0"],
                                    ["--target-hz", "nan"]])
def test_bad_option(cases, capsys, option):
    with pytest.raises(SystemExit) as stop:
        main([str(cases / "good_tt.csv"), *option])
    assert stop.value.code == 2


# ---------------------------------------------------------------- process
@pytest.mark.parametrize("name, status", [("good_fast.csv", 0),
                                          ("swapped.csv", 1)])
def test_exit_status(cases, worked, name, status):
    package = str(Path(__file__).resolve().parents[1])
    env = {**os.environ,
           "PYTHONPATH": os.pathsep.join(
               filter(None, [package, os.environ.get("PYTHONPATH")]))}
    run = subprocess.run([sys.executable, "-m", "quadsrc_trim",
                          str(cases / name)],
                         capture_output=True, text=True, env=env, check=False)
    assert run.returncode == status, run.stderr
    if status == 0:
        assert run.stdout == _output(*worked[name])
    else:
        assert "does not rise" in run.stderr

import shutil

import pytest

from eupnea.run import ROOT, check_log, run_ngspice, substitute
from eupnea.waves import MeasureError

CASES = ROOT / "tests" / "cases"


def deck_in(tmp_path, name):
    shutil.copy(CASES / name, tmp_path / name)
    return name


def test_clean_deck_runs(tmp_path):
    text = run_ngspice(tmp_path, deck_in(tmp_path, "divider_deck.sp"))
    assert "v(mid) = 5.000000e-01" in text


def test_misspelt_model_parameter_fails(tmp_path):
    # ngspice warns, ignores tc9 and finishes with exit 0
    with pytest.raises(MeasureError, match="tc9"):
        run_ngspice(tmp_path, deck_in(tmp_path, "misspelt_parameter.sp"))
    assert (tmp_path / "misspelt_parameter.log").exists()


@pytest.mark.parametrize("line", ["Warning: Model issue on line 4 :", "unrecognized parameter (vtox) - ignored",
                                  "  unknown parameter (wdth)", "Error: incomplete or empty netlist"])
def test_log_lines_that_fail(line):
    with pytest.raises(MeasureError):
        check_log(f"Circuit: probe\n{line}\nv(a) = 1\n", 0, "run.log")


def test_clean_log_and_exit_code():
    check_log("Circuit: probe\nv(a) = 1\n", 0, "run.log")
    with pytest.raises(MeasureError, match="exit 1"):
        check_log("Circuit: probe\n", 1, "run.log")


def test_substitute_needs_its_text():
    assert substitute("tran 5n 290u", "290u", "300u", "deck") == "tran 5n 300u"
    with pytest.raises(MeasureError, match="no 'tran 1n'"):
        substitute("tran 5n 290u", "tran 1n", "tran 2n", "deck")

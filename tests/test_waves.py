import pathlib

import numpy as np
import pytest

from eupnea.waves import MeasureError, print_figures, read_wrdata
from synthetic import write_wrdata

CASES = pathlib.Path(__file__).parent / "cases"


def test_round_trip(tmp_path):
    path = tmp_path / "run.dat"
    write_wrdata(path, {"time": np.array([0.0, 1e-6]), "v(VDD)": np.array([0.0, 1.8])})
    waves = read_wrdata(path, ["v(vdd)"])
    assert waves["v(vdd)"][1] == pytest.approx(1.8)


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat", "no_header.dat", "backwards.dat"])
def test_bad_files_fail(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.dat")


def test_missing_signal_fails(tmp_path):
    path = tmp_path / "run.dat"
    write_wrdata(path, {"time": np.array([0.0, 1e-6]), "v(vdd)": np.array([0.0, 1.8])})
    with pytest.raises(MeasureError, match="v\\(reset_n\\)"):
        read_wrdata(path, ["v(vdd)", "v(reset_n)"])


def test_print_skips_missing(capsys):
    print_figures({"a": 1.5, "b": None, "c": float("nan"), "d": 3})
    assert capsys.readouterr().out == "a = 1.5\nd = 3\n"

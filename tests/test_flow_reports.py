import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "flow"))
import gate_reset  # noqa: E402
from read_reports import (ReportError, design_area, main, route_violations, total_power,  # noqa: E402
                          worst_slack)

CASES = pathlib.Path(__file__).resolve().parent / "cases"
RTL = pathlib.Path(__file__).resolve().parent.parent / "rtl" / "ew_cal.sv"


def case(name):
    return str(CASES / name)


# Slack

def test_slack_is_hold_when_hold_is_worse():
    assert worst_slack(case("flow_slow.txt")) == pytest.approx(0.7495, abs=1e-6)
    assert worst_slack(case("flow_hold_worse.txt")) == pytest.approx(-0.05, abs=1e-6)


def test_slack_is_setup_when_setup_is_worse():
    assert worst_slack(case("flow_setup_worse.txt")) == pytest.approx(-0.1234, abs=1e-6)


@pytest.mark.parametrize("name", ["flow_unconstrained.txt", "flow_garbled.txt", "flow_cut.txt",
                                  "flow_missing.txt"])
def test_slack_fails_on_bad_report(name):
    with pytest.raises(ReportError):
        worst_slack(case(name))


# Area and power

def test_area_and_power():
    assert design_area(case("flow_typical.txt")) == pytest.approx(1401)
    assert total_power(case("flow_typical.txt")) == pytest.approx(1.65, rel=1e-6)
    assert total_power(case("flow_slow.txt")) == pytest.approx(2.03, rel=1e-6)


def test_power_fails_without_total_row():
    with pytest.raises(ReportError):
        total_power(case("flow_no_power.txt"))


def test_area_fails_without_area_line():
    with pytest.raises(ReportError):
        design_area(case("flow_setup_worse.txt"))


# Route

def test_violations_add_drc_and_antenna_not_iterations():
    assert route_violations(case("flow_route.json"), case("flow_drc_two.rpt")) == 3


def test_clean_route():
    assert route_violations(case("flow_route_clean.json"), case("flow_drc_clean.rpt")) == 0


@pytest.mark.parametrize("log, drc", [
    ("flow_route_no_drc.json", "flow_drc_clean.rpt"),
    ("flow_route_cut.json", "flow_drc_clean.rpt"),
    ("flow_route_clean.json", "flow_drc_missing.rpt"),
    ("flow_route_clean.json", "flow_drc_two.rpt"),
    ("flow_route.json", "flow_drc_clean.rpt"),
])
def test_route_fails_on_bad_or_disagreeing_reports(log, drc):
    with pytest.raises(ReportError):
        route_violations(case(log), case(drc))


# Command line

def arguments(slow="flow_slow.txt", fast="flow_setup_worse.txt", route="flow_route_clean.json"):
    return ["--slow", case(slow), "--fast", case(fast), "--typical", case("flow_typical.txt"),
            "--route-log", case(route), "--drc-report", case("flow_drc_clean.rpt")]


def test_main_prints_five_figures(capsys):
    assert main(arguments()) == 0
    assert capsys.readouterr().out.splitlines() == [
        "slack_slow = 0.7495",
        "slack_fast = -0.1234",
        "violations = 0",
        "area_um2 = 1401",
        "power_uw = 1.65",
    ]


def test_main_fails_and_prints_no_figure(capsys):
    assert main(arguments(fast="flow_garbled.txt")) == 1
    assert capsys.readouterr().out == ""


# Reset test on the routed netlist

def test_gate_reset_runs_on_the_cell_models(tmp_path, capsys):
    # the RTL stands in for a netlist here, compiled beside the kit's cell models
    assert gate_reset.main(["--netlist", str(RTL), "--folder", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["gate_reset_unknown = 0"]


def test_gate_reset_fails_on_a_register_out_of_reset(tmp_path, capsys):
    netlist = tmp_path / "ew_cal.v"
    netlist.write_text(RTL.read_text().replace("      CAL2_DONE  <= 1'b0;\n", "", 1))
    assert netlist.read_text() != RTL.read_text()
    assert gate_reset.main(["--netlist", str(netlist), "--folder", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert out.startswith("gate_reset_unknown = ") and out.strip() != "gate_reset_unknown = 0"


def test_gate_reset_without_a_netlist_prints_nothing(tmp_path, capsys):
    assert gate_reset.main(["--netlist", str(tmp_path / "6_final.v"), "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_gate_reset_without_the_kit_prints_nothing(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert gate_reset.main(["--netlist", str(RTL), "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""

# ==============================================================================
# test_lockdet_figures.py   Known answers for the lock detector flow figures
# ==============================================================================
import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import lockdet_figures as figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SETUP = os.path.join(CASES, "lockdet_sta_setup.rpt")
HOLD = os.path.join(CASES, "lockdet_sta_hold.rpt")
ROUTE = os.path.join(CASES, "lockdet_route.json")


def text(path):
    with open(path) as handle:
        return handle.read()


def with_slack(report, delay, value):
    return text(report).replace(
        next(line for line in text(report).splitlines() if line.startswith(f"worst slack {delay}")),
        f"worst slack {delay} {value}")


def run_main(tmp_path, capsys, setup, hold, committed="0.21", route=ROUTE, leakage=HOLD):
    include = tmp_path / "leakage.spice"
    include.write_text(f".param lockdet_leakage_ua = {committed}\n")
    code = figures.main(["--route", route, "--setup", *setup, "--hold", *hold,
                         "--leakage", leakage, "--committed", str(include)])
    out = capsys.readouterr().out
    values = dict(line.split(" = ") for line in out.splitlines() if " = " in line and not line.startswith("#"))
    return code, {name: float(value) for name, value in values.items()}


# ==============================================================================
# Known reports
# ==============================================================================
def test_known_slacks():
    assert figures.worst_slack(text(SETUP), "max") == pytest.approx(6.0254)
    assert figures.worst_slack(text(HOLD), "min") == pytest.approx(0.1609)


def test_slack_sense_is_not_mixed():
    with pytest.raises(figures.ReportError):
        figures.worst_slack(text(SETUP), "min")


def test_known_leakage_column():
    # Total row: internal 7.654547e-05, switching 1.842820e-05, leakage 3.994299e-07
    assert figures.leakage_watts(text(HOLD)) == pytest.approx(3.994299e-07, rel=1e-9)


def test_known_liberty_and_supply():
    assert figures.liberty_of(text(HOLD)).endswith("sky130_fd_sc_hd__ff_100C_1v95.lib")
    assert figures.liberty_volts("x/sky130_fd_sc_hd__ff_100C_1v95.lib") == pytest.approx(1.95)
    assert figures.liberty_volts("sky130_fd_sc_hd__ss_n40C_1v60.lib") == pytest.approx(1.60)
    assert figures.liberty_volts("sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib") == pytest.approx(1.95)


def test_known_route_count():
    assert figures.route_violations(text(ROUTE)) == 0
    metrics = json.loads(text(ROUTE))
    metrics["detailedroute__route__drc_errors"] = 3
    metrics["detailedroute__antenna__violating__nets"] = 2
    assert figures.route_violations(json.dumps(metrics)) == 5


def test_whole_run(tmp_path, capsys):
    code, values = run_main(tmp_path, capsys, [SETUP], [HOLD])
    assert code == 0
    assert values["route_violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(6.0254)
    assert values["hold_slack_ns"] == pytest.approx(0.1609)
    assert values["leakage_ua"] == pytest.approx(3.994299e-07 / 1.95 * 1e6, rel=1e-4)
    assert values["leakage_committed_ua"] == pytest.approx(0.21)


# ==============================================================================
# Worst of several corners, in both orders
# ==============================================================================
@pytest.mark.parametrize("order", [0, 1])
def test_worst_corner_either_order(tmp_path, capsys, order):
    setups = [tmp_path / "setup_a.rpt", tmp_path / "setup_b.rpt"]
    holds = [tmp_path / "hold_a.rpt", tmp_path / "hold_b.rpt"]
    setups[0].write_text(with_slack(SETUP, "max", "6.0254"))
    setups[1].write_text(with_slack(SETUP, "max", "2.5000"))
    holds[0].write_text(with_slack(HOLD, "min", "0.1609"))
    holds[1].write_text(with_slack(HOLD, "min", "-0.0300"))
    if order:
        setups.reverse()
        holds.reverse()
    code, values = run_main(tmp_path, capsys, [str(path) for path in setups],
                            [str(path) for path in holds])
    assert code == 0
    assert values["setup_slack_ns"] == pytest.approx(2.5)
    assert values["hold_slack_ns"] == pytest.approx(-0.03)


# ==============================================================================
# Leakage include
# ==============================================================================
def test_leakage_include_rounds_up():
    body = figures.leakage_include(0.2048, "sky130_fd_sc_hd__ff_100C_1v95.lib")
    assert figures.committed_leakage_ua(body) == pytest.approx(0.21)
    assert body.splitlines()[1].split()[1] == "lockdet_leakage.spice"
    body = figures.leakage_include(0.21, "sky130_fd_sc_hd__ff_100C_1v95.lib")
    assert figures.committed_leakage_ua(body) == pytest.approx(0.21)


def test_leakage_over_committed_fails(tmp_path, capsys):
    code, values = run_main(tmp_path, capsys, [SETUP], [HOLD], committed="0.10")
    assert code == 1
    assert values["leakage_ua"] > 0.20


def test_committed_include_in_project_holds_a_value():
    path = os.path.join(os.path.dirname(__file__), "..", "flow", "lockdet_leakage.spice")
    assert figures.committed_leakage_ua(text(path)) > 0.0


# ==============================================================================
# Missing and garbled input
# ==============================================================================
def test_missing_report_fails(tmp_path, capsys):
    code, _ = run_main(tmp_path, capsys, [str(tmp_path / "absent.rpt")], [HOLD])
    assert code == 1


def test_missing_route_metrics_fail(tmp_path, capsys):
    code, _ = run_main(tmp_path, capsys, [SETUP], [HOLD], route=str(tmp_path / "absent.json"))
    assert code == 1


@pytest.mark.parametrize("garble", [
    lambda body: body.replace("worst slack max 6.0254", "worst slack max six"),
    lambda body: body.replace("worst slack max 6.0254", ""),
    lambda body: body + "worst slack max 1.0\n",
    lambda body: body.replace("worst slack max 6.0254", "worst slack max nan"),
    lambda body: "Error: lockdet_sta.tcl, 3 cannot open '6_final.v'.\n" + body,
    lambda body: body.replace("Startpoint", "No paths found.\nStartpoint", 1),
])
def test_garbled_slack_fails(garble):
    with pytest.raises(figures.ReportError):
        figures.worst_slack(garble(text(SETUP)), "max")


@pytest.mark.parametrize("garble", [
    lambda body: body.replace("(Watts)", ""),
    lambda body: "\n".join(line for line in body.splitlines() if not line.startswith("Total")),
    lambda body: body.replace("3.994299e-07", "leak"),
    lambda body: body.replace("3.994299e-07", "-3.994299e-07"),
])
def test_garbled_power_fails(garble):
    with pytest.raises(figures.ReportError):
        figures.leakage_watts(garble(text(HOLD)))


@pytest.mark.parametrize("body", [
    "",
    "not json",
    "[1, 2]",
    '{"detailedroute__route__drc_errors": 0}',
    '{"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}',
])
def test_garbled_route_fails(body):
    with pytest.raises(figures.ReportError):
        figures.route_violations(body)


def test_no_liberty_line_fails():
    with pytest.raises(figures.ReportError):
        figures.liberty_of(text(HOLD).replace("liberty ", "library ", 1))


def test_liberty_without_supply_fails():
    with pytest.raises(figures.ReportError):
        figures.liberty_volts("sky130_fd_sc_hd__typical.lib")


def test_garbled_include_fails():
    with pytest.raises(figures.ReportError):
        figures.committed_leakage_ua("* nothing here\n")
    with pytest.raises(figures.ReportError):
        figures.committed_leakage_ua(".param lockdet_leakage_ua = small\n")

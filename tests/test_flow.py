import pathlib

import pytest

from lulvga import flow

CASES = pathlib.Path(__file__).parent / "cases"
CLEAN_ROUTE = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0,
               "detailedroute__antenna__violating__pins": 0}


def test_slack_keeps_sign_and_side_in_either_order():
    # min comes first in the case, so a parser that took the lines in order would swap setup and hold
    setup, hold = flow.worst_slacks((CASES / "flow_slack_negative.log").read_text())
    assert setup == -0.125
    assert hold == 0.0417


@pytest.mark.parametrize("text", [
    "worst slack max 38.2844\n",
    "worst slack max 38.2844\nworst slack min 0.2596\nworst slack min 0.3000\n",
    "worst slack max 38.2844\nworst slack min 0.25.96\n",
    "worst slack max INF\nworst slack min 0.2596\n",
    "worst slack max 1e+30\nworst slack min 0.2596\n",
    "",
])
def test_missing_twice_garbled_or_untimed_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


def test_route_violations_add_drc_and_antenna_counts():
    metrics = {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1,
               "detailedroute__antenna__violating__pins": 3, "detailedroute__route__drc_errors__iter:0": 98}
    assert flow.route_violations(metrics) == 6
    assert flow.route_violations(CLEAN_ROUTE) == 0


@pytest.mark.parametrize("key", flow.ROUTE_METRICS)
@pytest.mark.parametrize("value", [None, "0", 0.0, -1, True])
def test_missing_or_garbled_route_count_fails(key, value):
    metrics = dict(CLEAN_ROUTE)
    if value is None:
        del metrics[key]
    else:
        metrics[key] = value
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics)


def test_drc_report_lists_each_violation_once():
    assert flow.drc_report_count((CASES / "flow_route_drc.rpt").read_text()) == 2
    assert flow.drc_report_count("") == 0


def test_make_variables_come_from_the_flow(tmp_path):
    (tmp_path / "Makefile").write_text("RESULTS_DIR = $(WORK_HOME)/results\nEMPTY =\n"
                                       "print-%:\n\t$(info $*: $($*))\n\t@true\n")
    assert flow.make_variables(tmp_path, "/run", ["RESULTS_DIR"]) == {"RESULTS_DIR": "/run/results"}
    with pytest.raises(flow.FlowError):
        flow.make_variables(tmp_path, "/run", ["RESULTS_DIR", "EMPTY"])


def test_no_flow_home_fails_without_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(SystemExit) as exit_info:
        flow.main(["--run-dir", str(tmp_path)])
    assert exit_info.value.code not in (0, None)
    assert capsys.readouterr().out == ""
